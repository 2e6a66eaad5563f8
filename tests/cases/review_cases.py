"""Written cases of the review table check"""

HEADER = ("ID", "Failing case", "Severity", "Fix", "Cover", "State")


def row(finding, severity="high", cover="``README.md``", state="now", failing="A case that fails.",
        fix="A fix."):
    return (finding, failing, severity, fix, cover, state)


# R1 to R32 and one case of the project, with a cover of every kind of name
ROWS = [row(f"R{number}", state=f"step {number % 15 + 1}", cover="A bench to come.") for number in range(1, 33)]
ROWS[3] = row("R4", cover="The fault ``cascode_gate_open`` with ``tests/faults/cascode_gate_open.patch``.")
ROWS[5] = row("R6", severity="medium", cover="``tests/test_misses.py::test_listed_crash_fails``")
ROWS[6] = row("R7", cover="``test_open_ring_fails`` and ``pisgrid/checks/layout.py``")
ROWS[17] = row("R18", cover="``make antenna``, with the row ``unit_cell_pair_skew``", state="now in part, and step 6")
ROWS.append(row("C1", cover="``benches/unit_edges.sp``", state="now for the unit, steps 6 and 9 for dac8"))


def text(rows, header=HEADER, options=(":header-rows: 1",)):
    """Return a document holding rows as one list-table, each cell folded over two lines."""
    lines = ["Design review", "=============", "", "A paragraph before the table.", "",
             ".. list-table:: Findings"]
    lines += [f"   {option}" for option in options]
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            first, _, rest = cell.partition(" ")
            lines.append(("   * - " if index == 0 else "     - ") + (first if rest else cell))
            if rest:
                lines.append("       " + rest)
    lines += ["", "A case in prose", "---------------", "", "Text below the table."]
    return "\n".join(lines) + "\n"


def write(path, rows, **kwargs):
    path.write_text(text(rows, **kwargs), encoding="utf-8")
    return path

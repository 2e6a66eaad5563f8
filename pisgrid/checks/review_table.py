# Check of the design review table

import argparse
import re
import subprocess
import sys
from pathlib import Path

COLUMNS = ("ID", "Failing case", "Severity", "Fix", "Cover", "State")
SEVERITIES = ("high", "medium")
FINDINGS = tuple(f"R{number}" for number in range(1, 33))
STEPS = range(1, 16)
FILE_SUFFIXES = (".py", ".sp", ".spi", ".spice", ".md", ".rst", ".toml", ".patch", ".txt")

ROW = re.compile(r"^   \* - (.*)$")
CELL = re.compile(r"^     - (.*)$")
MORE = re.compile(r"^       +(\S.*)$")
OPTION = re.compile(r"^   :[a-z-]+:.*$")
LITERAL = re.compile(r"``([^`]+)``")


class ReviewError(Exception):
    pass


def read_table(path):
    """Return the rows of the one list-table in path as tuples of cell texts, the header first."""
    path = Path(path)
    if not path.is_file():
        raise ReviewError(f"{path}: no such file")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise ReviewError(f"{path}: not UTF-8 ({error})") from None

    # find the table
    starts = [index for index, line in enumerate(lines) if line.startswith(".. list-table::")]
    if len(starts) != 1:
        raise ReviewError(f"{path}: {len(starts)} list-tables, not 1")
    index = starts[0] + 1
    options = []
    while index < len(lines) and OPTION.match(lines[index]):
        options.append(lines[index].split()[0])
        index += 1
    if ":header-rows:" not in options:
        raise ReviewError(f"{path}: the table has no :header-rows: option")

    # gather rows and cells up to the first line outside the directive
    rows = []
    for number, line in enumerate(lines[index:], start=index + 1):
        if not line.strip():
            continue
        if not line.startswith("   "):
            break
        if match := ROW.match(line):
            rows.append([[match.group(1)]])
        elif rows and (match := CELL.match(line)):
            rows[-1].append([match.group(1)])
        elif rows and (match := MORE.match(line)):
            rows[-1][-1].append(match.group(1))
        else:
            raise ReviewError(f"{path}: line {number} is no row, cell or continuation of the table")
    if not rows:
        raise ReviewError(f"{path}: the table has no rows")

    # check the shape
    table = [tuple(" ".join(part.strip() for part in cell).strip() for cell in row) for row in rows]
    if table[0] != COLUMNS:
        raise ReviewError(f"{path}: the header is {', '.join(table[0])}, not {', '.join(COLUMNS)}")
    for row in table[1:]:
        if len(row) != len(COLUMNS):
            raise ReviewError(f"{path}: row {row[0] or '(no ID)'} has {len(row)} cells, not {len(COLUMNS)}")
    return table


def signoff_names(root):
    names = set()
    for toml in sorted((root / "signoff").glob("*.toml")):
        names.update(re.findall(r'^name\s*=\s*"([^"]+)"', toml.read_text(encoding="utf-8"), re.M))
    return names


def defined_tests(root, tracked):
    names = {}
    for source in sorted((root / "tests").glob("test_*.py")):
        if source.relative_to(root).as_posix() not in tracked:
            continue
        for name in re.findall(r"^def (test_\w+)\(", source.read_text(encoding="utf-8"), re.M):
            names.setdefault(name, []).append(source.relative_to(root).as_posix())
    return names


def make_targets(root):
    makefile = root / "Makefile"
    if not makefile.is_file():
        return set()
    return set(re.findall(r"^([\w.-]+)\s*:(?!=)", makefile.read_text(encoding="utf-8"), re.M))


def tracked_paths(root):
    """Return the files that git tracks under root, and their folders."""
    try:
        listing = subprocess.run(["git", "-C", str(root), "ls-files", "-z"], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReviewError(f"{root}: cannot list the files of the repository ({error})") from None
    paths = set()
    for name in listing.decode("utf-8").split("\0"):
        parts = Path(name).parts
        paths.update("/".join(parts[:end]) for end in range(1, len(parts) + 1))
    return paths


def missing_names(literals, root):
    """Return the literals of a cover that name nothing in the repository at root."""
    tracked = tracked_paths(root)
    signoff, tests, targets = signoff_names(root), defined_tests(root, tracked), make_targets(root)
    missing = []
    for literal in literals:
        if "::" in literal:
            path, _, test = literal.partition("::")
            found = path in tests.get(test.split("[")[0], [])
        elif "/" in literal or literal.endswith(FILE_SUFFIXES):
            found = literal.rstrip("/") in tracked
        elif literal.startswith("test_"):
            found = literal in tests
        elif literal.startswith("make "):
            found = literal.split(None, 1)[1] in targets
        else:
            found = literal in signoff
        if not found:
            missing.append(literal)
    return missing


def check(path, root):
    """Return the rows of the review table at path, or raise ReviewError with every problem."""
    root = Path(root)
    table = read_table(path)
    problems = []
    seen = set()
    for row in table[1:]:
        finding, failing, severity, fix, cover, state = row

        # identity and grading
        if not re.fullmatch(r"[RC][1-9][0-9]*", finding):
            problems.append(f"row {finding or '(no ID)'}: the ID is not R or C and a number")
        if finding in seen:
            problems.append(f"row {finding}: given twice")
        seen.add(finding)
        if severity not in SEVERITIES:
            problems.append(f"row {finding}: severity {severity or '(none)'} is not high or medium")
        for name, text in (("failing case", failing), ("fix", fix), ("cover", cover)):
            if not text:
                problems.append(f"row {finding}: no {name}")

        # state: now, or the steps that bring the cover
        if not re.match(r"(now|steps?)\b", state):
            problems.append(f"row {finding}: state {state or '(none)'} is neither now nor a step")
        for step in re.findall(r"\d+", state):
            if int(step) not in STEPS:
                problems.append(f"row {finding}: step {step} is not in the order of work")

        # an existing cover names at least one thing, and only what is in the repository
        if state.startswith("now"):
            if not LITERAL.findall(cover):
                problems.append(f"row {finding}: the cover of a row in state now names no file, test, target "
                                f"or signoff name as a literal")
            for literal in missing_names(LITERAL.findall(cover), root):
                problems.append(f"row {finding}: the cover names {literal}, which is not in the repository")

    for finding in FINDINGS:
        if finding not in seen:
            problems.append(f"row {finding}: missing")
    if problems:
        raise ReviewError(f"{path}: " + "; ".join(problems))
    return table[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the design review table.")
    parser.add_argument("table", nargs="?", default="doc/design_review.rst")
    parser.add_argument("--root", default=".", help="repository in which the covers must exist")
    args = parser.parse_args(argv)
    try:
        rows = check(args.table, args.root)
    except ReviewError as error:
        print(f"review table: FAIL: {error}")
        return 1
    existing = sum(row[5].startswith("now") for row in rows)
    high = sum(row[2] == "high" for row in rows)
    print(f"review table: {len(rows)} rows, {high} high, {existing} covered now")
    print("review table: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# SPICE netlist reading

import math
import re
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def spiceinit(pdk_root):
    """Return the .spiceinit of a run: one thread and the kit's compiled models."""
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    return "\n".join(lines + [f"osdi {folder / name}" for name in OSDI]) + "\n"


def number(text):
    """Return a SPICE number such as 4u or 30.1973 as a float, or None if it is not one."""
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    value = float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def joined_lines(path):
    """Return [(number of the first line, text)] of a netlist with continuations joined.

    Comment and blank lines are dropped first, as ngspice does, so a continuation after a
    comment still joins the element above it.
    """
    lines = []
    for count, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((count, line))
    return lines


def net_of(node):
    """Return the net that an extracted node such as outp__label16xt5 belongs to."""
    return node.lower().split("__")[0]

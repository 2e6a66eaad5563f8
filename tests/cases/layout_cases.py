"""Drawn cases of the layout check"""

import random

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}

TOP = "pmos_array"

# segment in nm
WIDTH = 2000
LENGTH = 1000
STRIP = 480
SEGMENT = 3 * STRIP + 2 * LENGTH
COLUMN_GAP = 600
ROW_GAP = 900
PITCH_X = SEGMENT + COLUMN_GAP
PITCH_Y = WIDTH + ROW_GAP
POLY_END = 180
STRAP = (2180, 2480)
RING = 600
TRACK_PITCH = 600

# Grids are written top row first. A digit is a segment of that unit (drain d<digit>),
# "." is a dummy tied to vdd, "x" a dummy with its gate on vbp and " " an empty position.
TWO_BY_TWO = ("....",
              ".10.",
              ".01.",
              "....")
FOUR_BY_TWO = ("......",
               ".3210.",
               ".0123.",
               "......")


class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top):
        shapes = self.cell.shapes(self.layout.layer(*layer))
        shapes.insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def cut(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, metal, name, x, y):
        shapes = self.cell.shapes(self.layout.layer(*PIN[metal]))
        shapes.insert(db.Text(name, db.Trans(db.Point(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def strips(x):
    return [x, x + STRIP + LENGTH, x + 2 * (STRIP + LENGTH)]


def device(sheet, x, y):
    sheet.box(ACTIV, x, y, x + SEGMENT, y + WIDTH)

    # fingers and their strap above the Activ
    for left in (x + STRIP, x + 2 * STRIP + LENGTH):
        sheet.box(GATPOLY, left, y - POLY_END, left + LENGTH, y + STRAP[1])
    sheet.box(GATPOLY, x + STRIP, y + STRAP[0], x + SEGMENT - STRIP, y + STRAP[1])
    sheet.cut(CONT, x + SEGMENT // 2, y + sum(STRAP) // 2, 160)

    # contacts on source, drain, source
    for left in strips(x):
        for height in range(400, WIDTH, 400):
            sheet.cut(CONT, left + STRIP // 2, y + height, 160)


def strap_metal(sheet, x, y):
    sheet.box(METAL1, x + STRIP, y + STRAP[0] - 20, x + SEGMENT - STRIP, y + STRAP[1] + 20)


def segment(sheet, x, y, kind):
    device(sheet, x, y)

    # metal 1
    if kind == ".":
        sheet.box(METAL1, x, y, x + SEGMENT, y + STRAP[1] + 20)
    elif kind == "x":
        sheet.box(METAL1, x, y, x + SEGMENT, y + WIDTH)
        strap_metal(sheet, x, y)
    else:
        for left in strips(x):
            sheet.box(METAL1, left, y, left + STRIP, y + WIDTH)
        strap_metal(sheet, x, y)

    # sources to the vdd lines of the column
    for left in (x, x + SEGMENT - STRIP):
        sheet.cut(VIA1, left + STRIP // 2, y + WIDTH // 2, 190)


def drain(sheet, x, y, lane, track):
    middle = y + WIDTH // 2
    sheet.cut(VIA1, x + SEGMENT // 2, middle, 190)
    sheet.box(METAL2, x + 640, middle - 200, x + SEGMENT - 640, middle + 200)

    # Give every row its own lane for the riser so that risers of one column never touch.
    riser = x + 800 + 500 * lane
    sheet.cut(VIA2, riser, middle, 200)
    sheet.box(METAL3, riser - 100, middle - 100, riser + 100, track + 100)
    sheet.cut(VIA3, riser, track, 200)


def ring(sheet, inner, sides):
    left, bottom, right, top = inner
    outer = expand(inner, RING)
    rectangles = {
        "bottom": (outer[0], outer[1], outer[2], bottom),
        "top": (outer[0], top, outer[2], outer[3]),
        "left": (outer[0], outer[1], left, outer[3]),
        "right": (right, outer[1], outer[2], outer[3]),
    }
    for side in sides:
        box = rectangles[side]
        sheet.box(ACTIV, *box)
        sheet.box(METAL1, *box)
        if side in ("bottom", "top"):
            middle = (box[1] + box[3]) // 2
            for x in range(box[0] + 300, box[2] - 200, 1000):
                sheet.cut(CONT, x, middle, 160)
        else:
            middle = (box[0] + box[2]) // 2
            for y in range(bottom + 500, top - 200, 1000):
                sheet.cut(CONT, middle, y, 160)
    return rectangles


def expand(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def array(path, grid=TWO_BY_TWO, moves=None, unlabelled=(), ntap="vdd", ntap_open=False,
          ntap_implant=False, ptap="vss", ptap_open=False, well_margin=400, replica=False):
    """Draw a PMOS array with its dummy ring, guard rings and routing into path and return path.

    moves shifts the first segment of each unit it names to the right by the given nm, or by
    (right, up) when given a pair. ntap_implant puts pSD over the ntap ring. A ring
    on a net other than vdd or vss carries a label of that net and no other connection, and
    None leaves the ring out.
    """
    sheet = Sheet()
    moves = dict(moves or {})
    rows = len(grid)
    columns = len(grid[0])
    right = columns * PITCH_X - COLUMN_GAP
    array_top = (rows - 1) * PITCH_Y + STRAP[1] + 20
    units = sorted({char for line in grid for char in line if char.isdigit()})
    tracks = {unit: array_top + 600 + TRACK_PITCH * index for index, unit in enumerate(units)}

    # segments, top line of the grid drawn last
    gates = {}
    for line, text in enumerate(grid):
        row = rows - 1 - line
        for column, kind in enumerate(text):
            if kind == " ":
                continue
            x = column * PITCH_X
            y = row * PITCH_Y
            if kind.isdigit():
                shift = moves.pop(int(kind), 0)
                right_shift, up_shift = shift if isinstance(shift, tuple) else (shift, 0)
                x += right_shift
                y += up_shift
            segment(sheet, x, y, kind)
            if kind.isdigit():
                drain(sheet, x, y, row - 1, tracks[kind])
            if kind.isdigit() or kind == "x":
                gates.setdefault(y, []).append(x)

    # drain tracks
    for unit, track in tracks.items():
        sheet.box(METAL4, -600, track - 150, right, track + 150)
        if int(unit) not in unlabelled:
            sheet.label(METAL4, f"d{unit}", -400, track)

    # ntap ring, vdd lines of every column and the bar below the array
    inner = (-1200, -1500, right + 1200, array_top + 600 + TRACK_PITCH * len(units) + 300)
    outer = expand(inner, RING)
    nwell = outer
    ring_sides = ["bottom", "left", "right"] + ([] if ntap_open else ["top"])
    if ntap:
        rectangles = ring(sheet, inner, ring_sides)
        if ntap_implant:
            for side in ring_sides:
                sheet.box(PSD, *rectangles[side])
        if ntap != "vdd":
            sheet.label(METAL1, ntap, inner[0] - RING // 2, 0)
    tied = ntap == "vdd"
    lines_bottom = outer[1] + 100 if tied else -900
    for column in range(columns):
        for left in (column * PITCH_X, column * PITCH_X + SEGMENT - STRIP):
            sheet.box(METAL2, left, lines_bottom, left + STRIP, (rows - 1) * PITCH_Y + WIDTH)
            if tied:
                sheet.cut(VIA1, left + STRIP // 2, outer[1] + RING // 2, 190)
    sheet.box(METAL2, 0, -900, right, -600)
    sheet.label(METAL2, "vdd", STRIP // 2, -750)

    # vbp lines along the straps, joined in the gap right of the second column
    # A line runs from the first gate on vbp in its row to the last, so a tied dummy
    # between them would be shorted to vbp.
    for y, lefts in gates.items():
        sheet.box(METAL1, min(lefts) + STRIP, y + STRAP[0] - 20,
                  max(lefts) + SEGMENT - STRIP, y + STRAP[1] + 20)
    joiner = PITCH_X + SEGMENT + COLUMN_GAP // 2
    straps = sorted(y + sum(STRAP) // 2 for y in gates)

    # replica above the ntap ring, diode connected, sources straight onto the ring
    if replica:
        y = outer[3] + 1000
        for column in range(4):
            x = column * PITCH_X
            device(sheet, x, y)
            strap_metal(sheet, x, y)
            sources = strips(x)
            for left in (sources[0], sources[2]):
                sheet.box(METAL1, left, outer[3] - RING // 2, left + STRIP, y + WIDTH)
            sheet.box(METAL1, sources[1], y, sources[1] + STRIP, y + STRAP[1])
        sheet.box(METAL1, STRIP, y + STRAP[0] - 20, 3 * PITCH_X + SEGMENT - STRIP, y + STRAP[1] + 20)
        sheet.box(PSD, -300, y - 300, 3 * PITCH_X + SEGMENT + 300, y + WIDTH + 300)
        straps.append(y + sum(STRAP) // 2)
        nwell = (nwell[0], nwell[1], nwell[2], y + STRAP[1] + 400)

    sheet.box(METAL2, joiner - 100, straps[0] - 150, joiner + 100, straps[-1] + 150)
    for y in straps:
        sheet.cut(VIA1, joiner, y, 190)
    sheet.label(METAL2, "vbp", joiner, straps[0])

    # implant and well
    sheet.box(PSD, -300, -300 - POLY_END, right + 300, array_top + 300)
    nwell = expand(nwell, well_margin)
    sheet.box(NWELL, *nwell)

    # ptap ring around the well
    if ptap:
        sides = ["bottom", "left", "right"] + ([] if ptap_open else ["top"])
        rectangles = ring(sheet, expand(nwell, 1000), sides)
        for side in sides:
            box = rectangles[side]
            sheet.box(PSD, *expand(box, 100))
        left = rectangles["left"]
        sheet.label(METAL1, ptap, (left[0] + left[2]) // 2, (left[1] + left[3]) // 2)

    return sheet.write(path)


# cases
def common_centroid(path, **options):
    return array(path, **options)


def moved_segment(path, steps=1):
    return array(path, moves={0: 5 * steps})


def moved_diagonally(path):
    return array(path, moves={0: (5, 5)})


def swapped(path, line=1):
    grid = list(TWO_BY_TWO)
    grid[line] = grid[line][0] + grid[line][2] + grid[line][1] + grid[line][3]
    return array(path, grid=tuple(grid))


def four_units(path, moves):
    return array(path, grid=FOUR_BY_TWO, moves=moves)


def missing_dummy(path, where):
    grid = list(TWO_BY_TWO)
    if where == "corner":
        grid[0] = " " + grid[0][1:]
    else:
        grid[1] = " " + grid[1][1:]
    return array(path, grid=tuple(grid))


def dummy_on_vbp(path):
    return array(path, grid=("....", "x10.", ".01.", "...."))


def open_ntap(path):
    return array(path, ntap_open=True)


def open_ptap(path):
    return array(path, ptap_open=True)


def ntap_on(path, net):
    return array(path, ntap=net)


def ptap_on(path, net):
    return array(path, ptap=net)


def ntap_under_psd(path):
    return array(path, ntap_implant=True)


def without_ntap(path):
    return array(path, ntap=None)


def wide_well(path):
    return array(path, well_margin=3000)


def with_replica(path):
    return array(path, replica=True)


def third_unit(path):
    return array(path, grid=(".....", ".210.", ".012.", "....."))


def ninth_unit(path):
    return array(path, grid=("...........",
                             ".012345678.",
                             ".876543210.",
                             "..........."))


def uneven_units(path):
    return array(path, grid=(".....", ".101.", ".010.", "....."))


def missing_label(path, unit):
    return array(path, unlabelled=(unit,))


def metal_only(path):
    sheet = Sheet()
    sheet.box(METAL1, 0, 0, 4000, 600)
    sheet.cut(VIA1, 3700, 300, 190)
    sheet.box(METAL2, 3400, 0, 4000, 4000)
    sheet.label(METAL2, "vdd", 3700, 3000)
    return sheet.write(path)


def empty(path):
    path.write_bytes(b"")
    return path


def garbled(path):
    # Seed the text so that a failing file can be drawn again byte for byte.
    text = random.Random(13).choices("abcdefghijklmnopqrstuvwxyz0123456789 \n", k=4096)
    path.write_bytes("".join(text).encode())
    return path

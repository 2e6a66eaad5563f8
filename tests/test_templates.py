# Template tests

import klayout.db as kdb
import pytest

from pisgrid.primitives.guard_ring import build_guard_ring, guard_ring_template
from pisgrid.templates.mos import build_mos, mos_template, stripe_roles
from pisgrid.templates.tap import build_tap, tap_template
from pisgrid.tech import RULES, on_grid


def region(shapes, layer):
    result = kdb.Region()
    for name, _, box in shapes.rects:
        if name == layer:
            result.insert(kdb.Box(*box))
    return result.merged()


def count(shapes, layer):
    return sum(1 for name, _, _ in shapes.rects if name == layer)


@pytest.mark.parametrize("w, l, nf, contacts", [(500, 130, 1, 1 * 2 + 1), (2000, 500, 4, 5 * 6 + 4)])
def test_mos_fingers_and_contacts(w, l, nf, contacts):
    print(f"drawing a {nf}-finger {w} x {l} nm PMOS")
    shapes = build_mos({"kind": "pmos", "w": w, "l": l, "nf": nf})
    gates = region(shapes, "GatPoly") & region(shapes, "Activ")
    assert gates.count() == nf
    assert count(shapes, "Cont") == contacts
    assert count(shapes, "pSD") == 1 and count(shapes, "NWell") == 1
    for _, _, box in shapes.rects:
        assert all(on_grid(value) for value in box)


def test_nmos_has_no_implant_and_dummies_tie_to_source():
    shapes = build_mos({"kind": "nmos", "w": 1000, "l": 200, "nf": 2, "dummies": 1})
    assert count(shapes, "pSD") == 0 and count(shapes, "NWell") == 0
    gates = region(shapes, "GatPoly") & region(shapes, "Activ")
    assert gates.count() == 4
    assert stripe_roles(2, 1) == ["S", "S", "D", "S", "S"]


def test_straps_connect_source_and_drain():
    shapes = build_mos({"kind": "pmos", "w": 2000, "l": 130, "nf": 4, "straps": True})
    assert set(shapes.pins) >= {"S", "D", "G"}
    assert count(shapes, "Via1") == 5


@pytest.mark.parametrize("w, l", [(5000, 2500), (2000, 1000)])
def test_straps_sit_on_tracks_above_the_gate_strap(w, l):
    shapes = build_mos({"kind": "pmos", "w": w, "l": l, "nf": 2, "straps": True, "track": 420})
    middle = {name: (box[1] + box[3]) // 2 for name, (_, box, _) in shapes.pins.items()}
    print(f"{w} x {l} nm: gate {middle['G']}, source {middle['S']}, drain {middle['D']} nm")
    assert (middle["S"] - middle["G"]) % 420 == 0
    assert middle["D"] - middle["S"] == 420


def test_tied_segment_joins_gate_source_and_drain():
    params = {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "track": 420}
    plain, tied = build_mos(params), build_mos({**params, "tied": True})
    assert count(tied, "Metal1") == count(plain, "Metal1") + 3
    assert count(tied, "Metal2") == count(plain, "Metal2") + 1

    # one Metal1 shape holds the gate strap and both outer source stripes
    metal1 = region(tied, "Metal1")
    gate = tied.pins["G"][1]
    joined = metal1.interacting(kdb.Region(kdb.Box(*gate)))
    assert joined.count() == 1
    assert joined.bbox().top >= plain.pins["S"][1][3]
    metal2 = region(tied, "Metal2")
    assert metal2.count() == 1


def test_source_plates_take_a_column_of_cuts_on_every_source_stripe():
    params = {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "track": 420, "plates": True}
    shapes = build_mos(params)
    lower, upper, drain = (shapes.pins[name][1] for name in ("S", "SU", "D"))
    cuts = [box for layer, _, box in shapes.rects if layer == "Via1"]
    print(f"lower plate {lower}, upper plate {upper}, drain strap {drain}, {len(cuts)} Via1 cuts")

    # five cuts in each plate on both source stripes, and the drain strap's own cut
    assert len(cuts) == 2 * (5 + 5) + 1
    for plate in (lower, upper):
        inside = [cut for cut in cuts if plate[1] <= cut[1] and cut[3] <= plate[3]]
        assert len(inside) == 2 * 5

    # the wide-metal space from the drain strap on both sides
    assert drain[1] - lower[3] == RULES["mx_space_wide"]
    assert upper[1] - drain[3] == RULES["mx_space_wide"]


def test_source_lines_add_a_cut_on_every_source_stripe():
    params = {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "track": 420}
    plain = build_mos(params)
    lines = build_mos({**params, "sources": (-2, 3)})
    assert count(lines, "Via1") == count(plain, "Via1") + 2 * 2
    assert count(lines, "Metal2") == count(plain, "Metal2") + 2


def test_gate_strap_on_top_mirrors():
    bottom = build_mos({"kind": "nmos", "w": 500, "l": 130, "nf": 1})
    top = build_mos({"kind": "nmos", "w": 500, "l": 130, "nf": 1, "gate": "top"})
    assert bottom.pins["G"][1][3] < 0 < 500 < top.pins["G"][1][1]


@pytest.mark.parametrize("params", [
    {"kind": "pmos", "w": 1000, "l": 130, "nf": 0},
    {"kind": "pmos", "w": 1000, "l": 130, "nf": 1.5},
    {"kind": "pmos", "w": 1000, "l": 100, "nf": 1},
    {"kind": "pmos", "w": 250, "l": 130, "nf": 1},
    {"kind": "pmos", "w": 1002, "l": 130, "nf": 1},
    {"kind": "pmos", "w": 1000, "l": 130, "nf": 3, "dummies": 1},
    {"kind": "pmos", "w": 500, "l": 130, "nf": 2, "straps": True},
    {"kind": "pmos", "w": 1000, "l": 130, "nf": 1, "gate": "left"},
    {"kind": "cmos", "w": 1000, "l": 130, "nf": 1},
    {"kind": "pmos", "w": "1u", "l": 130, "nf": 1},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "track": 420},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "track": 200},
    {"kind": "pmos", "w": 1000, "l": 1000, "nf": 2, "straps": True, "track": 420},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 1, "straps": True, "tied": True},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "tied": True},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "plates": True},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "track": 420, "plates": True, "gate": "top"},
    {"kind": "pmos", "w": 1000, "l": 130, "nf": 2, "straps": True, "track": 420, "plates": True},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "track": 420, "sources": (1,)},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "track": 420, "sources": (2, 2)},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "track": 420, "sources": (6,)},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "sources": (2,)},
    {"kind": "pmos", "w": 5000, "l": 2500, "nf": 2, "straps": True, "track": 420, "sources": (2,), "plates": True},
])
def test_bad_mos_parameters_fail(params):
    with pytest.raises(ValueError):
        build_mos(params)


def test_unknown_template_names_fail():
    with pytest.raises(ValueError):
        mos_template("nokit_nmos")
    with pytest.raises(ValueError):
        tap_template("nwell")
    with pytest.raises(ValueError):
        guard_ring_template("dtap")


def test_taps():
    for kind, implant in (("ntap", "NWell"), ("ptap", "pSD")):
        shapes = build_tap({"kind": kind, "length": 2000})
        assert count(shapes, "Cont") == 6
        assert count(shapes, implant) == 1
    with pytest.raises(ValueError):
        build_tap({"kind": "ntap", "length": 200})
    with pytest.raises(ValueError):
        build_tap({"kind": "ntap", "length": 2003})


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
@pytest.mark.parametrize("box", [(0, 0, 3000, 2000), (0, 0, 12000, 9000)])
def test_guard_ring_is_closed(kind, box):
    print(f"drawing a {kind} ring around {box}")
    shapes = build_guard_ring({"kind": kind, "box": box})
    activ = region(shapes, "Activ")
    assert activ.count() == 1
    polygon = [p.dup() for p in activ.each()][0]
    assert polygon.holes() == 1
    hole = kdb.Polygon([point.dup() for point in polygon.each_point_hole(0)]).bbox()
    assert (hole.left, hole.bottom, hole.right, hole.top) == box
    metal = region(shapes, "Metal1")
    assert [p.dup() for p in metal.each()][0].holes() == 1


def test_guard_ring_needs_a_box():
    with pytest.raises(ValueError):
        build_guard_ring({"kind": "ntap"})
    with pytest.raises(ValueError):
        build_guard_ring({"kind": "ntap", "box": (0, 0, 100, 100)})

# MOS templates for sg13_lv_nmos and sg13_lv_pmos

import numpy as np

from pisgrid.tech import PITCH, RULES, snap, snap_up
from pisgrid.templates.geometry import GridWiring, Shapes, shapes_template

KINDS = ("pmos", "nmos")
END_DIFFUSION = 340      # Cnt.c + Cnt.a + Cnt.f
INNER_DIFFUSION = 380    # Cnt.f + Cnt.a + Cnt.f
STRIPE_WIDTH = 210       # room for a Via1 pad
BAR_HEIGHT = 300         # poly strap, Cnt.a + 2 Cnt.d
STRAP_HEIGHT = 200       # Metal2 strap
MIN_M1_LENGTH = 430      # M1.d at 210 nm width
MIN_M2_LENGTH = 720      # Mn.d at 200 nm width


def check_params(params):
    kind = params.get("kind")
    if kind not in KINDS:
        raise ValueError(f"MOS kind must be one of {KINDS}, got {kind!r}")
    w, l, nf = params.get("w"), params.get("l"), params.get("nf", 1)
    dummies = params.get("dummies", 0)
    for name, value in (("w", w), ("l", l), ("nf", nf), ("dummies", dummies)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise ValueError(f"MOS {name} must be an integer (nm or count), got {value!r}")
    if nf < 1:
        raise ValueError(f"MOS needs at least one finger, got nf={nf}")
    if dummies < 0:
        raise ValueError(f"dummy count cannot be negative, got {dummies}")
    if dummies and nf % 2:
        raise ValueError("dummy fingers need an even finger count, so both ends are source")
    if w < 300 or w % 5 or l < RULES["gate_width"] or l % 5:
        raise ValueError(f"finger {w} x {l} nm is under the contact or gate rules or off the grid")
    if params.get("straps") and w < 2 * STRAP_HEIGHT + RULES["mx_space"] + 2 * RULES["activ_enc_cont"]:
        raise ValueError(f"finger width {w} nm leaves no room for source and drain straps")
    if params.get("gate", "bottom") not in ("bottom", "top"):
        raise ValueError("gate strap must be at the bottom or the top")
    track = params.get("track")
    if track is not None and (not isinstance(track, int) or isinstance(track, bool) or track < STRAP_HEIGHT + RULES["mx_space"]):
        raise ValueError(f"strap track pitch must be an integer of at least {STRAP_HEIGHT + RULES['mx_space']} nm, got {track!r}")
    if (track is not None or params.get("tied")) and not params.get("straps"):
        raise ValueError("track and tied need the source and drain straps")
    if params.get("tied") and (nf % 2 or dummies or params.get("gate", "bottom") != "bottom"):
        raise ValueError("a tied segment needs an even finger count, no dummy fingers and its gate strap at the bottom")
    sources = params.get("sources", ())
    if sources and (track is None or params.get("tied") or params.get("plates")):
        raise ValueError("more source straps need the track pitch, an untied device and no source plates")
    if params.get("plates") and (track is None or params.get("gate", "bottom") != "bottom"):
        raise ValueError("source plates need the track pitch and the gate strap at the bottom")
    if any(not isinstance(offset, int) or isinstance(offset, bool) or offset in (0, 1) for offset in sources) \
            or len(set(sources)) != len(sources):
        raise ValueError(f"source strap offsets must be distinct whole tracks other than the source and drain "
                         f"straps (0 and 1), got {sources!r}")


def stripe_roles(nf, dummies):
    roles = []
    for index in range(nf + 2 * dummies + 1):
        inner = min(max(index - dummies, 0), nf)
        roles.append("S" if inner % 2 == 0 else "D")
    return roles


def build_mos(params):
    check_params(params)
    kind, w, l = params["kind"], params["w"], params["l"]
    nf, dummies = params.get("nf", 1), params.get("dummies", 0)
    gates = nf + 2 * dummies
    pitch = l + INNER_DIFFUSION
    length = 2 * END_DIFFUSION + gates * l + (gates - 1) * INNER_DIFFUSION
    shapes = Shapes()

    # diffusion and implants
    shapes.add("Activ", 0, 0, length, w)
    if kind == "pmos":
        shapes.add("pSD", -RULES["psd_enc_pactiv_nwell"], -RULES["psd_enc_pgate"],
                   length + RULES["psd_enc_pactiv_nwell"], w + RULES["psd_enc_pgate"])
        shapes.add("NWell", -RULES["nwell_enc_pactiv"], -RULES["nwell_enc_pactiv"],
                   length + RULES["nwell_enc_pactiv"], w + RULES["nwell_enc_pactiv"])

    # contact stripes
    size, space = RULES["cont_size"], RULES["cont_space"]
    count = (w - 2 * RULES["activ_enc_cont"] + space) // (size + space)
    span = count * size + (count - 1) * space
    first = snap((w - span) / 2)
    centres = []
    for index in range(gates + 1):
        if index == 0:
            centre = END_DIFFUSION - RULES["cont_to_gate"] - size // 2
        else:
            centre = END_DIFFUSION + index * l + (index - 1) * INNER_DIFFUSION + RULES["cont_to_gate"] + size // 2
        centres.append(centre)
        for row in range(count):
            y0 = first + row * (size + space)
            shapes.add("Cont", centre - size // 2, y0, centre + size // 2, y0 + size)
    m1_low = first - RULES["m1_endcap_cont"]
    m1_high = first + span + RULES["m1_endcap_cont"]
    if m1_high - m1_low < MIN_M1_LENGTH:
        middle = (m1_low + m1_high) // 2
        m1_low = snap(middle - MIN_M1_LENGTH / 2 - 2.5)
        m1_high = m1_low + MIN_M1_LENGTH
    roles = stripe_roles(nf, dummies)
    for index, centre in enumerate(centres):
        box = shapes.add("Metal1", centre - STRIPE_WIDTH // 2, m1_low, centre + STRIPE_WIDTH // 2, m1_high)
        shapes.pin(f"{roles[index]}{index}", "Metal1", box)

    # gates and bottom strap
    endcap = RULES["gate_endcap"]
    bar_top = -endcap
    bar_bottom = bar_top - BAR_HEIGHT
    gate_x = [END_DIFFUSION + index * pitch for index in range(gates)]
    active = gate_x[dummies:dummies + nf]
    for index, x in enumerate(gate_x):
        if dummies <= index < dummies + nf:
            shapes.add("GatPoly", x, bar_top, x + l, w + endcap)
        else:
            shapes.add("GatPoly", x, -endcap, x + l, w + endcap + BAR_HEIGHT)
    contact_x = [x + l // 2 - size // 2 for x in active]
    contact_x = [snap(value) for value in contact_x]
    enclosure = RULES["poly_enc_cont"]
    shapes.add("GatPoly", min(active[0], contact_x[0] - enclosure), bar_bottom,
               max(active[-1] + l, contact_x[-1] + size + enclosure), bar_top)
    contact_y = bar_bottom + (BAR_HEIGHT - size) // 2
    for x in contact_x:
        shapes.add("Cont", x, contact_y, x + size, contact_y + size)
    strap_low = contact_y + size // 2 - STRIPE_WIDTH // 2
    left = contact_x[0] - RULES["m1_endcap_cont"]
    right = contact_x[-1] + size + RULES["m1_endcap_cont"]
    if right - left < MIN_M1_LENGTH:
        middle = (left + right) // 2
        left = snap(middle - MIN_M1_LENGTH / 2 - 2.5)
        right = left + MIN_M1_LENGTH
    box = shapes.add("Metal1", left, strap_low, right, strap_low + STRIPE_WIDTH)
    shapes.pin("G", "Metal1", box)

    # dummy gates tied to the outer source stripe at the top
    pad_low = w + endcap
    for side in range(2):
        for index in range(dummies):
            number = index if side == 0 else gates - 1 - index
            x = gate_x[number]
            cx = snap(x + l / 2 - size / 2)
            shapes.add("GatPoly", min(x, cx - enclosure), pad_low, max(x + l, cx + size + enclosure), pad_low + BAR_HEIGHT)
            cy = pad_low + (BAR_HEIGHT - size) // 2
            shapes.add("Cont", cx, cy, cx + size, cy + size)
            outer = centres[0] if side == 0 else centres[-1]
            y0 = cy + size // 2 - STRIPE_WIDTH // 2
            x0 = min(outer - STRIPE_WIDTH // 2, cx - RULES["m1_endcap_cont"])
            x1 = max(outer + STRIPE_WIDTH // 2, cx + size + RULES["m1_endcap_cont"])
            shapes.add("Metal1", x0, y0, x1, y0 + STRIPE_WIDTH)
            shapes.add("Metal1", outer - STRIPE_WIDTH // 2, m1_high - 5, outer + STRIPE_WIDTH // 2, y0 + STRIPE_WIDTH)

    # source and drain straps on Metal2
    strap_boxes = {}
    if params.get("straps"):
        middle = w // 2
        offset = (STRAP_HEIGHT + RULES["mx_space"]) // 2 + 5
        centres_y = {"S": middle - offset, "D": middle + offset}

        # put the straps a whole number of tracks above the gate strap
        track = params.get("track")
        if track:
            gate_y = contact_y + size // 2
            source_y = gate_y + track * round((middle - offset - gate_y) / track)
            centres_y = {"S": source_y, "D": source_y + track}
            low = min(centres_y.values()) - STRAP_HEIGHT // 2
            high = max(centres_y.values()) + STRAP_HEIGHT // 2
            if low < m1_low + RULES["m1_endcap_via1"] or high > m1_high - RULES["m1_endcap_via1"]:
                raise ValueError(f"finger width {w} nm leaves no room for straps on {track} nm tracks")
        for role in ("D",) if params.get("plates") else ("S", "D"):
            y0 = snap(centres_y[role] - STRAP_HEIGHT / 2)
            xs = [centres[i] for i, r in enumerate(roles) if r == role]
            for x in xs:
                shapes.add("Via1", x - 95, y0 + 5, x + 95, y0 + 195)
            x0 = xs[0] - 95 - RULES["mx_endcap_via"]
            x1 = xs[-1] + 95 + RULES["mx_endcap_via"]
            if x1 - x0 < MIN_M2_LENGTH:
                grow = snap_up((MIN_M2_LENGTH - (x1 - x0)) / 2)
                x0, x1 = x0 - grow, x1 + grow
            box = shapes.add("Metal2", x0, y0, x1, y0 + STRAP_HEIGHT)
            shapes.pin(role, "Metal2", box)
            strap_boxes[role] = box

        # Source plates below and above the drain strap take a column of Via1 cuts on every source
        # stripe. They keep the wide-metal space from the drain strap, because each is over 0.3 um tall.
        xs = [centres[i] for i, r in enumerate(roles) if r == "S"]
        if params.get("plates"):
            drain = strap_boxes["D"]
            x0 = min(drain[0], xs[0] - 95 - RULES["mx_endcap_via"])
            x1 = max(drain[2], xs[-1] + 95 + RULES["mx_endcap_via"])
            pitch = RULES["via1_size"] + RULES["via1_space"]
            lowest = m1_low + RULES["m1_endcap_via1"]
            highest = m1_high - RULES["m1_endcap_via1"]
            top = drain[1] - RULES["mx_space_wide"]
            below = [top - RULES["mx_enc_via"] - RULES["via1_size"] - index * pitch
                     for index in range((top - RULES["mx_enc_via"] - RULES["via1_size"] - lowest) // pitch + 1)]
            bottom = drain[3] + RULES["mx_space_wide"]
            above = [bottom + RULES["mx_enc_via"] + index * pitch
                     for index in range((highest - RULES["via1_size"] - bottom - RULES["mx_enc_via"]) // pitch + 1)]
            if not below or not above:
                raise ValueError(f"finger width {w} nm leaves no room for a source plate on each side of the drain")
            for x in xs:
                for y in below + above:
                    shapes.add("Via1", x - 95, y, x + 95, y + RULES["via1_size"])
            box = shapes.add("Metal2", x0, min(below) - RULES["mx_enc_via"], x1, top)
            shapes.pin("S", "Metal2", box)
            strap_boxes["S"] = box
            box = shapes.add("Metal2", x0, bottom, x1, max(above) + RULES["via1_size"] + RULES["mx_enc_via"])
            shapes.pin("SU", "Metal2", box)

        # more source straps, each with a Via1 on every source stripe, to cut the Via1 resistance
        source = strap_boxes["S"]
        for offset in params.get("sources", ()):
            y0 = source[1] + offset * params["track"]
            if y0 - 5 < m1_low + RULES["m1_endcap_via1"] or y0 + 195 > m1_high - RULES["m1_endcap_via1"]:
                raise ValueError(f"source strap {offset} tracks from the source strap lies off the stripes of a "
                                 f"{w} nm finger")
            for x in xs:
                shapes.add("Via1", x - 95, y0 + 5, x + 95, y0 + 195)
            shapes.add("Metal2", source[0], y0, source[2], y0 + STRAP_HEIGHT)

    # dummy segment: gate, drain and source on one net
    if params.get("tied"):
        gate = shapes.pins["G"][1]
        first, last = centres[0], centres[-1]
        shapes.add("Metal1", first - STRIPE_WIDTH // 2, gate[1], last + STRIPE_WIDTH // 2, gate[3])
        for x in (first, last):
            shapes.add("Metal1", x - STRIPE_WIDTH // 2, gate[1], x + STRIPE_WIDTH // 2, m1_low + 5)
        source, drain = strap_boxes["S"], strap_boxes["D"]
        shapes.add("Metal2", drain[0], min(source[3], drain[3]) - 5, drain[2], max(source[1], drain[1]) + 5)

    if params.get("gate", "bottom") == "top":
        shapes = shapes.mirrored_y(w)
    return shapes


def mos_template(kind):
    if kind not in KINDS:
        raise ValueError(f"no MOS template named {kind!r}")
    return shapes_template(f"sg13_lv_{kind}", lambda params: build_mos({**params, "kind": kind}))


class DevicePlacement(GridWiring):
    """MOS devices placed by the centre of their gate strap, with their straps counted in routing tracks."""

    def start(self, name):
        super().start(name)
        self.templates = {kind: mos_template(kind) for kind in KINDS}
        self.shapes = Shapes()
        self.gates = {}

    def split(self, params):
        rest = {key: value for key, value in params.items() if key != "kind"}
        return self.templates[params["kind"]], rest

    def pin_centre(self, params, name):
        template, rest = self.split(params)
        return np.asarray(template.pins(params=rest)[name].xy).mean(axis=0).astype(int)

    def strap_tracks(self, params):
        track = PITCH["Metal2"]
        gate_y = self.pin_centre(params, "G")[1]
        tracks = {}
        for role in ("D",) if params.get("plates") else ("S", "D"):
            offset = int(self.pin_centre(params, role)[1]) - gate_y
            if offset % track:
                raise ValueError(f"{role} strap of {params} is off the routing tracks")
            tracks[role] = int(offset) // track
        return tracks

    def place(self, name, params, x, n):
        """Place a device with the centre of its gate strap at x on row n, and return its origin."""
        template, rest = self.split(params)
        gate = self.pin_centre(params, "G")
        origin = np.array([x, self.xy(0, n)[1]]) - gate
        instance = template.generate(name=name, params=rest)
        self.design.place(instance, grid=self.placement, mn=self.placement.mn(origin))
        self.gates[name] = (int(x), self.xy(0, n)[1])
        return origin

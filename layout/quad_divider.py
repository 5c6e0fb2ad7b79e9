# ----------------------------------------------------------------------------
# quad_divider.py   drawn quadrature divider with its trim loads
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

UNIT = 0.001
PITCH = 0.46
LINE = 0.26
NARROW = 0.14

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "m1pin":  (68, 16),
    "m1text": (68, 5),
    "m2pin":  (69, 16),
    "m2text": (69, 5),
    "prbnd":  (235, 4),
}

# ----------------------------------------------------------------------------
# Circuit as diffusion strips
# ----------------------------------------------------------------------------
# A strip is (row, w, l, sequence, kind) with the sequence alternating
# diffusion net and gate net. None marks a series node that needs no contact.
# Load strips are wired in the upper channel and their output joins the
# middle channel through one link, so the NMOS of the latch fits below them.
# Driver outputs reach both channels.
# A section is a list of (strip, first column) with its width in columns.

def latch(out, data, hold, clock_n, clock_p, load, extra=()):
    loads = [("p", w, 0.18, [line, out, line], "load") for line, w in
             [(load + "0", 0.42), (load + "1", 0.84), (load + "2", 1.68), (load + "3", 3.36)]]
    loads.append(("p", 3.36, 0.18, [load + "4", out, load + "4", out, load + "4"], "load"))
    loads.append(("p", 0.42, 0.18, [load + "_fixed", out, load + "_fixed"], "load"))
    section = [
        (("p", 3.0,  0.15, ["vdd", data, None, clock_p, out], "latch"), 0),
        (("p", 0.84, 0.15, ["vdd", hold, None, clock_n, out], "latch"), 6),
        (("link", 0, 0, [out], "link"), 12),
        (("n", 1.0,  0.15, ["vss", data, None, clock_n, out], "latch"), 14),
        (("n", 0.42, 0.15, ["vss", hold, None, clock_p, out], "latch"), 20),
    ]
    column = 26
    for strip in extra:
        section.append((strip, column))
        column += len(strip[3]) + 1
    column = 14
    for strip in loads:
        section.append((strip, column))
        column += len(strip[3]) + 1
    return section, column - 1


def start_up(first, second, both_low, kicked, dummy):
    return (
        ("p", 0.42, 0.5,  ["vdd", first, None, second, both_low, first, None, second, "vdd"], "latch"),
        ("n", 0.42, 0.15, ["vss", first, both_low, second, "vss"], "latch"),
        ("n", 0.42, 0.15, [kicked, both_low, "vss", "vss", dummy], "latch"),
    )


def inverter(gate, out, w_p, w_n):
    strips = []
    for row, w, supply in (("p", w_p, "vdd"), ("n", w_n, "vss")):
        fingers = max(1, round(w / 3.36 + 0.49)) if w > 3.36 else 1
        sequence = [supply]
        for finger in range(fingers):
            sequence += [gate, out if finger % 2 == 0 else supply]
        strips.append((row, round(w / fingers, 4), 0.15, sequence, "driver"))
    return strips


def drivers():
    strips = []
    for bit in range(5):
        strips += inverter("skew%d" % bit, "load_i%d" % bit, 0.84 * 2**bit, 0.42 * 2**bit)
        strips += inverter("load_i%d" % bit, "load_q%d" % bit, 0.84 * 2**bit, 0.42 * 2**bit)
    strips += inverter("vss", "load_i_fixed", 0.84, 0.42)
    strips += inverter("vdd", "load_q_fixed", 0.84, 0.42)
    section, column = [], 0
    for strip in strips:
        section.append((strip, column))
        column += len(strip[3]) + 1
    return section, column - 1


def mirrored(built):
    section, width = built
    flipped = []
    for (row, w, l, sequence, kind), column in section:
        flipped.append(((row, w, l, sequence[::-1], kind), width - column - len(sequence)))
    return flipped, width


# Drivers first, so that the outputs span only the latches and their loads.
# The start-up NMOS sit below the loads of the latch on either side. The
# right half is the mirror of the left with the Q latch.
I_NOR = start_up("i", "ib", "i_both_low", "qb", "q")
Q_NOR = start_up("q", "qb", "q_both_low", "ib", "i")
SECTIONS = [
    drivers(),
    latch("i", "q", "ib", "ck", "ckb", "load_i", I_NOR[1:2]),
    ([(I_NOR[0], 0)], 9),
    mirrored(latch("ib", "qb", "i", "ck", "ckb", "load_i", I_NOR[2:])),
    latch("qb", "i", "q", "ckb", "ck", "load_q", Q_NOR[2:]),
    mirrored(([(Q_NOR[0], 0)], 9)),
    mirrored(latch("q", "ib", "qb", "ckb", "ck", "load_q", Q_NOR[1:2])),
]

# ----------------------------------------------------------------------------
# Channel tracks, bottom to top
# ----------------------------------------------------------------------------
# Nets on one line share it without overlap, since the drivers lie left of
# the latches. The outputs, and the clocks, run over one common span with a
# free line between them, and every strap on them reaches across their whole
# group, so each sees the same metal. Grounded shields separate the two
# output pairs and close the groups, so that every output has one neighbour
# a quarter period away and one shield. Complementary outputs side by side
# would double their coupling.
LOAD_I = ["load_i0", "load_i1", "load_i2", "load_i3", "load_i4", "load_i_fixed"]
LOAD_Q = ["load_q0", "load_q1", "load_q2", "load_q3", "load_q4", "load_q_fixed"]
MIDDLE = [
    ["vss"],
    ["skew0", "i_both_low", "q_both_low"],
    ["skew1"],
    ["skew2", "shield"],
    ["skew3"],
    ["skew4", "i"],
    LOAD_I,
    LOAD_Q + ["q"],
    ["vdd"],
    ["shield"],
    [],
    ["qb"],
    [],
    ["ib"],
    [],
    ["shield"],
    [],
    ["ck"],
    [],
    ["ckb"],
    [],
    ["shield"],
]
UPPER = [["i", "ib", "q", "qb"]] + [[net] for net in LOAD_I + LOAD_Q]
MATCHED = [["i", "ib", "q", "qb"], ["ck", "ckb"]]
PORTS = ["ck", "ckb", "skew0", "skew1", "skew2", "skew3", "skew4", "i", "ib", "q", "qb"]

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------
TRACK_PITCH = 0.42
RAIL = 0.48
N_TOP = 4.40
CHANNEL = N_TOP + 1.20
P_BOTTOM = CHANNEL + TRACK_PITCH * (len(MIDDLE) - 1) + 0.80
P_TOP = P_BOTTOM + 3.36
UPPER_CHANNEL = P_TOP + 0.60
TAP_P = UPPER_CHANNEL + TRACK_PITCH * (len(UPPER) - 1) + 0.60
TOP = TAP_P + RAIL


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = UNIT
        self.top = self.layout.create_cell("quad_divider")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(x, y)))


def contact_rows(bottom, top):
    count = max(1, int((top - bottom - 0.12 + 0.17) / 0.34 + 1e-6))
    first = (bottom + top) / 2 - (count - 1) * 0.17
    return [first + 0.34 * k for k in range(count)]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def draw_strip(drawing, x0, strip, straps):
    row, w, l, sequence, kind = strip
    if kind == "link":
        straps.append(("up", x0, sequence[0], P_BOTTOM - 0.2))
        straps.append(("p", x0, sequence[0], P_BOTTOM))
        return
    if row == "p":
        bottom, top, outward = P_BOTTOM, P_BOTTOM + w, 1
    else:
        bottom, top, outward = N_TOP - w, N_TOP, -1
    inner = bottom if row == "p" else top
    columns = [x0 + PITCH * k for k in range(len(sequence))]
    drawing.box("diff", columns[0] - 0.145, bottom, columns[-1] + 0.145, top)

    for k, (x, net) in enumerate(zip(columns, sequence)):
        if k % 2 == 0:
            if net is None:
                continue
            rows = contact_rows(bottom, top)
            for y in rows:
                drawing.square("licon", x, y, 0.17)
            for y in rows[::2]:
                drawing.square("mcon", x, y, 0.17)
            low, high = min(rows[0] - 0.165, top - 0.40), max(rows[-1] + 0.165, bottom + 0.40)
            drawing.box("li1", x - 0.085, low, x + 0.085, high)
            supply = (net == "vdd" and row == "p") or (net == "vss" and row == "n")
            if supply:
                near, far = (bottom - 0.05, TOP) if row == "p" else (top + 0.05, 0.0)
                drawing.box("met1", x - LINE / 2, near, x + LINE / 2, far)
                continue
            drawing.box("met1", x - LINE / 2, bottom - 0.05, x + LINE / 2, top + 0.05)
            if row == "p" and kind in ("load", "driver"):
                straps.append(("up", x, net, bottom - 0.05))
            if kind != "load":
                straps.append((row, x, net, top + 0.05 if row == "p" else bottom - 0.05))
        else:
            if kind == "load":
                pad, side = top + 0.40, "up"
                drawing.square("npc", x, pad, 0.37)
            else:
                pad, side = inner - outward * 0.40, row
            half = max(l, 0.27) / 2
            drawing.box("poly", x - l / 2, bottom - 0.13, x + l / 2, top + 0.13)
            drawing.box("poly", x - half, pad - 0.165, x + half, pad + 0.165)
            drawing.box("poly", x - l / 2, (bottom + top) / 2, x + l / 2, pad)
            drawing.square("licon", x, pad, 0.17)
            drawing.square("mcon", x, pad, 0.17)
            drawing.box("li1", x - 0.085, pad - 0.20, x + 0.085, pad + 0.20)
            drawing.box("met1", x - LINE / 2, pad - 0.20, x + LINE / 2, pad + 0.20)
            end = pad - 0.20 if side == "up" else pad + outward * 0.20
            straps.append((side, x, net, end))


def track_y(line, channel=CHANNEL):
    return channel + TRACK_PITCH * line


def build():
    drawing = Drawing()
    straps = []

    # Sections left to right, two empty columns apart
    x = 1.5
    for section, columns in SECTIONS:
        for strip, column in section:
            draw_strip(drawing, x + PITCH * column, strip, straps)
        x += PITCH * (columns + 2)
    width = x + 0.5

    # Wells, implants and gate contact openings
    drawing.box("nwell", -0.4, P_BOTTOM - 0.80, width + 0.4, TOP + 0.18)
    drawing.box("psdm", 0.0, P_BOTTOM - 0.80, width, P_TOP + 0.80)
    drawing.box("nsdm", 0.0, TAP_P - 0.25, width, TOP + 0.125)
    drawing.box("nsdm", 0.0, 0.74, width, N_TOP + 0.125)
    drawing.box("psdm", 0.0, -0.125, width, 0.74)
    drawing.box("npc", 0.0, N_TOP + 0.215, width, N_TOP + 0.585)
    drawing.box("npc", 0.0, P_BOTTOM - 0.585, width, P_BOTTOM - 0.215)

    # Taps and rails
    for tap_bottom, rail_net in ((0.0, "vss"), (TAP_P, "vdd")):
        drawing.box("tap", 0.2, tap_bottom, width - 0.2, tap_bottom + RAIL)
        drawing.box("li1", 0.2, tap_bottom + 0.07, width - 0.2, tap_bottom + RAIL - 0.07)
        drawing.box("met1", 0.0, tap_bottom, width, tap_bottom + RAIL)
        xc = 0.5
        while xc < width - 0.5:
            drawing.square("licon", xc, tap_bottom + RAIL / 2, 0.17)
            drawing.square("mcon", xc, tap_bottom + RAIL / 2, 0.17)
            xc += 0.68
        drawing.box("m1pin", 0.0, tap_bottom, width, tap_bottom + RAIL)
        drawing.text("m1text", rail_net, 0.5, tap_bottom + RAIL / 2)

    # Supply ties from the rails into the middle channel, and to the shields
    straps.append(("p", 0.6, "vdd", TOP))
    straps.append(("n", 0.6, "vss", 0.0))
    shields = [line for line, nets in enumerate(MIDDLE) if "shield" in nets]
    tie = width - 0.6
    drawing.box("met1", tie - LINE / 2, 0.0, tie + LINE / 2, track_y(shields[-1]) + 0.16)
    for line in [0] + shields:
        drawing.square("via", tie, track_y(line), 0.15)
        drawing.box("met2", tie - 0.16, track_y(line) - LINE / 2, tie + 0.16, track_y(line) + LINE / 2)

    # Straps and vias
    channels = {"p": (MIDDLE, CHANNEL), "n": (MIDDLE, CHANNEL), "up": (UPPER, UPPER_CHANNEL)}
    place = {}
    for lines, base in channels.values():
        for line, nets in enumerate(lines):
            for net in nets:
                place[base, net] = track_y(line, base)
    spans = {}
    for kind, xs, net, start in straps:
        spans.setdefault((channels[kind][1], net), []).append(xs)

    spans[CHANNEL, "vss"].append(tie)
    reach, common = {}, {}
    for group in MATCHED:
        ys = [place[CHANNEL, net] for net in group]
        xs = [x for net in group for x in spans[CHANNEL, net]]
        for net in group:
            reach[net] = (min(ys), max(ys))
            common[net] = (min(xs) - 0.2, max(xs) + 0.2)

    for kind, xs, net, start in straps:
        y = place[channels[kind][1], net]
        low, high = reach.get(net, (y, y)) if kind != "up" else (y, y)
        end = low - 0.16 if kind == "p" else high + 0.16
        drawing.box("met1", xs - NARROW / 2, start, xs + NARROW / 2, end)
        drawing.box("met1", xs - LINE / 2, y - 0.16, xs + LINE / 2, y + 0.16)
        drawing.box("met2", xs - 0.16, y - LINE / 2, xs + 0.16, y + LINE / 2)
        drawing.square("via", xs, y, 0.15)

    # Tracks
    for lines, base in ((MIDDLE, CHANNEL), (UPPER, UPPER_CHANNEL)):
        for line, nets in enumerate(lines):
            y = track_y(line, base)
            taken = []
            for net in nets:
                if net == "shield":
                    left, right = common["i"][0], tie + 0.2
                elif (base, net) not in spans:
                    continue
                elif net in common and base == CHANNEL:
                    left, right = common[net]
                else:
                    left, right = min(spans[base, net]) - 0.2, max(spans[base, net]) + 0.2
                for other in taken:
                    assert right + 0.14 < other[0] or left - 0.14 > other[1], net
                taken.append((left, right))
                drawing.box("met2", left, y - NARROW / 2, right, y + NARROW / 2)
                if net in PORTS and base == CHANNEL:
                    xl = min(spans[base, net])
                    drawing.box("m2pin", xl - 0.1, y - NARROW / 2, xl + 0.1, y + NARROW / 2)
                    drawing.text("m2text", net, xl, y)

    drawing.box("prbnd", -0.4, -0.125, width + 0.4, TOP + 0.18)
    return drawing


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1600, 300)


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/quad_divider.gds"
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    drawing = build()
    drawing.layout.write(gds)
    if len(sys.argv) > 2:
        picture(gds, sys.argv[2])


if __name__ == "__main__":
    main()

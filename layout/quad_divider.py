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
CROSSING = 0.33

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
    "via2":   (69, 44),
    "met3":   (70, 20),
    "m1pin":  (68, 16),
    "m1text": (68, 5),
    "m2pin":  (69, 16),
    "m2text": (69, 5),
    "m3pin":  (70, 16),
    "m3text": (70, 5),
    "prbnd":  (235, 4),
}

# ----------------------------------------------------------------------------
# Circuit as diffusion strips
# ----------------------------------------------------------------------------
# A strip is (row, w, l, sequence, kind) with the sequence alternating
# diffusion net and gate net. None marks a series node that needs no contact.
# Every strip reaches the channel between the N and P rows. Varactor gates
# are the exception: they join a met1 bar above the P row, which drops to the
# channel once, beside the sample stack.
# Where an N strip lies below a P strip, a P strap comes down to a higher
# line than the N strap goes up to, unless both carry the same net.

def varactors(out, line):
    strips = []
    for bit, width, fingers in ((4, 9.92, 2), (3, 4.96, 1), (2, 2.48, 1), (1, 1.24, 1), (0, 0.62, 1), ("_fixed", 0.62, 1)):
        sequence = ["%s%s" % (line, bit)]
        for _ in range(fingers):
            sequence += [out, "%s%s" % (line, bit)]
        strips.append(("p", width / fingers, 0.36, sequence, "load"))
    return strips


def half(out, partner, data, clock_n, clock_p, line):
    # columns 0 to HALF - 1, the centre of the row lies to the right
    placed, column = [], 0
    for strip in varactors(out, line):
        placed.append((strip, column))
        column += len(strip[3]) + 1
    stack_p, stack_n = out + "_sample_p", out + "_sample_n"
    placed += [
        (("link", 0, 0, [out], "link"), LINK),
        (("p", 6.0,  0.15, ["vdd", data, stack_p, clock_p, out, clock_p, stack_p, data, "vdd"], "latch"), LINK + 1),
        (("n", 2.0,  0.15, ["vss", data, stack_n, clock_n, out, clock_n, stack_n, data, "vss"], "latch"), LINK + 1),
        (("p", 0.84, 0.15, ["vdd", partner, None, clock_n, out], "latch"), LINK + 11),
        (("n", 0.42, 0.15, ["vss", partner, None, clock_p, out], "latch"), LINK + 12),
    ]
    return placed


LINK = 25
HALF = LINK + 17
WIDTH_COLUMNS = 2 * HALF + 13


def mirror(column, length=1):
    return WIDTH_COLUMNS - column - length


def latch_row(left, right, data_left, data_right, clock_n, clock_p, own_low, kick_left, kick_right,
              line):
    # The start-up NOR and the kick pair sit in the centre, below the NOR
    # stacks. The kick pair is one device on either output, so the pair
    # sees equal drains whichever of them is the real kick.
    placed = half(left, right, data_left, clock_n, clock_p, line)
    for (row, w, l, sequence, kind), column in half(right, left, data_right, clock_n, clock_p, line):
        placed.append(((row, w, l, sequence[::-1], kind), mirror(column, len(sequence))))
    placed += [
        (("p", 0.42, 0.5,  ["vdd", left, None, right, own_low, left, None, right, "vdd"], "latch"), HALF + 2),
        (("n", 1.5,  0.15, [left, kick_left, "vss", left, own_low], "latch"), HALF + 1),
        (("n", 1.5,  0.15, [own_low, right, "vss", kick_right, right], "latch"), HALF + 7),
    ]
    return placed


def inverter(gate, out, w_p, w_n):
    fingers = max(1, round(w_p / 3.36))
    strips = []
    for row, w, supply in (("p", w_p, "vdd"), ("n", w_n, "vss")):
        sequence = [supply]
        for finger in range(fingers):
            sequence += [gate, out if finger % 2 == 0 else supply]
        strips.append((row, round(w / fingers, 4), 0.15, sequence, "driver"))
    return strips


def drivers(gate, out, fixed_gate):
    placed, column = [], 0
    pairs = [(gate + str(bit), out + str(bit), 0.84 * 2**bit, 0.42 * 2**bit) for bit in range(5)]
    pairs.append((fixed_gate, out + "_fixed", 0.84, 0.42))
    for pair in pairs:
        strips = inverter(*pair)
        for strip in strips:
            placed.append((strip, column))
        column += len(strips[0][3]) + 1
    return placed, column - 1


# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# Each row holds one latch with its start-up devices and loads, the left
# half mirrored into the right, and the trim code drivers of its loads at the
# left end. Channel lines are listed bottom to top, and nets on one line share
# it without overlap. The load lines run between the clock lines and the
# outputs and screen them, so both outputs of a pair see ck and ckb alike.
# The outputs of a pair lie on either side of the sample line, each with the
# fixed load line beyond it, so the two are mirror images about that line.
# The output that carries the kick (ib, qb) takes the upper side in both
# rows, because its kick gate strap runs longer than the dummy's and that
# balances the longer P straps of the output below.
I_ROW = {
    "strips": latch_row("i", "ib", "q", "qb", "ck", "ckb", "i_both_low", "vss", "q_both_low", "load_i"),
    "drivers": drivers("skew", "load_i", "vss"),
    "lines": [
        ["vss"],
        ["ck", "skew0"],
        ["q", "qb", "q_both_low", "skew1"],
        ["ckb", "skew2"],
        ["i_both_low", "i_sample_n", "ib_sample_n", "skew3"],
        ["load_i0"], ["load_i1"], ["load_i2"], ["load_i3"], ["load_i4"],
        ["load_i_fixed"],
        ["i"],
        ["i_sample_p", "ib_sample_p", "skew4"],
        ["ib"],
        ["load_i_fixed"],
    ],
}
Q_ROW = {
    "strips": latch_row("qb", "q", "i", "ib", "ckb", "ck", "q_both_low", "i_both_low", "vss", "load_q"),
    "drivers": drivers("load_i", "load_q", "vdd"),
    "lines": [
        ["vdd", "vss"],
        ["ckb", "load_i0"],
        ["i", "ib", "i_both_low", "load_i1"],
        ["ck", "load_i2"],
        ["q_both_low", "qb_sample_n", "q_sample_n", "load_i3"],
        ["load_q0"], ["load_q1"], ["load_q2"], ["load_q3"], ["load_q4"],
        ["load_q_fixed"],
        ["q"],
        ["qb_sample_p", "q_sample_p", "load_i4"],
        ["qb"],
        ["load_q_fixed"],
    ],
}
ROWS = [I_ROW, Q_ROW]

# Nets that must carry the same metal in each row
MATCHED = [["ck", "ckb"], ["i_both_low", "q_both_low"]]

# Vertical met3 links between the rows, as (net, latch column). Outputs and
# clocks are pinned where they land in the upper row. The clock pair crosses
# side by side in the centre, because a clock link beside one output link
# couples to that output alone.
CROSSINGS = [
    ("i", LINK), ("q", LINK + 10), ("ck", HALF + 4), ("i_both_low", HALF + 2),
    ("ib", mirror(LINK)), ("qb", mirror(LINK + 10)), ("ckb", mirror(HALF + 4)), ("q_both_low", HALF + 10),
]
PINNED = ["i", "ib", "q", "qb", "ck", "ckb"]
LEFT_PINS = ["skew0", "skew1", "skew2", "skew3", "skew4"]

# The two links of a pair span the same lines. The shorter one runs on past
# its landing, so both carry equal metal and cross the same tracks.
PAIRS = [("i", "ib"), ("q", "qb")]

# A net on two lines is tied in the free column beside each fixed load
TIES = [LINK - 4, mirror(LINK - 4)]

# ----------------------------------------------------------------------------
# Vertical plan of one row
# ----------------------------------------------------------------------------
TRACK_PITCH = 0.42
RAIL = 0.48
LINES = len(I_ROW["lines"])
N_TOP = 3.00
CHANNEL = N_TOP + 0.90                   # 0.17 above the N gate pads
P_BOTTOM = CHANNEL + TRACK_PITCH * (LINES - 1) + 0.50   # no via on the top line lies under a P gate
P_TOP = P_BOTTOM + 6.00
BAR = P_TOP + 0.40
TAP_P = P_TOP + 1.20                     # keeps the varactor bar off the vdd rail
ROW_TOP = TAP_P + RAIL
ROW_PITCH = ROW_TOP + 0.60


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = UNIT
        self.top = self.layout.create_cell("quad_divider")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pads = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(x, y)))

    def via(self, x, y, net):
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.pads.setdefault((round(y, 3), net), []).append((x - 0.16, x + 0.16))

    def via2(self, x, y, net):
        self.square("via2", x, y, 0.20)
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.square("met3", x, y, CROSSING)
        self.pads.setdefault((round(y, 3), net), []).append((x - 0.185, x + 0.185))

    def bridge_pads(self):
        # Close the notch between neighbouring pads of one net on one line
        for (y, net), extents in self.pads.items():
            extents.sort()
            for (_, right), (left, _) in zip(extents, extents[1:]):
                if 0 < left - right < 0.30:
                    self.box("met2", right - 0.01, y - 0.13, left + 0.01, y + 0.13)


def contact_rows(bottom, top):
    count = max(1, int((top - bottom - 0.12 + 0.17) / 0.34 + 1e-6))
    first = (bottom + top) / 2 - (count - 1) * 0.17
    return [first + 0.34 * k for k in range(count)]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Straps are (x, net, start); each runs in met1 from start to its line.
def draw_strip(drawing, base, x0, strip, straps, bars):
    row, w, l, sequence, kind = strip
    if kind == "link":
        straps.append((x0, sequence[0], base + BAR))
        bars.setdefault(sequence[0], []).append(x0)
        return
    if row == "p" and kind == "load":
        bottom, top, outward = base + P_TOP - w, base + P_TOP, 1
    elif row == "p":
        bottom, top, outward = base + P_BOTTOM, base + P_BOTTOM + w, 1
    else:
        bottom, top, outward = base + N_TOP - w, base + N_TOP, -1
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
                near, far = (bottom - 0.05, base + ROW_TOP) if row == "p" else (top + 0.05, base)
                drawing.box("met1", x - LINE / 2, near, x + LINE / 2, far)
                continue
            drawing.box("met1", x - LINE / 2, bottom - 0.05, x + LINE / 2, top + 0.05)
            straps.append((x, net, inner - outward * 0.05))
        else:
            if kind == "load":
                pad = base + BAR
                bars.setdefault(net, []).append(x)
            else:
                pad = inner - outward * 0.40
            half_pad = max(l, 0.27) / 2
            drawing.box("poly", x - l / 2, bottom - 0.13, x + l / 2, top + 0.13)
            drawing.box("poly", x - half_pad, pad - 0.165, x + half_pad, pad + 0.165)
            drawing.box("poly", x - l / 2, (bottom + top) / 2, x + l / 2, pad)
            drawing.square("licon", x, pad, 0.17)
            drawing.square("mcon", x, pad, 0.17)
            drawing.box("li1", x - 0.085, pad - 0.20, x + 0.085, pad + 0.20)
            drawing.box("met1", x - LINE / 2, pad - 0.20, x + LINE / 2, pad + 0.20)
            if kind != "load":
                straps.append((x, net, pad + outward * 0.20))


def track_y(base, line):
    return base + CHANNEL + TRACK_PITCH * line


def build():
    drawing = Drawing()
    driver_columns = max(row["drivers"][1] for row in ROWS) + 3
    latch_x = 1.5 + PITCH * driver_columns

    def latch_column(column):
        return latch_x + PITCH * column

    width = latch_column(WIDTH_COLUMNS - 1) + 1.6
    tie = width - 0.9
    height = ROW_PITCH * (len(ROWS) - 1) + ROW_TOP
    crossings = {net: latch_column(column) for net, column in CROSSINGS}
    for (row, w, l, sequence, kind), column in Q_ROW["drivers"][0]:
        if row == "p" and sequence[1].startswith("load_i"):
            crossings[sequence[1]] = 1.5 + PITCH * (column + 1)
    lands = {}

    for number, row in enumerate(ROWS):
        base = ROW_PITCH * number
        straps, bars = [], {}

        # Devices
        for strip, column in row["drivers"][0]:
            draw_strip(drawing, base, 1.5 + PITCH * column, strip, straps, bars)
        for strip, column in row["strips"]:
            draw_strip(drawing, base, latch_column(column), strip, straps, bars)

        # Varactor gate bars
        for net, xs in bars.items():
            drawing.box("met1", min(xs) - LINE / 2, base + BAR - 0.07, max(xs) + LINE / 2, base + BAR + 0.07)

        # Wells, implants and gate contact openings
        drawing.box("nwell", -0.4, base + P_BOTTOM - 0.80, width + 0.4, base + ROW_TOP + 0.18)
        drawing.box("psdm", 0.0, base + P_BOTTOM - 0.80, width, base + P_TOP + 0.30)
        drawing.box("nsdm", 0.0, base + TAP_P - 0.25, width, base + ROW_TOP + 0.125)
        drawing.box("nsdm", 0.0, base + 0.74, width, base + N_TOP + 0.125)
        drawing.box("psdm", 0.0, base - 0.125, width, base + 0.74)
        drawing.box("npc", 0.0, base + N_TOP + 0.215, width, base + N_TOP + 0.585)
        drawing.box("npc", 0.0, base + P_BOTTOM - 0.585, width, base + P_BOTTOM - 0.215)
        drawing.box("npc", 0.0, base + BAR - 0.185, width, base + BAR + 0.185)

        # Taps and rails
        for tap_bottom, rail_net in ((base, "vss"), (base + TAP_P, "vdd")):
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

        # Supply nets in the channel
        place = {}
        for line, nets in enumerate(row["lines"]):
            for net in nets:
                place.setdefault(net, []).append(track_y(base, line))
        spans = {}
        for x, net, start in straps:
            spans.setdefault(net, []).append(x)
        if "vdd" in spans:
            straps.append((0.9, "vdd", base + ROW_TOP))
            spans["vdd"].append(0.9)
        drawing.box("met1", tie - LINE / 2, base, tie + LINE / 2, place["vss"][0] + 0.13)
        spans["vss"] += [latch_column(0), tie]
        for net, x in crossings.items():
            if net in place:
                spans.setdefault(net, []).append(x)
                lands.setdefault(net, []).append(place[net][0])
                drawing.via2(x, place[net][0], net)

        # Straps and vias, each strap to the nearest line of its net
        for x, net, start in straps:
            y = min(place[net], key=lambda line_y: abs(line_y - start))
            end = y - 0.13 if start > y else y + 0.13
            drawing.box("met1", x - NARROW / 2, start, x + NARROW / 2, end)
            drawing.via(x, y, net)
        drawing.via(tie, place["vss"][0], "vss")

        # Ties between the lines of one net
        for net, ys in place.items():
            if len(ys) > 1:
                for x in map(latch_column, TIES):
                    drawing.box("met1", x - NARROW / 2, min(ys), x + NARROW / 2, max(ys))
                    for y in ys:
                        drawing.via(x, y, net)
                    spans[net].append(x)

        # Tracks
        common = {}
        for group in MATCHED:
            xs = [x for net in group for x in spans.get(net, [])]
            for net in group:
                common[net] = (min(xs) - 0.2, max(xs) + 0.2)
        for line, nets in enumerate(row["lines"]):
            y = track_y(base, line)
            taken = []
            for net in nets:
                left, right = common.get(net, (min(spans[net]) - 0.2, max(spans[net]) + 0.2))
                for other in taken:
                    assert right + 0.14 < other[0] or left - 0.14 > other[1], net
                taken.append((left, right))
                drawing.box("met2", left, y - NARROW / 2, right, y + NARROW / 2)
                if net in LEFT_PINS:
                    drawing.box("m2pin", left, y - NARROW / 2, left + 0.2, y + NARROW / 2)
                    drawing.text("m2text", net, left + 0.1, y)

    # Links between the rows, pinned where they land in the upper row
    reach = dict(lands)
    for pair in PAIRS:
        for net in pair:
            reach[net] = [y for other in pair for y in lands[other]]
    for net, x in crossings.items():
        low, high, pin = min(reach[net]), max(reach[net]), max(lands[net])
        drawing.box("met3", x - CROSSING / 2, low - CROSSING / 2, x + CROSSING / 2, high + CROSSING / 2)
        if net in PINNED:
            drawing.box("m3pin", x - CROSSING / 2, pin - CROSSING / 2, x + CROSSING / 2, pin + CROSSING / 2)
            drawing.text("m3text", net, x, pin)

    # Rails of the two rows tied at the edges
    for x, rail in ((0.25, 0.0), (width - 0.3, TAP_P)):
        ys = [ROW_PITCH * number + rail + RAIL / 2 for number in range(len(ROWS))]
        for y in ys:
            drawing.via(x, y, "rail")
        drawing.box("met2", x - 0.16, min(ys) - 0.13, x + 0.16, max(ys) + 0.13)

    drawing.bridge_pads()
    drawing.box("prbnd", -0.4, -0.125, width + 0.4, height + 0.18)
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
    view.save_image(png, 1600, 1000)


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/quad_divider.gds"
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    drawing = build()
    drawing.layout.write(gds)
    if len(sys.argv) > 2:
        picture(gds, sys.argv[2])


if __name__ == "__main__":
    main()

import itertools

import pya

# device sizes of the schematic
PAIR_W = 70.4
PAIR_NG = 16
PAIR_L = 0.25
TAIL_W = 300.0
TAIL_NG = 60
TAIL_L = 1.0
TAIL_ROWS = 3
LOAD_W = 2.0
LOAD_L = 8.1

# kit rules used below
CONT = 0.16
CONT_TO_GATE = 0.11
VIA = 0.19
VIA_SPACE = 0.22
GRID = 0.005

# floorplan
RAIL_MARGIN = 0.25
GATE_CONT = 0.30
NEAR_RAIL = 0.85
FAR_RAIL = 1.55
GATE_RAIL_W = 0.40
PAIR_RAIL_W = 0.50
RISER_W = 0.50
LOAD_GAP = 1.0
RING_W = 1.0
RING_MARGIN = 1.5

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("preamp")

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
}
index = {name: layout.layer(*pair) for name, pair in layers.items()}
text_index = {name: layout.layer(layers[name][0], 25) for name in ("metal1", "metal2", "metal3")}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(text_index[layer]).insert(pya.DText(text, snap(x), snap(y)))


def cuts(layer, x1, y1, x2, y2, size=VIA, space=VIA_SPACE, margin=0.06):
    """An array of cuts centred in a box, at least one."""
    def positions(low, high):
        count = max(1, int((high - low - 2 * margin + space) / (size + space) + 1e-9))
        start = (low + high) / 2 - (count * size + (count - 1) * space) / 2
        return [start + n * (size + space) for n in range(count)]
    for x in positions(x1, x2):
        for y in positions(y1, y2):
            rect(layer, x, y, x + size, y + size)


def via1(x1, y1, x2, y2):
    cuts("via1", x1, y1, x2, y2)


def via2(x1, y1, x2, y2):
    cuts("via2", x1, y1, x2, y2)
    rect("metal2", x1, y1, x2, y2)
    rect("metal3", x1, y1, x2, y2)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    return cell


def um(value):
    return f"{value:.4g}u"


class Row:
    """One PCell finger row with a dummy finger at each end, centred on x = 0."""

    def __init__(self, finger_w, length, fingers, bottom):
        self.finger_w, self.length, self.fingers = finger_w, length, fingers
        self.pitch = CONT + 2 * CONT_TO_GATE + length
        total = fingers + 2
        self.width = total * self.pitch + CONT + 2 * 0.07
        self.x0 = snap(-self.width / 2)
        self.bottom, self.top = bottom, bottom + finger_w
        place("nmos", {"w": um(finger_w * total), "l": um(length), "ng": total}, self.x0, bottom)

    def column_x(self, column):
        return self.x0 + 0.07 + CONT / 2 + column * self.pitch

    def finger_x(self, finger):
        return self.x0 + 0.07 + CONT + CONT_TO_GATE + finger * self.pitch + self.length / 2

    def gate_contact(self, finger, upward):
        """Poly head, contact and a Metal1 pad on one finger; returns the pad's inner and outer y."""
        x = self.finger_x(finger)
        head = max(self.length, CONT + 2 * 0.07) / 2
        if upward:
            edge = self.top
            rect("poly", x - self.length / 2, edge, x + self.length / 2, edge + GATE_CONT + CONT + 0.07)
            rect("poly", x - head, edge + GATE_CONT - 0.07, x + head, edge + GATE_CONT + CONT + 0.07)
            rect("cont", x - CONT / 2, edge + GATE_CONT, x + CONT / 2, edge + GATE_CONT + CONT)
            return edge + GATE_CONT - 0.05, edge + GATE_CONT + CONT + 0.05
        edge = self.bottom
        rect("poly", x - self.length / 2, edge, x + self.length / 2, edge - GATE_CONT - CONT - 0.07)
        rect("poly", x - head, edge - GATE_CONT + 0.07, x + head, edge - GATE_CONT - CONT - 0.07)
        rect("cont", x - CONT / 2, edge - GATE_CONT, x + CONT / 2, edge - GATE_CONT - CONT)
        return edge - GATE_CONT + 0.05, edge - GATE_CONT - CONT - 0.05

    def tie_dummies(self, upward):
        """Each dummy's gate goes to its outer column, so the dummy is one net and off."""
        for finger, column in ((0, 0), (self.fingers + 1, self.fingers + 2)):
            inner, outer = self.gate_contact(finger, upward)
            x, xc = self.finger_x(finger), self.column_x(column)
            edge = self.top if upward else self.bottom
            rect("metal1", xc - 0.13, edge, xc + 0.13, outer)
            rect("metal1", min(x, xc) - 0.13, inner, max(x, xc) + 0.13, outer)

    def strap(self, column, y1, y2):
        x = self.column_x(column)
        rect("metal1", x - 0.13, y1 - 0.05, x + 0.13, y2 + 0.05)
        via1(x - 0.13, y1, x + 0.13, y2)


def rails(row, count, width=None):
    """Evenly spaced Metal2 rails over a row's diffusion, top to bottom."""
    gap = 0.6
    if width:
        gap = (row.finger_w - 2 * RAIL_MARGIN - count * width) / (count - 1)
    else:
        width = (row.finger_w - 2 * RAIL_MARGIN - (count - 1) * gap) / count
    return [(row.top - RAIL_MARGIN - n * (width + gap) - width, row.top - RAIL_MARGIN - n * (width + gap)) for n in range(count)]


def pair_order(fingers):
    """Column nets and finger devices of the pair's row: exactly common-centroid where it can be,
    then with equal drain columns on both outputs, mirror-symmetric, and in short runs."""
    best = None
    for start, center in itertools.product(("drain", "tail"), (False, True)):
        kinds = ["drain" if (n % 2 == 0) == (start == "drain") else "tail" for n in range(2 * fingers + 1)]
        if center:
            if kinds[fingers] != "tail":
                continue
            kinds.insert(fingers, "tail")
        drains = [n for n, kind in enumerate(kinds) if kind == "drain"]
        for choice in itertools.product(("outn", "outp"), repeat=len(drains)):
            columns = list(kinds)
            for n, net in zip(drains, choice):
                columns[n] = net
            devices = []
            for left, right in zip(columns, columns[1:]):
                ends = {left, right}
                devices.append("dummy" if ends == {"tail"} else "xm1" if ends == {"outn", "tail"}
                               else "xm2" if ends == {"outp", "tail"} else None)
            places = {name: [n for n, one in enumerate(devices) if one == name] for name in ("xm1", "xm2")}
            if None in devices or len(places["xm1"]) != fingers or len(places["xm2"]) != fingers:
                continue
            outer = [columns[0], columns[-1]]
            balance = abs((columns + outer).count("outn") - (columns + outer).count("outp"))
            swapped = [{"xm1": "xm2", "xm2": "xm1"}.get(one, one) for one in reversed(devices)]
            run = max(len(list(group)) for _, group in itertools.groupby(devices))
            score = (abs(sum(places["xm1"]) - sum(places["xm2"])), balance,
                     swapped != devices and devices[::-1] != devices, run, center)
            if best is None or score < best[0]:
                best = (score, columns, devices)
    return best[1], best[2]


# input pair, one row in common-centroid order, gates contacted above and below
columns, devices = pair_order(PAIR_NG)
pair = Row(PAIR_W / PAIR_NG, PAIR_L, len(devices), -PAIR_W / PAIR_NG / 2)
pair_half = pair.width / 2
outn_x, inp_x = -pair_half - 1.0, -pair_half - 2.2
outp_x, inn_x = -outn_x, -inp_x
left, right = pair.x0, pair.x0 + pair.width


def rail(edge, sign, distance):
    return sorted((edge + sign * (distance - GATE_RAIL_W / 2), edge + sign * (distance + GATE_RAIL_W / 2)))


# xm1 takes the near rail above and the far rail below, xm2 the other two
upper_near, upper_far = rail(pair.top, 1, NEAR_RAIL), rail(pair.top, 1, FAR_RAIL)
lower_near, lower_far = rail(pair.bottom, -1, NEAR_RAIL), rail(pair.bottom, -1, FAR_RAIL)
gate_rails = {"xm1": (upper_near, lower_far), "xm2": (upper_far, lower_near)}
for finger, name in enumerate(devices):
    x = pair.finger_x(finger + 1)
    above, below = gate_rails.get(name, (None, None))
    for upward, chosen in ((True, above), (False, below)):
        inner, outer = pair.gate_contact(finger + 1, upward)
        if name == "dummy":
            # the centre dummy's gate goes up to the tail riser, which runs on the axis
            if upward:
                tip = upper_far[1] + 0.6
                rect("metal1", x - 0.13, inner, x + 0.13, tip)
                via1(x - 0.13, tip - 0.3, x + 0.13, tip)
                via2(x - RISER_W / 2, tip - 0.3, x + RISER_W / 2, tip)
            else:
                rect("metal1", x - 0.13, inner, x + 0.13, outer - 0.15)
            continue
        tip = chosen[1] + 0.05 if upward else chosen[0] - 0.05
        rect("metal1", x - 0.13, inner, x + 0.13, tip)
        via1(x - 0.13, chosen[0], x + 0.13, chosen[1])
pair.tie_dummies(True)
pair.tie_dummies(False)
for name, riser_x in (("xm1", inp_x), ("xm2", inn_x)):
    for chosen in gate_rails[name]:
        rect("metal2", min(riser_x - RISER_W / 2, left), chosen[0], max(riser_x + RISER_W / 2, right), chosen[1])
        via2(riser_x - RISER_W / 2, chosen[0], riser_x + RISER_W / 2, chosen[1])
inp_top, inp_bottom = upper_near[1], lower_far[0]
inn_top, inn_bottom = upper_far[1], lower_near[0]
rect("metal3", inp_x - RISER_W / 2, inp_bottom, inp_x + RISER_W / 2, inp_top)
rect("metal3", inn_x - RISER_W / 2, inn_bottom, inn_x + RISER_W / 2, inn_top)
label("metal3", "inp", inp_x, (inp_top + inp_bottom) / 2)
label("metal3", "inn", inn_x, (inn_top + inn_bottom) / 2)

# drains and sources on outn, tail and outp rails, top to bottom
outn_rail, pair_tail, outp_rail = rails(pair, 3, PAIR_RAIL_W)
on_rail = {"outn": outn_rail, "tail": pair_tail, "outp": outp_rail}
for column in range(len(columns) + 2):
    pair.strap(column, *on_rail[columns[min(max(column - 1, 0), len(columns) - 1)]])
rect("metal2", outn_x - RISER_W / 2, outn_rail[0], right, outn_rail[1])
rect("metal2", left, outp_rail[0], outp_x + RISER_W / 2, outp_rail[1])
rect("metal2", left, pair_tail[0], right, pair_tail[1])
via2(outn_x - RISER_W / 2, outn_rail[0], outn_x + RISER_W / 2, outn_rail[1])
via2(outp_x - RISER_W / 2, outp_rail[0], outp_x + RISER_W / 2, outp_rail[1])
via2(-RISER_W / 2, pair_tail[0], RISER_W / 2, pair_tail[1])

# tail, rows of fingers below the pair on its axis
tail_finger = TAIL_W / TAIL_NG
tail_per_row = TAIL_NG // TAIL_ROWS
tail_pitch = tail_finger + GATE_CONT + CONT + 0.07 + 1.2
tail_top = lower_far[0] - 1.5
tail_rows = []
for n in range(TAIL_ROWS):
    bottom = tail_top - (GATE_CONT + CONT + 0.07) - tail_finger - n * tail_pitch
    tail_rows.append(Row(tail_finger, TAIL_L, tail_per_row, bottom))
tail_half = tail_rows[0].width / 2
nbias_x = -tail_half - 1.0

# ring, around everything
ring_left = min(-tail_half, inp_x - RISER_W / 2, nbias_x - RISER_W / 2) - RING_MARGIN - RING_W
ring_right = -ring_left

for row in tail_rows:
    tail_rail, vss_rail = rails(row, 2)
    for column in range(tail_per_row + 3):
        j = min(max(column - 1, 0), tail_per_row)
        row.strap(column, *(tail_rail if j % 2 else vss_rail))
    rect("metal2", row.x0, tail_rail[0], row.x0 + row.width, tail_rail[1])
    via2(-RISER_W / 2, tail_rail[0], RISER_W / 2, tail_rail[1])
    rect("metal2", ring_left, vss_rail[0], ring_right, vss_rail[1])
    via1(ring_left + 0.08, vss_rail[0], ring_left + RING_W - 0.08, vss_rail[1])
    via1(ring_right - RING_W + 0.08, vss_rail[0], ring_right - 0.08, vss_rail[1])

    # gate contacts on every finger, joined by one Metal1 bar
    for finger in range(1, tail_per_row + 1):
        inner, outer = row.gate_contact(finger, True)
    row.tie_dummies(True)
    x_first, x_last = row.finger_x(1), row.finger_x(tail_per_row)
    rect("metal1", x_first - 0.13, inner, x_last + 0.13, outer)
    rect("metal2", nbias_x - RISER_W / 2, inner, x_first + 0.5, outer)
    via1(x_first - 0.13, inner, x_first + 0.5, outer)
    via2(nbias_x - RISER_W / 2, inner - 0.12, nbias_x + RISER_W / 2, outer)
    row.gate_bar = (inner, outer)

# tail riser on the axis, from the pair's rails to the tail rows
tail_riser_top = upper_far[1] + 0.6 if "dummy" in devices else pair_tail[1]
tail_riser_bottom = tail_rows[-1].top - RAIL_MARGIN - 1.0
rect("metal3", -RISER_W / 2, tail_riser_bottom, RISER_W / 2, tail_riser_top)

nbias_top = tail_rows[0].gate_bar[1]
nbias_bottom = tail_rows[-1].gate_bar[0] - 0.12
rect("metal3", nbias_x - RISER_W / 2, nbias_bottom, nbias_x + RISER_W / 2, nbias_top)
label("metal3", "nbias", nbias_x, (nbias_top + nbias_bottom) / 2)

# loads, with a dummy strip on each side
pair_roof = max(upper_far[1], tail_riser_top)
load_bottom = pair_roof + 2.0
load_pitch = LOAD_W + LOAD_GAP
strips = {}
for n, name in enumerate(("dummy_left", "xr1", "xr2", "dummy_right")):
    x = (n - 1.5) * load_pitch
    place("rppd", {"w": um(LOAD_W), "l": um(LOAD_L)}, x - LOAD_W / 2, load_bottom)
    strips[name] = x
head_low = (load_bottom - 0.43, load_bottom - 0.13)
head_high = (load_bottom + LOAD_L + 0.13, load_bottom + LOAD_L + 0.43)

# outputs, up the risers to the lower heads of the loads
for riser_x, name, net in ((outn_x, "xr1", "outn"), (outp_x, "xr2", "outp")):
    low = outp_rail[0]
    rect("metal3", riser_x - RISER_W / 2, low, riser_x + RISER_W / 2, head_low[1])
    x = strips[name]
    rect("metal2", riser_x, head_low[0], x + (LOAD_W / 2 - 0.02) * (1 if riser_x < 0 else -1), head_low[1])
    via2(riser_x - RISER_W / 2, head_low[0], riser_x + RISER_W / 2, head_low[1])
    via1(x - LOAD_W / 2 + 0.02, head_low[0], x + LOAD_W / 2 - 0.02, head_low[1])
    label("metal3", net, riser_x, (low + head_low[1]) / 2)

# supply, across the upper heads of the loads
rect("metal1", strips["xr1"] - LOAD_W / 2 + 0.02, head_high[0], strips["xr2"] + LOAD_W / 2 - 0.02, head_high[1])
label("metal1", "vdda", 0.0, sum(head_high) / 2)

# dummy strips, both ends to the ring
for name in ("dummy_left", "dummy_right"):
    x = strips[name]
    edge = ring_left + 0.08 if x < 0 else ring_right - 0.08
    for head in (head_low, head_high):
        rect("metal1", edge, head[0], x + (LOAD_W / 2 - 0.02) * (1 if x < 0 else -1), head[1])

# substrate ring of ptap1 bars, closed at the corners by hand
ring_bottom = tail_rows[-1].bottom - 0.3 - RING_MARGIN - RING_W
ring_top = load_bottom + LOAD_L + 0.61 + RING_MARGIN + RING_W
# the bars stay apart so that no two of their contacts come closer than the kit allows
corner_gap = 0.3
ring_width = ring_right - ring_left
place("ptap1", {"w": um(ring_width), "l": um(RING_W)}, ring_left, ring_bottom)
place("ptap1", {"w": um(ring_width), "l": um(RING_W)}, ring_left, ring_top - RING_W)
side = ring_top - ring_bottom - 2 * (RING_W + corner_gap)
place("ptap1", {"w": um(RING_W), "l": um(side)}, ring_left, ring_bottom + RING_W + corner_gap)
place("ptap1", {"w": um(RING_W), "l": um(side)}, ring_right - RING_W, ring_bottom + RING_W + corner_gap)
for x in (ring_left, ring_right - RING_W):
    for y in (ring_bottom + RING_W - 0.1, ring_top - RING_W - corner_gap - 0.1):
        rect("activ", x, y, x + RING_W, y + corner_gap + 0.2)
        rect("psd", x - 0.03, y, x + RING_W + 0.03, y + corner_gap + 0.2)
for x1, y1, x2, y2 in ((ring_left, ring_bottom, ring_right, ring_bottom + RING_W),
                       (ring_left, ring_top - RING_W, ring_right, ring_top),
                       (ring_left, ring_bottom, ring_left + RING_W, ring_top),
                       (ring_right - RING_W, ring_bottom, ring_right, ring_top)):
    rect("metal1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
label("metal1", "vss", 0.0, ring_bottom + RING_W / 2)

layout.write(output)

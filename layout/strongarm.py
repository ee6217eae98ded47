import pya

# device sizes, as in the schematic
PAIR_W = 8.0          # xm1, xm2, each drawn as two halves of a cross-quad
PAIR_FINGERS = 4
PAIR_L = 0.13
TAIL_W = 12.0         # xm0
TAIL_FINGERS = 6
TAIL_L = 0.13
CROSS_N_W = 4.0       # xm3, xm4
CROSS_N_FINGERS = 2
CROSS_N_L = 0.2
CROSS_P_W = 1.5       # xm5, xm6
CROSS_P_L = 0.13
RESET_W = 2.0         # xm7, xm8
RESET_L = 0.13
INNER_RESET_W = 1.5   # xm9, xm10
DUMMY_W = PAIR_W / PAIR_FINGERS

# routing grid
TRACK = 0.5           # pitch of parallel Metal2 tracks
GAP = 0.4             # space between active islands in a row
BUS = 0.29            # Metal2 bus width, equal to the pad to leave no steps
PAD = 0.29            # via pad
RING = 0.78           # substrate-tie ring width

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("strongarm")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
}
METAL_NUMBER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50}


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y, size=0.2):
    number = METAL_NUMBER[metal]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


# vias with their pads
def via1(x, y):
    square("via1", x, y, 0.19)
    box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square("m2", x, y, PAD)


def via1_across(x, y):
    # on a horizontal Metal1 gate line; the pad is long enough for the minimum area
    square("via1", x, y, 0.19)
    box("m1", x - 0.24, y - 0.105, x + 0.24, y + 0.105)
    square("m2", x, y, PAD)


def long_pad(metal, x, y):
    # a pad of a via stack alone needs more than a square for the minimum area
    box(metal, x - 0.25, y - PAD / 2, x + 0.25, y + PAD / 2)


def via2(x, y):
    square("via2", x, y, 0.19)
    square("m2", x, y, PAD)
    square("m3", x, y, PAD)


def via3(x, y):
    square("via3", x, y, 0.19)
    square("m3", x, y, PAD)
    square("m4", x, y, PAD)


def hline(metal, x1, x2, y, width=BUS):
    box(metal, min(x1, x2) - PAD / 2, y - width / 2, max(x1, x2) + PAD / 2, y + width / 2)


def vline(metal, x, y1, y2, width=PAD):
    box(metal, x - width / 2, min(y1, y2) - PAD / 2, x + width / 2, max(y1, y2) + PAD / 2)


# devices
class Device:
    """A MOS PCell whose active area spans x0..x0+width and y0..y0+height."""

    def __init__(self, kind, w, l, fingers, x0, y0, mirrored=False):
        self.l, self.fingers = l, fingers
        self.height = w / fingers
        self.pitch = l + 0.38
        self.width = 0.30 + fingers * self.pitch
        self.x0, self.y0 = x0, y0
        self.top = y0 + self.height
        cell = layout.create_cell(kind, "SG13_dev", {
            "w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(fingers)})
        active = cell.dbbox_per_layer(layer("activ"))
        assert abs(active.width() - self.width) < 1e-3, (kind, active.width(), self.width)
        if mirrored:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x0 + self.width, y0))
        else:
            trans = pya.DTrans(pya.DVector(x0, y0))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def strip(self, index):
        return self.x0 + 0.15 + index * self.pitch

    def gate(self, index):
        return self.x0 + 0.34 + self.l / 2 + index * self.pitch

    def gate_bar(self, side):
        """Joins every finger by a poly bar above (side +1) or below (side -1); returns the Metal1 line's y."""
        first, last = self.gate(0), self.gate(self.fingers - 1)
        edge = self.top if side > 0 else self.y0
        centre = edge + side * 0.29
        box("poly", first - 0.15, edge + side * 0.14, last + 0.15, edge + side * 0.44)
        for index in range(self.fingers):
            square("cont", self.gate(index), centre, 0.16)
        box("m1", first - 0.13, centre - 0.08, last + 0.13, centre + 0.08)
        return centre

    def extend(self, index, y):
        """Carries one source or drain strip in Metal1 beyond the active area to y."""
        x = self.strip(index)
        edge = self.top if y > self.top else self.y0
        box("m1", x - 0.08, edge, x + 0.08, y)


def pair_half(x0, y0, mirrored):
    return Device("nmos", PAIR_W / 2, PAIR_L, PAIR_FINGERS // 2, x0, y0, mirrored)


# rows, bottom to top
tail_y = RING + 0.42
tail_height = TAIL_W / TAIL_FINGERS
p1_track = tail_y + tail_height + 0.29 + 0.145 + 0.21 + BUS / 2 + 0.02
p1_y = p1_track + 0.35
pair_height = PAIR_W / PAIR_FINGERS
track_a = p1_y + pair_height + 0.29 + TRACK
track_b = track_a + TRACK
p2_y = track_b + TRACK + 0.29
dip_track = p2_y + pair_height + 0.3
din_track = dip_track + TRACK
cross_y = din_track + 0.145 + 0.18 + 0.11
cross_height = CROSS_N_W / CROSS_N_FINGERS
cross_gate_y = cross_y + cross_height + 0.29
# the clock track lies midway between the two output straps, so both couple alike
strap_set = cross_gate_y + 0.3
clock_track = strap_set + TRACK
strap_reset = clock_track + TRACK
pmos_y = strap_reset + 0.29
reset_top = pmos_y + max(RESET_W, CROSS_P_W, INNER_RESET_W)
ntap_y = reset_top + 0.63
ntap_height = 0.78

# columns: half of the cell from the axis outwards
ISLAND = 0.30 + 2 * (PAIR_L + 0.38)
pair_inner = GAP / 2
pair_outer = pair_inner + ISLAND
dummy_inner = pair_outer + GAP
dummy_width = 0.30 + (PAIR_L + 0.38)
cross_p_width = 0.30 + (CROSS_P_L + 0.38)
reset_width = 0.30 + (RESET_L + 0.38)
cross_p_outer = pair_inner + cross_p_width
reset_inner = cross_p_outer + 0.5
reset_outer = reset_inner + reset_width
drain_inner = reset_outer + 0.5
drain_outer = drain_inner + reset_width
nwell_edge = drain_outer + 0.31
ring_inner = nwell_edge + 0.45
ring_outer = ring_inner + RING

# tail, on the axis
tail = Device("nmos", TAIL_W, TAIL_L, TAIL_FINGERS, -(0.30 + TAIL_FINGERS * (TAIL_L + 0.38)) / 2, tail_y)
for index in range(0, TAIL_FINGERS + 1, 2):
    tail.extend(index, RING / 2)
tail_bus_y = tail_y + tail_height / 2
for index in range(1, TAIL_FINGERS, 2):
    via1(tail.strip(index), tail_bus_y)
tail_gate = tail.gate_bar(+1)
via1_across(0, tail_gate)
via2(0, tail_gate)
via3(0, tail_gate)
long_pad("m2", 0, tail_gate)
long_pad("m3", 0, tail_gate)

# clock
vline("m4", 0, 0.3, clock_track)
label("m4", "clk", 0, 0.3)


def half(side):
    """Draws one side of the latch; side -1 is the setb side on the left, +1 its mirror."""
    left = side < 0
    output = "setb" if left else "resetb"

    def at(distance):
        return side * distance

    def span(inner_edge, width):
        return at(inner_edge) - (width if left else 0)

    tail_column = at(pair_outer + 0.2)
    inner_column = at(drain_inner + 0.15)
    output_column = at(cross_p_outer + 0.25)

    # pair, a cross-quad with a dummy at each end of both rows
    low = pair_half(span(pair_inner, ISLAND), p1_y, not left)
    high = pair_half(span(pair_inner, ISLAND), p2_y, not left)
    for row_y, gate_side in ((p1_y, +1), (p2_y, -1)):
        dummy = Device("nmos", DUMMY_W, PAIR_L, 1, span(dummy_inner, dummy_width), row_y, not left)
        gate_y = dummy.gate_bar(gate_side)
        x1, x2 = sorted((dummy.strip(0), dummy.strip(1)))
        edge = dummy.top if gate_side > 0 else dummy.y0
        box("m1", x1 - 0.08, edge - gate_side * 0.3, x2 + 0.08, gate_y + gate_side * 0.08)
        box("m1", x1 - 0.08, edge - gate_side * 0.3, at(ring_inner + 0.3), edge - gate_side * 0.05)

    # tail net, the sources of both pair rows
    hline("m2", 0, tail_column, tail_bus_y)
    via2(tail_column, tail_bus_y)
    for device in (low, high):
        bus_y = device.y0 + pair_height / 2
        for index in (0, 2):
            via1(device.strip(index), bus_y)
        hline("m2", device.strip(0), tail_column, bus_y)
        hline("m2", device.strip(2), tail_column, bus_y)
        via2(tail_column, bus_y)
    vline("m3", tail_column, tail_bus_y, p2_y + pair_height / 2)

    # drains of the lower row, straight out to the inner-node column
    low.extend(1, p1_track - 0.145)
    via1(low.strip(1), p1_track)
    hline("m2", low.strip(1), inner_column, p1_track)
    via2(inner_column, p1_track)

    # drains of the upper row cross to the other side
    crossing = din_track if left else dip_track
    far_column = -inner_column
    high.extend(1, crossing + 0.145)
    via1(high.strip(1), crossing)
    hline("m2", high.strip(1), far_column, crossing)
    via2(far_column, crossing)

    # inputs: the lower row's gate and the other side's upper gate share one track
    gate_net = "inp" if left else "inn"
    low_gate = low.gate_bar(+1)
    high_gate = high.gate_bar(-1)
    low_via = side * min(abs(low.gate(0)), abs(low.gate(1)))
    high_via = side * max(abs(high.gate(0)), abs(high.gate(1)))
    low_track = track_a if left else track_b
    high_track = track_b if left else track_a
    via1_across(low_via, low_gate)
    via2(low_via, low_gate)
    long_pad("m2", low_via, low_gate)
    vline("m3", low_via, low_gate, low_track)
    via2(low_via, low_track)
    via1_across(high_via, high_gate)
    via2(high_via, high_gate)
    long_pad("m2", high_via, high_gate)
    vline("m3", high_via, high_track, high_gate)
    via2(high_via, high_track)
    hline("m2", at(ring_outer), -high_via, low_track)
    label("m2", gate_net, at(ring_outer), low_track)

    # cross-coupled nmos: source on the inner node, drain on the output
    cross = Device("nmos", CROSS_N_W, CROSS_N_L, CROSS_N_FINGERS, span(pair_inner, 0.30 + CROSS_N_FINGERS * (CROSS_N_L + 0.38)),
                   cross_y, not left)
    source_y = cross_y + 0.4
    drain_y = source_y + TRACK
    for index in (0, 2):
        via1(cross.strip(index), source_y)
    hline("m2", inner_column, cross.strip(2 if left else 0), source_y)
    via2(inner_column, source_y)
    via1(cross.strip(1), drain_y)
    hline("m2", cross.strip(1), output_column, drain_y)
    via2(output_column, drain_y)
    cross_gate = cross.gate_bar(+1)

    # pmos: cross-coupled next to the axis, then the output and inner-node resets
    cross_p = Device("pmos", CROSS_P_W, CROSS_P_L, 1, span(pair_inner, cross_p_width), pmos_y, left)
    reset_out = Device("pmos", RESET_W, RESET_L, 1, span(reset_inner, reset_width), pmos_y, not left)
    reset_inner_node = Device("pmos", INNER_RESET_W, RESET_L, 1, span(drain_inner, reset_width), pmos_y, not left)
    drain_bus = pmos_y + 0.5
    for device in (cross_p, reset_out, reset_inner_node):
        source = 1 if device is cross_p else 0
        if not left:
            source = 1 - source
        device.extend(source, ntap_y + 0.4)
    cross_p_drain = cross_p.strip(0 if left else 1)
    reset_out_drain = reset_out.strip(1 if left else 0)
    reset_inner_drain = reset_inner_node.strip(1 if left else 0)
    via1(cross_p_drain, drain_bus)
    via1(reset_out_drain, drain_bus)
    hline("m2", cross_p_drain, reset_out_drain, drain_bus)
    via2(output_column, drain_bus)
    via1(reset_inner_drain, drain_bus)
    via2(inner_column, drain_bus)
    hline("m2", reset_inner_drain, inner_column, drain_bus)
    long_pad("m2", inner_column, drain_bus)
    vline("m3", inner_column, p1_track, drain_bus)

    # output column, up to the top edge for the next stage
    vline("m3", output_column, drain_y, ring_top_y + RING / 2)
    label("m3", output, output_column, ring_top_y + RING / 2)

    # gates of the cross-coupled pair, joined in Metal1 between the rows
    cross_p_gate = cross_p.gate_bar(-1)
    gate_x = side * abs(cross_p.gate(0))
    box("m1", gate_x - 0.105, cross_gate, gate_x + 0.105, cross_p_gate)
    other_strap = strap_reset if left else strap_set
    if other_strap == cross_p_gate:
        via1_across(gate_x, other_strap)
    else:
        via1(gate_x, other_strap)
    hline("m2", gate_x, -output_column, other_strap)
    strap = strap_set if left else strap_reset
    via2(output_column, strap)

    # clock on the reset gates
    for device in (reset_out, reset_inner_node):
        gate_y = device.gate_bar(-1)
        via1_across(device.gate(0), gate_y)
        vline("m2", device.gate(0), clock_track, gate_y)
    hline("m2", 0, at(drain_inner + reset_width / 2), clock_track)


ring_top_y = ntap_y + ntap_height + 0.24 + 0.45
for side in (-1, +1):
    half(side)
via2(0, clock_track)
via3(0, clock_track)
long_pad("m3", 0, clock_track)

# n-well and its tie, with one implant over the pmos row
box("psd", -drain_outer - 0.18, pmos_y - 0.3, drain_outer + 0.18, reset_top + 0.3)
nwell_bottom = pmos_y - 0.31
box("nwell", -nwell_edge, nwell_bottom, nwell_edge, ntap_y + ntap_height + 0.24)
ntap_width = 2 * (nwell_edge - 0.24)
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{ntap_width:.3f}u", "l": f"{ntap_height:.3f}u"})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(-ntap_width / 2, ntap_y))))
box("m1", -ntap_width / 2 + 0.08, ntap_y + 0.09, ntap_width / 2 - 0.08, ntap_y + ntap_height - 0.09)
label("m1", "vdda", 0, ntap_y + ntap_height / 2)

# substrate-tie ring
width = 2 * ring_outer
height = ring_top_y + RING
for name, w, l, x, y in (
        ("bottom", width, RING, -ring_outer, 0),
        ("top", width, RING, -ring_outer, ring_top_y),
        ("left", RING, ring_top_y - RING, -ring_outer, RING),
        ("right", RING, ring_top_y - RING, ring_inner, RING)):
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(x, y))))
inset = 0.14
box("m1", -ring_outer + inset, inset, ring_outer - inset, RING - inset)
box("m1", -ring_outer + inset, ring_top_y + inset, ring_outer - inset, height - inset)
box("m1", -ring_outer + inset, inset, -ring_inner - inset, height - inset)
box("m1", ring_inner + inset, inset, ring_outer - inset, height - inset)
label("m1", "vss", -ring_outer + RING / 2, RING / 2)

layout.write(output)

import pya

# device sizes of the schematic
L = "0.13u"
W_NAND_P = 2.0     # xm1, xm5
W_HOLD_P = 0.3     # xm2, xm6
W_STACK_N = 0.6    # xm3, xm4, xm7, xm8
W_PULL_N = 3.0     # xm9, xm10
W_INV_P = 2.5      # xm11, xm13
W_INV_N = 0.5      # xm12, xm14

# gate columns, distance from the axis of symmetry
COLUMN_INVERTER = 0.7
COLUMN_PULL = 1.9
COLUMN_NAND = 3.1
COLUMN_HOLD = 4.3

# offsets inside a single-finger pcell, from the gate centre
CONTACT_OFFSET = 0.255
PAD_OFFSET = 0.15
PAD_HALF_X = 0.13
PAD_HALF_Y = 0.18

TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2
TIE_WIDTH = 0.3
NTAP_WIDTH = 1.0

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sr_latch")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY = layer(5)
CONT = layer(6)
METAL1 = layer(8)
METAL1_TEXT = layer(8, 25)
VIA1 = layer(19)
METAL2 = layer(10)
METAL2_TEXT = layer(10, 25)
NWELL = layer(31)
PSD = layer(14)


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(target, x, y, half_x, half_y):
    box(target, x - half_x, y - half_y, x + half_x, y + half_y)


def label(target, text, x, y):
    top.shapes(target).insert(pya.DText(text, x, y))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"no pcell {name} in SG13_dev")
    return cell


def place(cell, x, y, mirror=False, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def um(value):
    return f"{value}u"


# vertical plan
n_top = 0.8 + max(W_PULL_N, W_STACK_N, W_INV_N)
track_base = n_top + 0.55
track_names = ["dout", "set", "input", "reset", "dout_b"]
track = {name: track_base + TRACK_PITCH * index for index, name in enumerate(track_names)}
p_bottom = track["dout_b"] + 0.45
p_top = p_bottom + max(W_NAND_P, W_HOLD_P, W_INV_P)
ntap_bottom = p_top + 0.55
ntap_top = ntap_bottom + NTAP_WIDTH
nwell_top = ntap_top + 0.24
half_width = COLUMN_HOLD + 0.405 + 0.31
ring_inner = half_width + 0.3
ring_outer = ring_inner + TIE_WIDTH
ring_top = nwell_top + 0.3 + TIE_WIDTH

# devices, created one at a time
nmos_pull = pcell("nmos", w=um(W_PULL_N), l=L, ng=1)
nmos_stack = pcell("nmos", w=um(W_STACK_N), l=L, ng=1)
nmos_inverter = pcell("nmos", w=um(W_INV_N), l=L, ng=1)
pmos_nand = pcell("pmos", w=um(W_NAND_P), l=L, ng=1)
pmos_hold = pcell("pmos", w=um(W_HOLD_P), l=L, ng=1)
pmos_inverter = pcell("pmos", w=um(W_INV_P), l=L, ng=1)


def device(cell, side, column, drain_out, bottom):
    """Place a single-finger device with its drain away from the axis (drain_out) or towards it."""
    gate = side * column
    drain_right = drain_out == (side > 0)
    if drain_right:
        place(cell, gate - 0.405, bottom)
    else:
        # mirror about the gate, so the pcell's source contact becomes the drain
        place(cell, gate + 0.405, bottom, mirror=True, rotation=2)


def contact_x(side, column, outward):
    return side * (column + (CONTACT_OFFSET if outward else -CONTACT_OFFSET))


vias = {name: [] for name in track_names}


def via(net, x):
    vias[net].append(x)
    square(METAL1, x, track[net], PAD_HALF_X, PAD_HALF_Y)
    square(VIA1, x, track[net], 0.095, 0.095)


def gate_pad(net, side, column, outward, gate_low, gate_high):
    gate = side * column
    centre = side * (column + (PAD_OFFSET if outward else -PAD_OFFSET))
    y = track[net]
    box(GATPOLY, gate - 0.065, min(gate_low, y - 0.15), gate + 0.065, max(gate_high, y + 0.15))
    box(GATPOLY, gate, y - 0.15, centre + 0.15 * (1 if centre > gate else -1), y + 0.15)
    square(CONT, centre, y, 0.08, 0.08)
    via(net, centre)


def half(side, nets):
    # nmos row, tops aligned on the channel between the rows
    device(nmos_inverter, side, COLUMN_INVERTER, False, n_top - W_INV_N)
    device(nmos_pull, side, COLUMN_PULL, False, n_top - W_PULL_N)
    device(nmos_stack, side, COLUMN_NAND, False, n_top - W_STACK_N)
    device(nmos_stack, side, COLUMN_HOLD, False, n_top - W_STACK_N)

    # pmos row, bottoms aligned on the channel
    device(pmos_inverter, side, COLUMN_INVERTER, False, p_bottom)
    device(pmos_nand, side, COLUMN_NAND, False, p_bottom)
    device(pmos_hold, side, COLUMN_HOLD, True, p_bottom)

    # sources to the ties
    for column, width in ((COLUMN_INVERTER, W_INV_N), (COLUMN_PULL, W_PULL_N)):
        x = contact_x(side, column, True)
        box(METAL1, x - 0.08, 0.07, x + 0.08, n_top - width + 0.1)
    x = contact_x(side, COLUMN_HOLD, True)
    box(METAL1, x - 0.08, 0.07, x + 0.08, n_top - W_STACK_N + 0.1)
    for column, outward, width in ((COLUMN_INVERTER, True, W_INV_P), (COLUMN_NAND, True, W_NAND_P), (COLUMN_HOLD, False, W_HOLD_P)):
        x = contact_x(side, column, outward)
        box(METAL1, x - 0.08, p_bottom + width - 0.1, x + 0.08, ntap_bottom + 0.1)

    # series node of the nand stack
    box(METAL1, contact_x(side, COLUMN_NAND, True), n_top - W_STACK_N, contact_x(side, COLUMN_HOLD, False), n_top)

    # drains across the channel
    x = contact_x(side, COLUMN_INVERTER, False)
    box(METAL1, x - 0.08, n_top - 0.1, x + 0.08, p_bottom + 0.1)
    via(nets["inverter"], x)
    x = contact_x(side, COLUMN_PULL, False)
    box(METAL1, x - 0.08, n_top - 0.1, x + 0.08, track[nets["output"]])
    via(nets["output"], x)
    x = contact_x(side, COLUMN_NAND, False)
    box(METAL1, x - 0.08, n_top - 0.1, x + 0.08, p_bottom + 0.1)
    via(nets["output"], x)
    x = contact_x(side, COLUMN_HOLD, True)
    box(METAL1, x - 0.08, track[nets["output"]], x + 0.08, p_bottom + 0.1)
    via(nets["output"], x)

    # gates, each contacted under its own track
    gate_pad("input", side, COLUMN_INVERTER, True, n_top, p_bottom)
    gate_pad(nets["other_inverter"], side, COLUMN_PULL, True, n_top, n_top)
    gate_pad("input", side, COLUMN_NAND, True, n_top, p_bottom)
    gate_pad(nets["other_output"], side, COLUMN_HOLD, False, n_top, p_bottom)


half(-1, {"inverter": "set", "other_inverter": "reset", "output": "dout", "other_output": "dout_b"})
input_left = list(vias["input"])
vias["input"].clear()
half(1, {"inverter": "reset", "other_inverter": "set", "output": "dout_b", "other_output": "dout"})
input_right = list(vias["input"])

# tracks
track_end = 0.145
for net in ("set", "reset", "dout", "dout_b"):
    box(METAL2, min(vias[net]) - track_end, track[net] - TRACK_WIDTH / 2, max(vias[net]) + track_end, track[net] + TRACK_WIDTH / 2)
for points in (input_left, input_right):
    box(METAL2, min(points) - track_end, track["input"] - TRACK_WIDTH / 2, max(points) + track_end, track["input"] + TRACK_WIDTH / 2)

# n-well with its tie along the top
# one p+ implant over the whole pmos row, because the pcells' own ones leave notches under 0.31 um
box(NWELL, -half_width, p_bottom - 0.31, half_width, nwell_top)
box(PSD, -(COLUMN_HOLD + 0.405 + 0.18), p_bottom - 0.3, COLUMN_HOLD + 0.405 + 0.18, p_top + 0.3)
ntap = pcell("ntap1", w=um(NTAP_WIDTH), l=um(round(2 * (half_width - 0.24), 3)))
place(ntap, half_width - 0.24, ntap_bottom, rotation=1)
box(METAL1, -(half_width - 0.24) + 0.2, ntap_bottom + 0.08, half_width - 0.24 - 0.2, ntap_top - 0.08)

# substrate-tie ring
side_tie = pcell("ptap1", w=um(TIE_WIDTH), l=um(round(ring_top, 3)))
place(side_tie, -ring_outer, 0)
place(side_tie, ring_inner, 0)
across_tie = pcell("ptap1", w=um(TIE_WIDTH), l=um(round(2 * ring_inner, 3)))
place(across_tie, ring_inner, 0, rotation=1)
place(across_tie, ring_inner, ring_top - TIE_WIDTH, rotation=1)
box(METAL1, -ring_outer + 0.07, 0.07, ring_outer - 0.07, TIE_WIDTH - 0.07)
box(METAL1, -ring_outer + 0.07, ring_top - TIE_WIDTH + 0.07, ring_outer - 0.07, ring_top - 0.07)
box(METAL1, -ring_outer + 0.07, 0.07, -ring_outer + TIE_WIDTH - 0.07, ring_top - 0.07)
box(METAL1, ring_inner + 0.07, 0.07, ring_outer - 0.07, ring_top - 0.07)

# ports
label(METAL2_TEXT, "setb", min(input_left), track["input"])
label(METAL2_TEXT, "resetb", max(input_right), track["input"])
label(METAL2_TEXT, "dout", min(vias["dout"]), track["dout"])
label(METAL2_TEXT, "dout_b", max(vias["dout_b"]), track["dout_b"])
label(METAL1_TEXT, "vdda", 0, (ntap_bottom + ntap_top) / 2)
label(METAL1_TEXT, "vss", 0, TIE_WIDTH / 2)

layout.write(output)

"""Layout of pamtri_converters (spice/pamtri_converters.spice) from the IHP SG13G2 PCells.

Writes build/gds/pamtri_converters.gds and the generated picture doc/converters_layout.png.
Run with $PYTHON_EXE, which has the klayout module, from the project's root.
"""

from drawing import (Channel, Spines, shared_nets, array_nets, fet, finish, label, mim,
                     open_cell, rect, resistor, row, square, stack, top_stack, unit_array,
                     via)

open_cell("pamtri_converters")

PORTS = ["VDDA", "VSSA", "VSEN", "VOS", "VDSG", "SEL", "SELB", "ISEN", "IMUL", "BSEN", "BDUAL",
         "SRC_SENSOR", "FB_SENSOR", "SRC_DUAL", "FB_DUAL"]
PROBED = ["SEN_GATE", "MUL_TAIL"]
channels = []
rights = []


def bias_mirror(diode, tail, source):
    """Units of 4 um / 8 um, 1:2:3, on one diffusion."""
    return fet(24, 8, None, diode, None, ng=6,
               columns=[diode, "VDDA", tail, "VDDA", source, "VDDA", source])


def input_pair(diode, output, tail, feedback, signal):
    """Two fingers a side as A B B A, with a dummy at each end on the diode node."""
    return fet(48, 10, None, feedback, None, ng=6,
               columns=[diode, diode, tail, output, tail, diode, diode],
               others={0: diode, 2: signal, 3: signal, 5: diode})


# the load mirrors as two units a side, A B over B A, with a row of dummies above and below;
# each is set in x so that its drops miss those of the row above
LOAD_GRID = ["..", "AB", "BA", ".."]


def load_mirror(channel, x, diode, output):
    return unit_array(channel, "nmos", x, channel.bottom() - 6.0, 2, 40, LOAD_GRID,
                      {"A": diode, "B": output}, diode, "VSSA")


# sensor converter: bias mirror and input pair over the load mirror
sensor = Channel()
sensor.reserve(array_nets({"A": "SEN_DIODE", "B": "SEN_X1"}, "SEN_DIODE", "VSSA"))
rights.append(row(sensor, "pmos", 0.0, 3.0, [
    bias_mirror("BSEN", "SEN_TAIL", "SEN_GATE"),
    input_pair("SEN_DIODE", "SEN_X1", "SEN_TAIL", "FB_SENSOR", "VSEN"),
]))
channels.append(sensor)
right, bottom = load_mirror(sensor, 6.0, "SEN_DIODE", "SEN_X1")
rights.append(right)

# sensor second stage and follower
sensor_out = Channel()
rights.append(row(sensor_out, "nmos", bottom - 3.0, 3.0, [
    fet(6, 10, "SEN_GATE", "SEN_X1", "VSSA"),
    fet(20, 1, "ISEN", "SEN_GATE", "SRC_SENSOR", ng=4),
]))
channels.append(sensor_out)

# multiple-input converter: bias mirror and the select gates, p side
steering = Channel()
rights.append(row(steering, "pmos", sensor_out.bottom() - 5.0, 3.0, [
    bias_mirror("BDUAL", "MUL_TAIL", "MUL_GATE"),
    fet(1, 0.5, "SELBAR", "SEL", "VDDA"),
    fet(1, 0.5, "SELBBAR", "SELB", "VDDA"),
    fet(1, 0.5, "OFFOSMID", "SELBAR", "VDDA"),
    fet(1, 0.5, "OFFOS", "SELB", "OFFOSMID"),
    fet(1, 0.5, "OFFDSGMID", "SEL", "VDDA"),
    fet(1, 0.5, "OFFDSG", "SELBBAR", "OFFDSGMID"),
]))
channels.append(steering)

# offset and discharge pairs with their tail switches, over the load mirror
pairs = Channel()
pairs.reserve(array_nets({"A": "MUL_DIODE", "B": "MUL_X1"}, "MUL_DIODE", "VSSA"))
rights.append(row(pairs, "pmos", steering.bottom() - 1.5, 3.0, [
    fet(2, 0.5, "TAILOS", "OFFOS", "MUL_TAIL"),
    input_pair("MUL_DIODE", "MUL_X1", "TAILOS", "FB_DUAL", "VOS"),
    input_pair("MUL_DIODE", "MUL_X1", "TAILDSG", "FB_DUAL", "VDSG"),
    fet(2, 0.5, "TAILDSG", "OFFDSG", "MUL_TAIL"),
]))
channels.append(pairs)
right, bottom = load_mirror(pairs, 10.0, "MUL_DIODE", "MUL_X1")
rights.append(right)

# multiple-input second stage, follower and the select gates, n side
dual_out = Channel()
rights.append(row(dual_out, "nmos", bottom - 3.0, 3.0, [
    fet(6, 10, "MUL_GATE", "MUL_X1", "VSSA"),
    fet(20, 1, "IMUL", "MUL_GATE", "SRC_DUAL", ng=4),
    fet(0.5, 0.6, "SELBAR", "SEL", "VSSA"),
    fet(0.5, 0.6, "SELBBAR", "SELB", "VSSA"),
    fet(0.5, 0.6, "OFFOS", "SELBAR", "VSSA"),
    fet(0.5, 0.6, "OFFOS", "SELB", "VSSA"),
    fet(0.5, 0.6, "OFFDSG", "SEL", "VSSA"),
    fet(0.5, 0.6, "OFFDSG", "SELBBAR", "VSSA"),
]))
channels.append(dual_out)
floor = dual_out.bottom() - 2.0

# every transistor is hv
rect("ThickGateOx", -1.0, floor, max(rights) + 1.0, 1.0)

# spines for ports, probed nets and nets that leave their channel
spine_nets = shared_nets(channels, PORTS, PROBED)
spines = Spines(max(rights) + 4.0, spine_nets)
for channel in channels:
    channel.draw(spines)


def spine_tap(net, y, metal):
    """Metal{metal} from the right onto the net's spine at y."""
    x = spines.x(net)
    stack(x, y, 4, metal)
    spines.reach(net, y)
    return x


# resistor strings, interdigitated in one array as S M M S S M M S with a dummy at each
# end; each segment is named by the nets at its top and bottom
SEGMENT_W, SEGMENT_L, SEGMENT_PITCH = 3.5, 94.2, 4.5
SEGMENTS = [
    ("VSSA", "VSSA"),
    ("SRC_SENSOR", "SEN_R1"),
    ("SRC_DUAL", "MUL_R1"),
    ("MUL_R2", "MUL_R1"),
    ("SEN_R2", "SEN_R1"),
    ("SEN_R2", "SEN_R3"),
    ("MUL_R2", "MUL_R3"),
    ("VSSA", "MUL_R3"),
    ("VSSA", "SEN_R3"),
    ("VSSA", "VSSA"),
]
array_x = spines.x(spine_nets[-1]) + 6.0
array_y = -SEGMENT_L - 8.0
top_pad, bottom_pad = array_y + SEGMENT_L + 0.48, array_y - 0.28


def segment_x(index):
    return array_x + index * SEGMENT_PITCH


ends = {}
for index, nets in enumerate(SEGMENTS):
    x = segment_x(index)
    resistor(x, array_y, SEGMENT_W, SEGMENT_L)
    for y in (top_pad, bottom_pad):
        rect("Metal1", x + 0.02, y - 0.22, x + SEGMENT_W - 0.02, y + 0.22)
    ends[(index, "top")], ends[(index, "bottom")] = nets

# segments joined end to end, on Metal1 beside each other and on Metal2 over the others
links = {}
for (index, end), net in ends.items():
    if net != "VSSA" and not net.startswith("SRC_"):
        links.setdefault((net, end), []).append(index)
for (net, end), members in links.items():
    y = top_pad if end == "top" else bottom_pad
    left, right = min(members), max(members)
    if len(members) == 2 and right - left == 1:
        rect("Metal1", segment_x(left) + 0.02, y - 0.22, segment_x(right) + SEGMENT_W - 0.02, y + 0.22)
        continue
    link_y = y + 1.5 if end == "top" else y - 1.5
    for index in members:
        middle = segment_x(index) + SEGMENT_W / 2
        via(1, middle, y)
        rect("Metal2", middle - 0.15, min(y, link_y), middle + 0.15, max(y, link_y))
    rect("Metal2", segment_x(left) + SEGMENT_W / 2 - 0.15, link_y - 0.15,
         segment_x(right) + SEGMENT_W / 2 + 0.15, link_y + 0.15)

# dummies and the grounded ends to a ring of substrate ties round the array
tie_top, tie_bottom = top_pad + 2.5, bottom_pad - 3.5
tie_left, tie_right = array_x - 2.3, segment_x(len(SEGMENTS) - 1) + SEGMENT_W + 2.3


def tie(x1, y1, x2, y2):
    rect("Activ", x1, y1, x2, y2)
    rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect("Metal1", x1, y1, x2, y2)
    along_x = x2 - x1 > y2 - y1
    for index in range(int((max(x2 - x1, y2 - y1) - 0.4) / 0.36)):
        offset = 0.3 + index * 0.36
        if along_x:
            square("Cont", x1 + offset, (y1 + y2) / 2, 0.16)
        else:
            square("Cont", (x1 + x2) / 2, y1 + offset, 0.16)


tie(tie_left, tie_top, tie_right, tie_top + 0.78)
tie(tie_left, tie_bottom, tie_right, tie_bottom + 0.78)
tie(tie_left, tie_bottom + 0.78, tie_left + 0.78, tie_top)
tie(tie_right - 0.78, tie_bottom + 0.78, tie_right, tie_top)
for (index, end), net in ends.items():
    if net != "VSSA":
        continue
    middle = segment_x(index) + SEGMENT_W / 2
    if end == "top":
        rect("Metal1", middle - 0.5, top_pad, middle + 0.5, tie_top + 0.4)
    else:
        rect("Metal1", middle - 0.5, tie_bottom + 0.4, middle + 0.5, bottom_pad)

# string tops and the ties to their spines on Metal5
route_y = {"VSSA": tie_top + 0.39, "SRC_SENSOR": tie_top + 2.0, "SRC_DUAL": tie_top + 3.0}
stack(tie_left + 0.3, route_y["VSSA"], 1, 5)
rect("Metal5", spine_tap("VSSA", route_y["VSSA"], 5) - 0.2, route_y["VSSA"] - 0.2,
     tie_left + 0.5, route_y["VSSA"] + 0.2)
for net in ("SRC_SENSOR", "SRC_DUAL"):
    index = next(index for (index, end), name in ends.items() if name == net)
    middle, y = segment_x(index) + SEGMENT_W / 2, route_y[net]
    via(1, middle, top_pad)
    rect("Metal2", middle - 0.15, top_pad, middle + 0.15, y)
    stack(middle, y, 2, 5)
    rect("Metal5", spine_tap(net, y, 5) - 0.2, y - 0.2, middle + 0.2, y + 0.2)

# miller capacitor over its nulling resistor, right of the array, one for each converter
NULLING_L = 70
block_x = segment_x(len(SEGMENTS) - 1) + SEGMENT_W + 5.0 + NULLING_L


def compensation(top, side, output, gate):
    """Cap with its top plate on output, and the resistor from its bottom plate to gate."""
    cap_x, cap_y = block_x - side - 1.0, top - side
    resistor_y = cap_y - 3.0
    mim(cap_x, cap_y, side)
    resistor(block_x, resistor_y, 1, NULLING_L, rotation=90)

    # node end at the right, up to the bottom plate
    rect("Metal1", block_x + 0.06, resistor_y, block_x + 0.5, resistor_y + 1.0)
    stack(block_x + 0.28, resistor_y + 0.5, 1, 5)
    rect("Metal5", block_x - 2.0, resistor_y + 0.3, block_x + 0.48, cap_y + 3.0)

    # gate end at the left, on Metal5 to its spine
    gate_x = block_x - NULLING_L - 0.28
    rect("Metal1", gate_x - 0.22, resistor_y, gate_x + 0.22, resistor_y + 1.0)
    stack(gate_x, resistor_y + 0.5, 1, 5)
    rect("Metal5", spine_tap(gate, resistor_y + 0.5, 5) - 0.2, resistor_y + 0.3, gate_x + 0.2,
         resistor_y + 0.7)

    # top plate on TopMetal1 to its spine
    strap_y = cap_y + side / 2
    rect("TopMetal1", spines.x(output) - 1.0, strap_y - 1.5, cap_x + 1.55, strap_y + 1.5)
    top_stack(spines.x(output), strap_y)
    spines.reach(output, strap_y)


compensation(-1.0, 44, "SEN_X1", "SEN_GATE")
compensation(-53.0, 44, "MUL_X1", "MUL_GATE")

spines.draw()

# port labels at the top of their spines, and the probed inner nets
for net in PORTS + PROBED:
    label(net, "Metal4", spines.x(net), spines.ends[net][1])

finish("build/gds/pamtri_converters.gds", "doc/converters_layout.png")

"""Layout of pamtri_ctat (spice/pamtri_ctat.spice) from the IHP SG13G2 PCells.

Writes build/gds/pamtri_ctat.gds and the generated picture doc/ctat_layout.png.
Run with $PYTHON_EXE, which has the klayout module, from the project's root.
"""

from drawing import (TRACK_PITCH, Channel, Spines, shared_nets, fet, finish, label, mos,
                     open_cell, place, rect, row, tap_strip, via)

open_cell("pamtri_ctat")

PORTS = ["VDDA", "VSSA", "ICTAT", "TAP0", "TAP1", "TAP2", "VOS"]
PROBED = ["STACK", "T0", "T1", "T2", "T3", "T4", "T5", "T6", "T7"]
channels = []
rights = []

# isolated p-well of the stack, kept equal to xiso1 and xiso2 in the schematic
WELL_L, WELL_W = 49.0, 56.5
RING = 1.05
DEVICE_X, DEVICE_Y = 3.0, 2.6
STACK_W, STACK_L, STACK_NG = 1500, 1, 30


def stack_device(channel, left, top, drain, source, ring=None):
    """One diode-connected stack device, in its own isolated p-well when ring names the
    n-well ring's net; returns the right edge."""
    inner_x, inner_y = left + RING, top - WELL_W + RING
    if ring:
        place("isolbox", {"w": f"{WELL_W}u", "l": f"{WELL_L}u", "cont_ring": "O"}, inner_x, inner_y)
        via(1, inner_x - 0.54, inner_y - 0.54)
        channel.drop(inner_x - 0.54, inner_y - 0.54, ring)

        # p+ body tie along the bottom of the well
        x1, x2, y = inner_x + 1.0, inner_x + WELL_L - 2 * RING - 1.0, inner_y + 0.6
        rect("Activ", x1, y, x2, y + 0.5)
        rect("pSD", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.6)
        for index in range(int((x2 - x1 - 0.4) / 0.36) + 1):
            rect("Cont", x1 + 0.2 + index * 0.36, y + 0.17, x1 + 0.36 + index * 0.36, y + 0.33)
        rect("Metal1", x1 + 0.05, y + 0.1, x2 - 0.05, y + 0.4)
        via(1, x1 + 0.5, y + 0.25)
        channel.drop(x1 + 0.5, y + 0.25, source)
    else:
        tap_strip(channel, "ptap", inner_x + 1.0, inner_x + WELL_L - 2 * RING - 1.0,
                  inner_y + DEVICE_Y - 1.9, source)
    mos(channel, "nmos", inner_x + DEVICE_X, inner_y + DEVICE_Y, STACK_W, STACK_L, STACK_NG,
        d=drain, g=drain, s=source)
    return left + WELL_L


# subthreshold stack, each device's body on its own source
stack = Channel()
x = 0.0
x = stack_device(stack, x, 0.0, "STACK", "MID2", ring="STACK") + 4.0
x = stack_device(stack, x, 0.0, "MID2", "MID1", ring="MID2") + 4.0
x = stack_device(stack, x, 0.0, "MID1", "VSSA")
stack.top_y = -WELL_W - 1.5
rights.append(x)

# tap string in bars of at most 48 um, with a dummy bar at each end
# Each extra pair of contact heads adds about 320 ohm, the body of 0.108 um, so the pieces of
# xrtop (4) and xrbot (7) are that much shorter than an even split, which keeps the tap ratios.
# Split evenly, tap 0 read 0.29 mV high at tt.
TOP_PIECE = 47.665
BOTTOM_PIECE = 46.415
STEP = 13.19
BAR_PITCH = 1.8
string = [(TOP_PIECE, "VSSA", "VSSA")]
nodes = ["STACK", "rtop1", "rtop2", "rtop3", "T7"]
string += [(TOP_PIECE, *nodes[index:index + 2]) for index in range(4)]
string += [(STEP, f"T{k}", f"T{k - 1}") for k in range(7, 0, -1)]
nodes = ["T0", "rbot1", "rbot2", "rbot3", "rbot4", "rbot5", "rbot6", "VSSA"]
string += [(BOTTOM_PIECE, *nodes[index:index + 2]) for index in range(7)]
string += [(BOTTOM_PIECE, "VSSA", "VSSA")]

bar_left = x + 6.0
bar_bottom = stack.top_y + 2.0
ends = []
for index, (length, first, second) in enumerate(string):
    # alternate the ends so that the inner nodes of a long resistor meet at one height
    top, bottom = (first, second) if index % 2 else (second, first)
    left = bar_left + index * BAR_PITCH
    place("rhigh", {"w": "0.5u", "l": f"{length:.3f}u"}, left, bar_bottom)
    centre = left + 0.25
    ends.append(((centre, bar_bottom - 0.28, bottom), (centre, bar_bottom + length + 0.28, top)))

inner = {net for _, a, b in string for net in (a, b) if net.startswith("r")}
for (bottom_x, bottom_y, bottom), (top_x, top_y, top) in ends:
    if bottom not in inner:
        via(1, bottom_x, bottom_y)
        stack.drop(bottom_x, bottom_y, bottom)
    if top not in inner:
        via(1, top_x, top_y)
        rect("Metal2", top_x - 0.145, top_y - 0.145, top_x + 0.9, top_y + 0.145)
        stack.drop(top_x + 0.8, top_y, top)

# inner nodes of the long resistors joined by Metal1 straps between neighbours
for (lower, upper) in zip(ends, ends[1:]):
    for (x1, y1, net), (x2, y2, other) in zip(lower, upper):
        if net == other and net in inner:
            rect("Metal1", x1 - 0.23, y1 - 0.13, x2 + 0.23, y1 + 0.13)
rights.append(bar_left + len(string) * BAR_PITCH)
channels.append(stack)

# bias mirror, select inverters and tap selection tree
tree = Channel()
row_top = stack.bottom() - 1.5
p_devices = [
    fet(2, 20, "PBIAS", "PBIAS", "VDDA"),
    fet(4, 20, "STACK", "PBIAS", "VDDA", ng=2),
    fet(0.6, 0.5, "TAP0B", "TAP0", "VDDA"),
    fet(0.6, 0.5, "TAP1B", "TAP1", "VDDA"),
    fet(0.6, 0.5, "TAP2B", "TAP2", "VDDA"),
]
n_devices = [
    fet(2, 20, "ICTAT", "ICTAT", "VSSA"),
    fet(2, 20, "PBIAS", "ICTAT", "VSSA"),
    fet(0.6, 0.6, "TAP0B", "TAP0", "VSSA"),
    fet(0.6, 0.6, "TAP1B", "TAP1", "VSSA"),
    fet(0.6, 0.6, "TAP2B", "TAP2", "VSSA"),
]

# each gate passes its tap when its select bit is high on the n side
levels = [("T", "A", "TAP0", 8), ("A", "B", "TAP1", 4), ("B", "VOS", "TAP2", 2)]
for inputs, outputs, select, count in levels:
    for index in range(count):
        source = f"{inputs}{index}"
        target = outputs if outputs == "VOS" else f"{outputs}{index // 2}"
        high = select if index % 2 else select + "B"
        low = select + "B" if index % 2 else select
        n_devices.append(fet(0.6, 0.6, source, high, target))
        p_devices.append(fet(0.6, 0.5, source, low, target))

p_right = row(tree, "pmos", row_top, 3.0, p_devices)
n_right = row(tree, "nmos", row_top, p_right + 6.0, n_devices)
rights += [p_right, n_right]
channels.append(tree)
floor = tree.bottom() - 2.0
rect("ThickGateOx", -1.0, floor, n_right + 1.0, row_top + 0.5)

# spines for ports and for nets that leave their channel
spine_nets = shared_nets(channels, PORTS)
spines = Spines(max(rights) + 4.0, spine_nets)
for net in PORTS:
    spines.reach(net, row_top)
for channel in channels:
    channel.draw(spines)
spines.draw()

for net in PORTS:
    label(net, "Metal4", spines.x(net), spines.ends[net][1])
for net in PROBED:
    label(net, "Metal4", spines.x(net), spines.ends[net][0] + 0.3)
for net in ("MID2", "MID1"):
    track_y = stack.top_y - TRACK_PITCH * stack.nets().index(net)
    label(net, "Metal3", min(x for x, _, name in stack.drops if name == net), track_y)

finish("build/gds/pamtri_ctat.gds", "doc/ctat_layout.png")

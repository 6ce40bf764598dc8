"""Layout of pamtri_level_down (spice/pamtri_level_down.spice) from the IHP SG13G2 PCells.

Writes build/gds/pamtri_level_down.gds and the generated picture doc/level_down_layout.png.
Run with $PYTHON_EXE, which has the klayout module, from the project's root.
"""

from drawing import (Channel, Spines, finish, label, mos_geometry, open_cell, place,
                     poly_contact, rect, snap, tap_strip, via)

open_cell("pamtri_level_down")

PORTS = ["VDDL", "VSSL", "IN", "OUT"]
channels = []
rights = []
thick = []


def fet(w, l, d, g, s):
    return dict(w=w, l=l, d=d, g=g, s=s)


def transistor(channel, pcell, x, y, w, l, d, g, s):
    """One finger of any kit MOS, gate contacted on the left under the device."""
    width = snap(w)
    place(pcell, {"w": f"{width:.3f}u", "l": f"{l}u", "ng": 1}, x, y)
    columns, fingers, length = mos_geometry(l, 1)
    for column_x, net in zip(columns, (s, d)):
        via(1, x + column_x, y + width / 2)
        rect("Metal1", x + column_x - 0.145, y + width / 2 - 0.2, x + column_x + 0.145, y + width / 2 + 0.2)
        channel.drop(x + column_x, y + width / 2, net)
    left, right = fingers[0]
    rect("GatPoly", x - 0.95, y - 0.62, x + right, y - 0.18)
    rect("GatPoly", x + left, y - 0.62, x + right, y)
    poly_contact(x - 0.75, y - 0.40)
    via(1, x - 0.75, y - 0.40)
    channel.drop(x - 0.75, y - 0.40, g)
    return x + length


def row(channel, pcell, top_y, x0, devices, tie):
    """Devices side by side under their tie strip, dropping into the channel below."""
    height = max(device["w"] for device in devices)
    y = top_y - height - 2.7
    x = x0
    for device in devices:
        x = transistor(channel, pcell, x, y, **device) + 1.6
    right = x - 1.1
    if pcell.startswith("pmos"):
        tap_strip(channel, "ntap", x0 - 2.5, right, y + height + 1.2, tie)
        rect("pSD", x0 - 1.2, y - 0.85, right - 0.2, y + height + 0.7)
        rect("NWell", x0 - 3.5, y - 1.2, right + 1.5, top_y)
    else:
        tap_strip(channel, "ptap", x0 - 2.5, right, y + height + 1.2, tie)
    if pcell.endswith("HV"):
        thick.append((x0 - 3.5, y - 1.2, right + 1.5, top_y))
    channel.top_y = y - 1.5 if channel.top_y is None else min(channel.top_y, y - 1.5)
    rights.append(right)
    return right


# p side, hv inverter and output inverter in VDDL wells
high = Channel()
edge = row(high, "pmosHV", 0.0, 3.0, [fet(2, 0.5, "INB", "IN", "VDDL")], "VDDL")
logic_x = edge + 7.0
row(high, "pmos", 0.0, logic_x, [fet(1, 0.13, "OUT", "INB", "VDDL")], "VDDL")
channels.append(high)

# n side; the cell has no VSSA, so its substrate ties are VSSL as in the stdcells it drives
low = Channel()
top_y = high.bottom() - 4.0
row(low, "nmosHV", top_y, 3.0, [fet(0.6, 0.6, "INB", "IN", "VSSL")], "VSSL")
row(low, "nmos", top_y, logic_x, [fet(0.5, 0.13, "OUT", "INB", "VSSL")], "VSSL")
channels.append(low)

for box in thick:
    rect("ThickGateOx", *box)

# spines for the ports and for nets that leave their channel
count = {}
for channel in channels:
    for net in channel.nets():
        count[net] = count.get(net, 0) + 1
spine_nets = PORTS + sorted(net for net in count if count[net] > 1 and net not in PORTS)
spines = Spines(max(rights) + 4.0, spine_nets)
for channel in channels:
    channel.draw(spines)
spines.draw()

for net in PORTS:
    label(net, "Metal4", spines.x(net), spines.ends[net][1])

finish("build/gds/pamtri_level_down.gds", "doc/level_down_layout.png")

"""Layout of pamtri_level_down (spice/pamtri_level_down.spice) from the IHP SG13G2 PCells.

Writes build/gds/pamtri_level_down.gds and the generated picture doc/level_down_layout.png.
Run with $PYTHON_EXE, which has the klayout module, from the project's root.
"""

from drawing import Channel, Spines, finish, shared_nets, label, open_cell, rect
from shifters import fet, rights, row, thick

open_cell("pamtri_level_down")

PORTS = ["VDDL", "VSSL", "IN", "OUT"]
channels = []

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
spine_nets = shared_nets(channels, PORTS)
spines = Spines(max(rights) + 4.0, spine_nets)
for channel in channels:
    channel.draw(spines)
spines.draw()

for net in PORTS:
    label(net, "Metal4", spines.x(net), spines.ends[net][1])

finish("build/gds/pamtri_level_down.gds", "doc/level_down_layout.png")

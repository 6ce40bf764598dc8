"""Layout of pamtri_bias (spice/pamtri_bias.spice) from the IHP SG13G2 PCells.

Writes build/gds/pamtri_bias.gds and the generated picture doc/bias_layout.png.
Run with $PYTHON_EXE, which has the klayout module, from the project's root.
"""

from drawing import (Channel, Spines, shared_nets, finish, label, mos, mos_geometry,
                     open_cell, rect, tap_strip)

open_cell("pamtri_bias")

PORTS = ["VDDA", "VSSA", "IBIAS", "BSEN", "BDUAL", "BCDM"]
WIDTH, SINK_L, CASCODE_L = 2, 16, 8

# The converter sinks sit either side of the reference and the CDM sink takes the outer
# place, because a gradient along the row moves the outer places most and the CDM's
# current only sets its comparator and cascode bias.
COLUMNS = [
    (None, None),
    ("NCDM", "BCDM"),
    ("NSEN", "BSEN"),
    ("NREF", "IBIAS"),
    ("NDUAL", "BDUAL"),
    (None, None),
]
PITCH = mos_geometry(SINK_L, 1)[2] + 2.4
# cascodes centred over their sinks, so that each column reads as one branch
CASCODE_OFFSET = (mos_geometry(SINK_L, 1)[2] - mos_geometry(CASCODE_L, 1)[2]) / 2
X0 = 3.0


def device_row(channel, top_y, length, offset, nets):
    """One device a column under a substrate tie strip; nets(middle, output) gives the
    device's d, g, s, and a column without nets is a dummy on VSSA."""
    y = top_y - WIDTH - 2.7
    for index, (middle, output) in enumerate(COLUMNS):
        x = X0 + index * PITCH + offset
        if middle is None:
            terminals = dict(d="VSSA", g="VSSA", s="VSSA")
        else:
            terminals = nets(middle, output)
        mos(channel, "nmos", x, y, WIDTH, length, **terminals)
    right = X0 + (len(COLUMNS) - 1) * PITCH + mos_geometry(SINK_L, 1)[2]
    tap_strip(channel, "ptap", X0 - 2.5, right + 0.5, y + WIDTH + 1.2, "VSSA")
    channel.top_y = y - 1.5
    return right


# cascodes, gates on IBIAS through the stacked reference diode
cascodes = Channel()
right = device_row(cascodes, 0.0, CASCODE_L, CASCODE_OFFSET,
                   lambda middle, output: dict(d=output, g="IBIAS", s=middle))

# sinks and the reference diode, gates on NREF
sinks = Channel()
device_row(sinks, cascodes.bottom() - 1.5, SINK_L, 0.0,
           lambda middle, output: dict(d=middle, g="NREF", s="VSSA"))
floor = sinks.bottom() - 2.0
channels = [cascodes, sinks]

# every transistor is hv
rect("ThickGateOx", -1.0, floor, right + 1.5, 1.0)

# spines for ports and for nets that leave their channel
spine_nets = shared_nets(channels, PORTS)
spines = Spines(right + 4.0, spine_nets)

# VDDA reaches no device here, and its spine only carries the port's label
spines.reach("VDDA", cascodes.top_y)
for channel in channels:
    channel.draw(spines)
spines.draw()

for net in PORTS:
    label(net, "Metal4", spines.x(net), spines.ends[net][1])

finish("build/gds/pamtri_bias.gds", "doc/bias_layout.png")

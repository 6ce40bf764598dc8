"""Layout of pamtri_level_up (spice/pamtri_level_up.spice) from the IHP SG13G2 PCells.

Writes build/gds/pamtri_level_up.gds and the generated picture doc/level_up_layout.png.
Run with $PYTHON_EXE, which has the klayout module, from the project's root.
"""

import drawing
from drawing import Spines, finish, shared_nets, label, open_cell, rect, snap, via
from shifters import fet, rights, row, thick

open_cell("pamtri_level_up")

PORTS = ["VDDL", "VSSL", "VDDA", "VSSA", "IN", "OUT", "OUTB"]
channels = []


class Channel(drawing.Channel):
    """Tracks with each complement (XB of X) below all true nets, because a net and its
    complement swing apart and their coupling counts twice."""

    def nets(self):
        nets = super().nets()
        complements = [net for net in nets if net.endswith("B") and net[:-1] in nets]
        return [net for net in nets if net not in complements] + complements


class Risers(Spines):
    """Spines at the right, except the nets given, which rise where their channels overlap."""

    def __init__(self, x0, nets, local):
        super().__init__(x0, [net for net in nets if net not in local] + list(local))
        self.local = local

    def x(self, net):
        return self.local[net] if net in self.local else super().x(net)


def meeting(net):
    """Where the net's spans in all channels overlap, or the middle of the gap."""
    drops = [[x for x, _, name in channel.drops if name == net] for channel in channels]
    spans = [(min(xs), max(xs)) for xs in drops if xs]
    left, right = max(low for low, _ in spans), min(high for _, high in spans)
    middle = snap((left + right) / 2)

    # two pads on one track closer than 0.7 um leave a Metal3 notch under 0.21 um (M3.b)
    taken = [x for xs in drops for x in xs]
    for step in range(100):
        for x in (middle + 0.05 * step, middle - 0.05 * step):
            if all(abs(x - other) >= 0.7 for other in taken):
                return snap(x)
    raise SystemExit(f"no place for the riser of {net}")


# vddl sense load alone, since its 60 um gate sets the width
sense = Channel()
row(sense, "pmosHV", 0.0, 3.0, [fet(0.3, 60, "SENSE", "VDDL", "VDDA")], "VDDA")
channels.append(sense)

# cross-coupled loads side by side, the second mirrored so that both XB ends meet in the
# middle, then the output, hold and sense stages
loads = Channel()
edge = row(loads, "pmosHV", sense.bottom() - 3.0, 3.0, [
    fet(0.5, 10, "XB", "X", "VDDA"),
    fet(0.5, 10, "X", "XB", "VDDA", mirrored=True),
    fet(2, 0.5, "OUT", "XB", "VDDA"),
    fet(2, 0.5, "OUTB", "X", "VDDA"),
    fet(1, 0.5, "XB", "HOLDB", "VDDA"),
    fet(0.3, 0.5, "HOLDB", "SENSE", "VDDA"),
    fet(0.3, 0.5, "HOLD", "HOLDB", "VDDA"),
], "VDDA")

# input inverter p side in its own VDDL well, clear of the thick oxide
logic_x = edge + 7.0
row(loads, "pmos", sense.bottom() - 3.0, logic_x, [fet(1, 0.13, "INB", "IN", "VDDL")], "VDDL")
channels.append(loads)

# pull-downs side by side, then the n side of the other stages
pulls = Channel()
top_y = loads.bottom() - 4.0
row(pulls, "nmosHV", top_y, 10.0, [
    fet(4, 0.45, "XB", "IN", "VSSA"),
    fet(4, 0.45, "X", "INB", "VSSA"),
    fet(1, 0.6, "OUT", "XB", "VSSA"),
    fet(1, 0.6, "OUTB", "X", "VSSA"),
    fet(0.5, 0.6, "X", "HOLD", "VSSA"),
    fet(0.3, 0.6, "HOLDB", "SENSE", "VSSA"),
    fet(0.3, 0.6, "HOLD", "HOLDB", "VSSA"),
    fet(0.3, 4, "SENSE", "VDDL", "VSSA"),
], "VSSA")

# input inverter n side; its tie is VSSA like every other substrate tie in the cell, so
# the extraction does not short VSSL to VSSA through the substrate
row(pulls, "nmos", top_y, logic_x, [fet(0.5, 0.13, "INB", "IN", "VSSL")], "VSSA")
channels.append(pulls)

for box in thick:
    rect("ThickGateOx", *box)

# spines for the ports and for nets that leave their channel; X and XB go straight down
# between the pair and the pull-downs to keep their capacitance low
spine_nets = shared_nets(channels, PORTS)
risers = {net: meeting(net) for net in ("X", "XB")}
if abs(risers["X"] - risers["XB"]) < 0.8:
    raise SystemExit("the risers of X and XB meet")
spines = Risers(max(rights) + 4.0, spine_nets, risers)
for channel in channels:
    channel.draw(spines)
spines.draw()

for net in PORTS:
    label(net, "Metal4", spines.x(net), spines.ends[net][1])

finish("build/gds/pamtri_level_up.gds", "doc/level_up_layout.png")

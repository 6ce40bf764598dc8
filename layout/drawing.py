"""Drawing helpers shared by the layout scripts, on the IHP SG13G2 PCells.

A script calls open_cell() first, draws with the helpers below into that cell, and ends with
finish(), which writes the GDS and a picture for the documentation.
"""

import os
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402

# the kit's PCell library writes each preprocessed module to one fixed name in the temporary
# folder and removes it after loading, so two scripts run at once (two planted faults
# building side by side) remove each other's files; each script loads it from a folder of
# its own
pcell_folder = tempfile.TemporaryDirectory(prefix="pamtri-pcells-")
tempfile.tempdir = pcell_folder.name

# the kit's PCell code imports pya, which the standalone module calls klayout.db
sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

layout = None
top = None
layer = {}


def open_cell(name):
    global layout, top, layer
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer = {key: layout.layer(*number) for key, number in LAYERS.items()}
    return top


GRID = 0.005
TRACK_PITCH = 0.6
SPINE_PITCH = 0.8


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                           snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"no PCell {pcell} with {params}")
    top.insert(db.DCellInstArray(cell.cell_index(),
                                 db.DCplxTrans(1, rotation, False, snap(x), snap(y))))
    return cell


# vias with 0.05 um of metal round the cut
def via(level, x, y):
    square(f"Metal{level}", x, y, 0.29)
    square(f"Via{level}", x, y, 0.19)
    square(f"Metal{level + 1}", x, y, 0.29)


def poly_contact(x, y):
    square("Cont", x, y, 0.16)
    square("Metal1", x, y, 0.36)


def contact_row(x1, x2, y):
    count = int((x2 - x1 - 0.16) / 0.36) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        square("Cont", start + index * 0.36, y, 0.16)


class Channel:
    """Metal3 tracks, one a net, between a row above and an array below; Metal2 drops
    come down or up into them."""

    def __init__(self, first=()):
        self.top_y = None
        self.drops = []
        self.reserved = set()
        self.first = list(first)

    def drop(self, x, y, net):
        self.drops.append((x, y, net))

    def reserve(self, nets):
        self.reserved.update(nets)

    def nets(self):
        """The nets in track order: those named in first at the top, in that order, then
        the rest by name."""
        nets = {net for _, _, net in self.drops} | self.reserved
        first = [net for net in self.first if net in nets]
        return first + sorted(nets - set(first))

    def bottom(self):
        return self.top_y - TRACK_PITCH * (len(self.nets()) - 1)

    def check(self):
        # drops up from an array and down from the row above may meet on one x
        tracks = {net: self.top_y - index * TRACK_PITCH for index, net in enumerate(self.nets())}
        spans = [(x, min(y, tracks[net]), max(y, tracks[net]), net) for x, y, net in self.drops]
        for x, low, high, net in spans:
            for other_x, other_low, other_high, other in spans:
                if net != other and abs(x - other_x) < 0.5 and low < other_high + 0.3 \
                        and other_low < high + 0.3:
                    raise SystemExit(f"drops of {net} and {other} meet at x {x:.2f}")

    def draw(self, spines):
        self.check()
        for index, net in enumerate(self.nets()):
            track_y = self.top_y - index * TRACK_PITCH
            xs = [x for x, _, name in self.drops if name == net]
            if not xs:
                continue
            for x, y, name in self.drops:
                if name == net:
                    rect("Metal2", x - 0.1, y, x + 0.1, track_y)
                    via(2, x, track_y)
            right = max(xs)
            if net in spines.nets:
                spine_x = spines.x(net)
                right = max(right, spine_x)
                via(3, spine_x, track_y)
                spines.reach(net, track_y)
            rect("Metal3", min(xs), track_y - 0.1, max(right, min(xs) + 0.8), track_y + 0.1)


def shared_nets(channels, ports, probed=()):
    """The ports, then by name every net that more than one channel uses or that is probed."""
    count = {}
    for channel in channels:
        for net in channel.nets():
            count[net] = count.get(net, 0) + 1
    return list(ports) + sorted(net for net in count if (count[net] > 1 or net in probed)
                                and net not in ports)


class Spines:
    """Metal4 verticals, one a net, that join the channels, caps and ports."""

    def __init__(self, x0, nets):
        self.x0 = x0
        self.nets = list(nets)
        self.ends = {}

    def x(self, net):
        return self.x0 + SPINE_PITCH * self.nets.index(net)

    def reach(self, net, y):
        low, high = self.ends.get(net, (y, y))
        self.ends[net] = (min(low, y), max(high, y))

    def draw(self):
        for net, (low, high) in self.ends.items():
            x = self.x(net)
            rect("Metal4", x - 0.1, min(low - 0.145, high - 0.6), x + 0.1, high + 0.145)


# contact columns and gates where the kit's MOS PCells draw them
def mos_geometry(l, ng):
    pitch = l + 0.38
    columns = [0.15 + index * pitch for index in range(ng + 1)]
    fingers = [(0.34 + index * pitch, 0.34 + index * pitch + l) for index in range(ng)]
    return columns, fingers, ng * pitch + 0.3


def mos(channel, model, x, y, w, l, ng=1, d=None, g=None, s=None, columns=None,
        others=None):
    """One kit MOS at (x, y) with its terminals dropped into the channel.

    Columns alternate s, d unless a net is given for each. The fingers named in
    others (finger: gate net) are contacted above the device, and each run of the
    remaining fingers is joined to g by a poly bar under it.
    """
    pcell = "pmosHV" if model == "pmos" else "nmosHV"
    finger = snap(w / ng)
    place(pcell, {"w": f"{finger * ng:.3f}u", "l": f"{l}u", "ng": ng}, x, y)
    column_x, fingers, length = mos_geometry(l, ng)
    if columns is None:
        columns = [s if index % 2 == 0 else d for index in range(ng + 1)]
    others = others or {}

    for cx, net in zip(column_x, columns):
        via(1, x + cx, y + finger / 2)
        rect("Metal1", x + cx - 0.145, y + finger / 2 - 0.2, x + cx + 0.145, y + finger / 2 + 0.2)
        channel.drop(x + cx, y + finger / 2, net)

    runs = []
    for index, span in enumerate(fingers):
        if index in others:
            continue
        if runs and runs[-1][-1][0] == index - 1:
            runs[-1].append((index, span))
        else:
            runs.append([(index, span)])
    for run in runs:
        first, last = run[0][1], run[-1][1]
        if others:
            gate_x = x + (first[0] + first[1]) / 2
            bar_left = x + first[0]
        else:
            gate_x = x - 0.75
            bar_left = gate_x - 0.2
        rect("GatPoly", bar_left, y - 0.62, x + last[1], y - 0.18)
        for _, (left, right) in run:
            rect("GatPoly", x + left, y - 0.62, x + right, y)
        poly_contact(gate_x, y - 0.40)
        via(1, gate_x, y - 0.40)
        channel.drop(gate_x, y - 0.40, g)

    for index, net in others.items():
        left, right = fingers[index]
        center = x + (left + right) / 2
        rect("GatPoly", center - 0.25, y + finger, center + 0.25, y + finger + 0.62)
        poly_contact(center, y + finger + 0.40)
        via(1, center, y + finger + 0.40)
        channel.drop(center, y + finger + 0.40, net)
    return x + length


def tap_strip(channel, kind, x1, x2, y, net):
    """A substrate (ptap1) or well tie along y, dropped at its left end."""
    # the kit's ntap1 brings nBuLay with it, so well ties are plain n+ in the well
    if kind == "ptap":
        place("ptap1", {"w": "0.78u", "l": f"{snap(x2 - x1):.3f}u"}, x2, y, rotation=90)
        tie_y = y + 0.39
    else:
        rect("Activ", x1, y, x2, y + 0.5)
        contact_row(x1 + 0.1, x2 - 0.1, y + 0.25)
        rect("Metal1", x1 + 0.05, y + 0.1, x2 - 0.05, y + 0.4)
        tie_y = y + 0.25
    via(1, x1 + 0.5, tie_y)
    channel.drop(x1 + 0.5, tie_y, net)


def column_pitch(l, cascode_l=None):
    end = mos_geometry(l, 1)[2]
    if cascode_l:
        end += 2.2 + mos_geometry(cascode_l, 1)[2]
    return end + 0.8 + SPINE_PITCH * 3 + 1.6


def array_nets(drains, gate, source, cascode=None):
    nets = {gate, source, *drains.values()}
    if cascode:
        nets |= {cascode["gate"], *cascode["drains"].values()}
    return nets


def unit_array(channel, model, x0, y0, w, l, grid, drains, gate, source, cascode=None):
    """Single-finger units in columns, top row first, under their channel; '.' is a
    dummy tied to source.

    Sources and dummies join a Metal1 strap over a tie stripe on the left of each
    column, gates a Metal2 strap over the middle of the units, drains one Metal2
    strap a net on the right. With a cascode, each unit drives the source of its own
    cascode unit (l, w, gate, drains), and drains names the straps between the two,
    which a lone unit does without.
    """
    pcell = "pmosHV" if model == "pmos" else "nmosHV"
    column_x, fingers, length = mos_geometry(l, 1)
    gate_x = (fingers[0][0] + fingers[0][1]) / 2
    end = length
    pitch_x = column_pitch(l, cascode and cascode["l"])
    if cascode:
        cascode_w = cascode.get("w", w)
        cascode_columns, cascode_fingers, cascode_length = mos_geometry(cascode["l"], 1)
        cascode_x = length + 2.2
        cascode_gate = cascode_x + (cascode_fingers[0][0] + cascode_fingers[0][1]) / 2
        end = cascode_x + cascode_length
    outputs = cascode["drains"] if cascode else drains
    pitch_y = max(w, cascode_w if cascode else w) + 1.0
    rows, columns = len(grid), len(grid[0])
    bottom = y0 - (rows - 1) * pitch_y

    def gate_pad(x, y):
        rect("GatPoly", x - 0.25, y - 0.62, x + 0.25, y)
        poly_contact(x, y - 0.40)
        via(1, x, y - 0.40)

    def stub(x1, x2, y):
        rect("Metal1", x1, y - 0.145, x2 + 0.145, y + 0.145)
        via(1, x2, y)

    for column in range(columns + 1):
        xc = x0 + column * pitch_x
        if model == "pmos":
            rect("Activ", xc - 1.9, bottom - 1.0, xc - 1.1, y0 + w + 0.5)
            for row in range(rows):
                square("Cont", xc - 1.5, bottom - 0.75 + row * pitch_y, 0.16)
        else:
            place("ptap1", {"w": "0.78u", "l": f"{snap(y0 + w + 0.5 - bottom + 1.0):.3f}u"},
                  xc - 1.89, bottom - 1.0)
        rect("Metal1", xc - 1.9, bottom - 1.0, xc - 1.1, y0 + w + 0.5)
        if column == columns:
            break
        rect("Metal1", xc - 1.1, bottom - 0.9, xc + 0.23, y0 + w)
        via(1, xc - 1.5, y0 + w + 0.2)
        channel.drop(xc - 1.5, y0 + w + 0.2, source)
        if model == "pmos":
            # pSD stops short of the well ties in the tie rows
            ties = [y0 - row * pitch_y for row, line in enumerate(grid) if line[column] == "-"]
            edges = [y0 + w + 0.4] + [edge for y in ties for edge in (y + 1.2, y - 0.3)] + [bottom - 0.8]
            for upper, lower in zip(edges[::2], edges[1::2]):
                rect("pSD", xc - 0.18, lower, xc + end + 0.18, upper)

        roles = sorted({line[column] for line in grid} - {".", "-"})
        lone = {role for role in roles if sum(line.count(role) for line in grid) == 1}
        link_x = {drains[role]: xc + length + 0.7 + SPINE_PITCH * index
                  for index, role in enumerate(roles)}
        out_nets = [outputs[role] for role in roles] + [source]
        out_x = {net: xc + end + 0.8 + SPINE_PITCH * index for index, net in enumerate(out_nets)}
        lowest = {}
        for row, line in enumerate(grid):
            role = line[column]
            y = y0 - row * pitch_y
            middle = y + w / 2
            if role == "-":
                rect("Activ", xc + 0.5, y + 0.2, xc + length - 0.5, y + 0.7)
                contact_row(xc + 0.6, xc + length - 0.6, y + 0.45)
                rect("Metal1", xc - 1.1, y + 0.3, xc + length - 0.55, y + 0.6)
                continue
            drain_x = xc + column_x[1] - 0.08
            place(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, xc, y)
            if role == ".":
                rect("GatPoly", xc + fingers[0][0], y - 0.62, xc + fingers[0][0] + 0.5, y)
                poly_contact(xc + fingers[0][0] + 0.25, y - 0.40)
                rect("Metal1", xc, y - 0.58, xc + fingers[0][0] + 0.43, y - 0.22)
                stub(drain_x, out_x[source], middle)
                lowest[out_x[source]] = (source, middle)
                continue
            gate_pad(xc + gate_x, y)
            lowest[xc + gate_x] = (gate, y - 0.40)
            if not cascode:
                stub(drain_x, out_x[drains[role]], middle)
                lowest[out_x[drains[role]]] = (drains[role], middle)
                continue
            place(pcell, {"w": f"{cascode_w}u", "l": f"{cascode['l']}u", "ng": 1}, xc + cascode_x, y)
            rect("Metal1", drain_x, middle - 0.145, xc + cascode_x + 0.23, middle + 0.145)
            if role not in lone:
                via(1, link_x[drains[role]], middle)
                lowest[link_x[drains[role]]] = (drains[role], middle)
            gate_pad(xc + cascode_gate, y)
            lowest[xc + cascode_gate] = (cascode["gate"], y - 0.40)
            stub(xc + cascode_x + cascode_columns[1] - 0.08, out_x[outputs[role]], middle)
            lowest[out_x[outputs[role]]] = (outputs[role], middle)
        for x, (net, y) in lowest.items():
            channel.drop(x, y, net)

    right = x0 + columns * pitch_x
    if model == "pmos":
        rect("NWell", x0 - 3.0, bottom - 2.0, right, y0 + w + 1.5)
    return right, bottom


def mim(x, y, side):
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


def top_stack(x, y):
    """TopMetal1 down to Metal4 at (x, y)."""
    square("TopMetal1", x, y, 2.0)
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 1.0)
    square("Via4", x, y, 0.19)
    square("Metal4", x, y, 0.29)


def fet(w, l, d, g, s, ng=1, **extra):
    return dict(w=w, l=l, d=d, g=g, s=s, ng=ng, **extra)


def row_length(devices):
    return sum(mos_geometry(device["l"], device["ng"])[2] + 1.6 for device in devices) - 1.6


def row(channel, model, top_y, x0, devices, well="VDDA"):
    """Devices side by side under a tie strip; returns the right end."""
    height = max(device["w"] / device["ng"] for device in devices)
    y = top_y - height - 2.7
    x = x0
    for device in devices:
        x = mos(channel, model, x, y, **device) + 1.6
    right = x - 1.1
    if model == "pmos":
        tap_strip(channel, "ntap", x0 - 2.5, right, y + height + 1.2, well)
        rect("pSD", x0 - 1.2, y - 0.85, right - 0.2, y + height + 0.7)
    else:
        tap_strip(channel, "ptap", x0 - 2.5, right, y + height + 1.2, "VSSA")
    channel.top_y = y - 1.5
    if model == "pmos":
        rect("NWell", x0 - 3.5, channel.bottom() - 2.0, right + 1.5, top_y)
    return right


def centroid_grid(columns, rows):
    """Inner columns x rows with the single unit B at the centre and dummies at the
    inner corners and all round."""
    grid = []
    for row_index in range(rows + 2):
        line = ""
        for column in range(columns + 2):
            inner_row, inner_column = row_index - 1, column - 1
            if not (0 <= inner_row < rows and 0 <= inner_column < columns):
                line += "."
            elif (inner_row, inner_column) == (rows // 2, columns // 2):
                line += "B"
            elif inner_row in (0, rows - 1) and inner_column in (0, columns - 1):
                line += "."
            else:
                line += "A"
        grid.append(line)
    return grid


def label(net, metal, x, y):
    """A pin and its text on Metal1 to Metal4, which names the net in the top cell."""
    rect(f"{metal}.pin", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    for kind in ("text", "pin"):
        top.shapes(layer[f"{metal}.{kind}"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def finish(gds, png):
    import picture

    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    box = top.dbbox()
    print(f"{top.name} {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    picture.save(gds, png, 1000)


def stack(x, y, low, high, size=0.4):
    """Vias from Metal{low} up to Metal{high} at (x, y), with square pads of size on the
    metals between, large enough for their minimum area."""
    for level in range(low, high):
        square(f"Metal{level}", x, y, size)
        square(f"Via{level}", x, y, 0.19)
    square(f"Metal{high}", x, y, size)


def resistor(x, y, w, l, rotation=0):
    """One rhigh segment; unturned, its body runs up from (x, y) with contacts at both ends."""
    return place("rhigh", {"w": f"{w}u", "l": f"{l}u"}, x, y, rotation)

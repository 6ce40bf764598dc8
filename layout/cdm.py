"""Layout of pamtri_cdm (spice/pamtri_cdm.spice) from the IHP SG13G2 PCells.

Writes build/gds/pamtri_cdm.gds and the generated picture doc/cdm_layout.png.
Run with $PYTHON_EXE, which has the klayout module, from the project's root.
"""

from drawing import (Channel, Spines, shared_nets, centroid_grid, column_pitch, fet, finish,
                     label, mim, open_cell, rect, row, row_length, square, top_stack,
                     unit_array, array_nets)

open_cell("pamtri_cdm")

# floorplan, top to bottom
channels = []
rights = []
PORTS = ["VDDA", "VSSA", "ISEN", "IMUL", "VR", "CHG", "CHGB", "DIS", "DISB",
         "PRE", "PREB", "CMP", "QOUT_HV", "BIAS", "CP"]

# charge steering gates over the centre column of the charge mirror, in one channel
# with it, which keeps chgout short
centre = 3.0 + 2 * column_pitch(90, 2)
charge = Channel()
rights.append(row(charge, "pmos", 0.0, centre + 18.5, [
    fet(0.3, 0.5, "CP", "chargeb", "chgout"),
    fet(0.3, 0.5, "VR", "charge", "chgout"),
    fet(0.3, 0.5, "CP", "PREB", "VR"),
]))
rights.append(row(charge, "nmos", 0.0, centre + 2.0, [
    fet(0.3, 0.6, "CP", "charge", "chgout"),
    fet(0.3, 0.6, "VR", "chargeb", "chgout"),
    fet(0.3, 0.6, "CP", "PRE", "VR"),
]))
channels.append(charge)

# charge mirror, 100:1, each unit with its own cascode
mirror = ({"A": "chgtop", "B": "chgmid"}, "ISEN", "VDDA")
cascode = {"l": 2, "w": 2, "gate": "casp", "drains": {"A": "ISEN", "B": "chgout"}}
charge.reserve(array_nets(*mirror, cascode))
# rows of well ties keep every part of the 90 um channels within 20 um of a tie (LU.a)
grid = centroid_grid(3, 35)
for index in (33, 23, 14, 4):
    grid.insert(index, "-" * len(grid[0]))
right, bottom = unit_array(charge, "pmos", 3.0, charge.bottom() - 4.5, 1.5, 90,
                           grid, *mirror, cascode)
rights.append(right)
cursor = bottom - 1.5

# offset diode and the copy into isen in two rows of finger pairs, each row symmetric and
# the second the first's complement, between dummies
def diode_fingers(pairs):
    columns = ["VDDA", "VDDA"]
    for net in pairs:
        columns += [net, "VDDA"]
    return columns + ["VDDA"]


FINGER_W, FINGER_L = 8.5, 28
diodes = Channel()
rights.append(row(diodes, "pmos", cursor, 3.0, [
    fet(12 * FINGER_W, FINGER_L, None, "offsetgate", None, ng=12,
        columns=diode_fingers(["offsetdrain", "ISEN", "offsetdrain", "ISEN", "offsetdrain"]),
        others={0: "VDDA", 11: "VDDA"}),
    fet(4, 4, "BIAS", "BIAS", "VDDA"),
    fet(2, 4, "casn", "BIAS", "VDDA"),
    fet(2, 4, "casp", "casp", "VDDA"),
]))
channels.append(diodes)
cursor = diodes.bottom() - 1.5

copies = Channel()
rights.append(row(copies, "pmos", cursor, 3.0, [
    fet(12 * FINGER_W, FINGER_L, None, "offsetgate", None, ng=12,
        columns=diode_fingers(["ISEN", "offsetdrain", "ISEN", "offsetdrain", "ISEN"]),
        others={0: "VDDA", 11: "VDDA"}),
]))
channels.append(copies)
cursor = copies.bottom() - 1.5

# discharge diode in three rows of half-width fingers, its two-finger copy into dsgin at the
# centre of the middle row, so that the copy sits on the diode's centroid
HALF_W = FINGER_W / 2
outer = ["VDDA", "VDDA"] + ["dsgdrain", "VDDA"] * 4 + ["VDDA"]
middle = ["VDDA", "VDDA", "dsgdrain", "VDDA", "dsgin", "VDDA", "dsgdrain", "VDDA", "VDDA"]
for columns, others, shift in (
        (outer, {0: "VDDA", 9: "VDDA"}, 0.0),
        (middle, {0: "VDDA", 3: "copygate", 4: "copygate", 7: "VDDA"}, FINGER_L + 0.38),
        (outer, {0: "VDDA", 9: "VDDA"}, 0.0)):
    ng = len(columns) - 1
    devices = [fet(ng * HALF_W, FINGER_L, None, "dsggate", None, ng=ng, columns=columns, others=others)]

    # The copy's held gate must not couple to dsgdrain, which swings by a volt when the
    # diode is held: its switch sits at the end of the row and its track above a VDDA one.
    # Beside dsgdrain's track, 42 fF moved the held gate by 56 mv.
    if "copygate" in others.values():
        devices.append(fet(0.3, 0.5, "copygate", "holddsg", "dsggate"))
    channel = Channel(first=["copygate", "VDDA"])
    rights.append(row(channel, "pmos", cursor, 3.0 + shift, devices))
    channels.append(channel)
    cursor = channel.bottom() - 1.5
edge = max(rights)

# comparator and logic, p side, at the right so that their tracks to the spines are short
logic_p = Channel()
logic_p_devices = [
    fet(8, 4, "tail", "BIAS", "VDDA", ng=2),
    fet(4, 2, "mirror", "mirror", "VDDA"),
    fet(4, 2, "stage", "mirror", "VDDA"),
    fet(1, 0.5, "sharp", "stage", "VDDA"),
    fet(2, 0.5, "CMP", "sharp", "VDDA"),
    fet(1, 0.5, "chgbar", "CHG", "VDDA"),
    fet(1, 0.5, "enablemid", "CHGB", "VDDA"),
    fet(1, 0.5, "charge", "chgbar", "enablemid"),
    fet(1, 0.5, "chargeb", "charge", "VDDA"),
    fet(1, 0.5, "resetmid", "DISB", "VDDA"),
    fet(1, 0.5, "reset", "CMP", "resetmid"),
    fet(1, 0.5, "armedmid", "reset", "VDDA"),
    fet(1, 0.5, "armed", "armedb", "armedmid"),
    fet(1, 0.5, "armedbmid", "DISB", "VDDA"),
    fet(1, 0.5, "armedb", "armed", "armedbmid"),
    fet(0.5, 0.5, "dischargeb", "DIS", "VDDA"),
    fet(0.5, 0.5, "dischargeb", "armed", "VDDA"),
    fet(0.5, 0.5, "dischargeb", "CMP", "VDDA"),
    fet(2, 0.5, "discharge", "dischargeb", "VDDA"),
    fet(2, 0.5, "QOUT_HV", "dischargeb", "VDDA"),
    fet(2, 0.5, "offsetdrain", "holdoffset", "IMUL"),
    fet(0.3, 0.5, "offsetgate", "holdoffset", "IMUL"),
    fet(2, 0.5, "dsgdrain", "holddsg", "IMUL"),
    fet(0.3, 0.5, "dsggate", "holddsg", "IMUL"),
    fet(1, 0.5, "disbar", "DIS", "VDDA"),
    fet(1, 0.5, "disbbar", "DISB", "VDDA"),
    fet(1, 0.5, "holdoffsetmid", "DISB", "VDDA"),
    fet(1, 0.5, "holdoffset", "disbar", "holdoffsetmid"),
    fet(1, 0.5, "holddsgmid", "DIS", "VDDA"),
    fet(1, 0.5, "holddsg", "disbbar", "holddsgmid"),
]
rights.append(row(logic_p, "pmos", cursor, edge - row_length(logic_p_devices), logic_p_devices))
channels.append(logic_p)
cursor = logic_p.bottom() - 3.0

# comparator input pair in its own well on the tail, interdigitated as A B B A
pair = Channel()
pair_devices = [
    fet(40, 1, None, "CP", None, ng=8,
        columns=["tail", "left", "tail", "right", "tail", "right", "tail", "left", "tail"],
        others={2: "VR", 3: "VR", 4: "VR", 5: "VR"}),
]
rights.append(row(pair, "pmos", cursor, edge - row_length(pair_devices), pair_devices, well="tail"))
channels.append(pair)
cursor = pair.bottom() - 4.0

# comparator and logic, n side
logic_n = Channel()
logic_n_devices = [
    fet(1, 4, "casn", "casn", "VSSA"),
    fet(1, 4, "casp", "casn", "VSSA"),
    fet(2, 4, "left", "left", "VSSA"),
    fet(2, 4, "right", "right", "VSSA"),
    fet(2.1, 4, "left", "right", "VSSA"),
    fet(2.1, 4, "right", "left", "VSSA"),
    fet(2, 4, "stage", "left", "VSSA"),
    fet(2, 4, "mirror", "right", "VSSA"),
    fet(0.5, 0.6, "sharp", "stage", "VSSA"),
    fet(1, 0.6, "CMP", "sharp", "VSSA"),
    fet(0.5, 0.6, "chgbar", "CHG", "VSSA"),
    fet(0.5, 0.6, "charge", "CHGB", "VSSA"),
    fet(0.5, 0.6, "charge", "chgbar", "VSSA"),
    fet(0.5, 0.6, "chargeb", "charge", "VSSA"),
    fet(0.5, 0.6, "reset", "DISB", "VSSA"),
    fet(0.5, 0.6, "reset", "CMP", "VSSA"),
    fet(0.5, 0.6, "armed", "reset", "VSSA"),
    fet(0.5, 0.6, "armed", "armedb", "VSSA"),
    fet(0.5, 0.6, "armedb", "DISB", "VSSA"),
    fet(0.5, 0.6, "armedb", "armed", "VSSA"),
    fet(1, 0.6, "dischargeb", "DIS", "gatemid1"),
    fet(1, 0.6, "gatemid1", "armed", "gatemid2"),
    fet(1, 0.6, "gatemid2", "CMP", "VSSA"),
    fet(1, 0.6, "discharge", "dischargeb", "VSSA"),
    fet(1, 0.6, "QOUT_HV", "dischargeb", "VSSA"),
    fet(0.5, 0.6, "disbar", "DIS", "VSSA"),
    fet(0.5, 0.6, "disbbar", "DISB", "VSSA"),
    fet(0.5, 0.6, "holdoffset", "disbar", "VSSA"),
    fet(0.5, 0.6, "holdoffset", "DISB", "VSSA"),
    fet(0.5, 0.6, "holddsg", "disbbar", "VSSA"),
    fet(0.5, 0.6, "holddsg", "DIS", "VSSA"),
]
rights.append(row(logic_n, "nmos", cursor, edge - row_length(logic_n_devices), logic_n_devices))
channels.append(logic_n)
cursor = logic_n.bottom() - 1.5

# discharge steering gates over the centre column of the discharge mirror, in one
# channel with it, which keeps dsgout short
centre = 3.0 + 0.4 * column_pitch(100, 5)
discharge = Channel()
rights.append(row(discharge, "pmos", cursor, centre + 1.5, [
    fet(0.3, 0.5, "CP", "dischargeb", "dsgout"),
    fet(0.3, 0.5, "VR", "discharge", "dsgout"),
]))
rights.append(row(discharge, "nmos", cursor, centre + 13.0, [
    fet(0.3, 0.6, "CP", "discharge", "dsgout"),
    fet(0.3, 0.6, "VR", "dischargeb", "dsgout"),
]))
channels.append(discharge)

# discharge mirror, 20:1, each unit with its own cascode
mirror = ({"A": "dsgbot", "B": "dsgmid"}, "dsgin", "VSSA")
cascode = {"l": 5, "gate": "casn", "drains": {"A": "dsgin", "B": "dsgout"}}
discharge.reserve(array_nets(*mirror, cascode))
right, bottom = unit_array(discharge, "nmos", 3.0, discharge.bottom() - 3.0, 1, 100,
                           ["."] + ["A"] * 10 + ["B"] + ["A"] * 10 + ["."], *mirror, cascode)
rights.append(right)
floor = bottom - 3.0

# every transistor is hv
rect("ThickGateOx", -1.0, floor, max(rights) + 1.0, 1.0)

# spines for nets that leave their channel
spine_nets = shared_nets(channels, PORTS)
spine_nets += ["stage"] if "stage" not in spine_nets else []
spines = Spines(max(rights) + 4.0, spine_nets)
for channel in channels:
    channel.draw(spines)

# sampling capacitor, four plates under the kit's largest mim, in a column
PLATE = 57.7
cap_x = spines.x(spine_nets[-1]) + 8.0
plates = [-3.0 - (index + 1) * (PLATE + 1.0) + 1.0 for index in range(4)]
for y in plates:
    mim(cap_x, y, PLATE)
inset = 0.55
for y in plates[1:]:
    rect("TopMetal1", cap_x + PLATE / 2 - 2.0, y + PLATE - inset - 1.0,
         cap_x + PLATE / 2 + 2.0, y + PLATE + 1.0 + inset + 1.0)

cp_y = plates[1] + PLATE / 2
rect("TopMetal1", spines.x("CP") - 1.0, cp_y - 1.5, cap_x + inset + 1.0, cp_y + 1.5)
top_stack(spines.x("CP"), cp_y)
spines.reach("CP", cp_y)

ground_y = plates[2] + PLATE + 0.5
rect("Metal5", spines.x("VSSA") - 0.6, ground_y - 1.0, cap_x, ground_y + 1.0)
for offset in (-0.5, 0.0, 0.5):
    square("Via4", spines.x("VSSA"), ground_y + offset, 0.19)
rect("Metal4", spines.x("VSSA") - 0.2, ground_y - 0.8, spines.x("VSSA") + 0.2, ground_y + 0.8)
spines.reach("VSSA", ground_y)

# second stage slew capacitor of the comparator
stage_x, stage_y = cap_x, plates[-1] - 16.0
mim(stage_x, stage_y, 6)
rect("TopMetal1", spines.x("stage") - 1.0, stage_y + 2.0, stage_x + inset + 1.5, stage_y + 4.0)
top_stack(spines.x("stage"), stage_y + 3.0)
spines.reach("stage", stage_y + 3.0)
rect("Metal5", spines.x("VSSA") - 0.6, stage_y - 0.6, stage_x, stage_y + 0.4)
square("Via4", spines.x("VSSA"), stage_y - 0.1, 0.19)
square("Metal4", spines.x("VSSA"), stage_y - 0.1, 0.4)
spines.reach("VSSA", stage_y - 0.1)

spines.draw()

# port labels at the top of their spines
for net in PORTS:
    label(net, "Metal4", spines.x(net), spines.ends[net][1])

finish("build/gds/pamtri_cdm.gds", "doc/cdm_layout.png")

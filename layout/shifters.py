"""Single-finger devices of either oxide in rows with their ties, shared by the level shifter
layouts, which mix lv and hv devices in one cell."""

from drawing import mos_geometry, place, poly_contact, rect, snap, tap_strip, via

rights = []
thick = []


def fet(w, l, d, g, s, mirrored=False):
    return dict(w=w, l=l, d=d, g=g, s=s, mirrored=mirrored)


def transistor(channel, pcell, x, y, w, l, d, g, s, mirrored=False):
    """One finger of any kit MOS, gate contacted on the left under the device, source on
    the left unless mirrored."""
    width = snap(w)
    place(pcell, {"w": f"{width:.3f}u", "l": f"{l}u", "ng": 1}, x, y)
    columns, fingers, length = mos_geometry(l, 1)
    for column_x, net in zip(columns, (d, s) if mirrored else (s, d)):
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

"""Magic's netlist of a drawn block that has isolated p-wells, with an isolbox for each well.

Magic extracts the devices and the wiring capacitance of the flattened layout but has no
isolbox device, so each well that the kit's isolbox PCell drew (nBuLay, Recog.diode and its
isolbox text) is added as one, sized as drawn, on the nets that Magic finds on its p-well, its
n-well ring and the substrate. Those nets are printed for each well and repeated at the head
of the netlist. The ports are the schematic's, in its order.

    python3 layout/extract.py build/gds/pamtri_ctat.gds spice/pamtri_ctat.spice build/extracted/pamtri_ctat.spice
"""

import os
import re
import subprocess
import sys

import klayout.db as db

NWELL, NBULAY, RECOG, TEXT = (31, 0), (32, 0), (99, 31), (63, 0)
MAGICRC = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")


def schematic_ports(path, cell):
    text = re.sub(r"\n\+", " ", open(path).read())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    return [word for word in match.group(1).split() if "=" not in word]


def flatten(gds, cell, target):
    """The top cell flattened, keeping only its own texts, which name the nets."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    wells = isolated_wells(layout, top)
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    layout.write(target)
    return wells


def isolated_wells(layout, top):
    """(box of the ring's outside, box of the p-well inside) in um, for each isolbox drawn."""
    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(*number)))

    names = db.Texts(top.begin_shapes_rec(layout.layer(*TEXT))).with_text("isolbox", False)
    marked = region(RECOG).interacting(region(NBULAY)).interacting(names)
    wells = []
    for ring in region(NWELL).interacting(marked).each_merged():
        holes = db.Region(ring).holes()
        if holes.is_empty():
            raise SystemExit(f"the n-well at {ring.bbox().to_dtype(layout.dbu)} is no ring")
        wells.append((ring.bbox().to_dtype(layout.dbu), holes.bbox().to_dtype(layout.dbu)))
    return sorted(wells, key=lambda pair: (pair[0].left, -pair[0].top))


def magic(folder, cell, wells):
    """Extract the flat layout and ask Magic for the net of each well and of its ring."""
    probes = []
    for index, (outside, inside) in enumerate(wells):
        probes.append(f"box {inside.left + 0.5}um {inside.bottom + 0.5}um {inside.right - 0.5}um {inside.top - 0.5}um\n"
                      f"select area pwell\nputs \"WELL {index} [lindex [getnode] 0]\"\n"
                      f"box {outside.left + 0.05}um {outside.center().y}um {outside.left + 0.15}um {outside.center().y + 0.1}um\n"
                      f"select area nwell\nputs \"RING {index} [lindex [getnode] 0]\"\n")
    script = (f"crashbackups stop\ndrc off\ngds read flat.gds\nload {cell}\nselect top cell\nexpand\n"
              "extract do local\nextract no resistance\nextract do aliases\nextract all\n"
              "ext2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\next2spice cthresh 0\n"
              f"ext2spice -o magic.spice\n{''.join(probes)}quit -noprompt\n")
    with open(os.path.join(folder, "extract.tcl"), "w") as out:
        out.write(script)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "extract.log"), "w") as out:
        out.write(run.stdout + run.stderr)
    found = dict(((kind, int(index)), net) for kind, index, net in
                 re.findall(r"^(WELL|RING) (\d+) (\S+)$", run.stdout, re.M))
    if len(found) != 2 * len(wells):
        raise SystemExit(f"Magic named {len(found)} of the {2 * len(wells)} well nets; see {folder}/extract.log")
    substrate = re.search(r'^substrate "([^"]+)"', open(os.path.join(folder, f"{cell}.ext")).read(), re.M)
    return found, substrate.group(1) if substrate else "VSSA"


def node(name):
    return re.sub(r"\W", "_", name.rstrip("#").replace("-", "n"))


def main(gds, schematic, target):
    cell = os.path.splitext(os.path.basename(target))[0]
    folder = os.path.join(os.path.dirname(target), cell)
    os.makedirs(folder, exist_ok=True)
    wells = flatten(gds, cell, os.path.join(folder, "flat.gds"))
    nets, substrate = magic(folder, cell, wells)

    text = re.sub(r"\n\+", " ", open(os.path.join(folder, "magic.spice")).read())
    body = []
    for line in text.splitlines():
        fields = line.split(" $ ")[0].split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends", ".end"):
            continue
        terminals = [node(word) if "=" not in word and index and not re.fullmatch(r"[-+.\deE]+[fpnum]?", word)
                     else word for index, word in enumerate(fields)]
        if re.search(r"\bsg13_\w\w_[np]mos\b", line):
            terminals.append("pre_layout=0")
        body.append(" ".join(terminals))
    rings = []
    for index, (outside, _) in enumerate(wells):
        well, ring = node(nets['WELL', index]), node(nets['RING', index])
        body.append(f"Xisolbox{index} {well} {ring} {node(substrate)} isolbox "
                    f"w={outside.height():.6g}u l={outside.width():.6g}u")
        rings.append(f"isolbox {index} at ({outside.left:.6g}, {outside.bottom:.6g}) um: p-well {well}, "
                     f"n-well ring {ring}, substrate {node(substrate)}")

    ports = schematic_ports(schematic, cell)

    # resistor bodies and other metal that only capacitors reach are tied off as signoff does,
    # so that this netlist also runs unmerged
    wired = set(ports)
    for line in body:
        fields = line.split()
        if fields[0][0] in "Xx":
            wired.update(word for word in fields[1:] if "=" not in word)
    loose = sorted({word for line in body if line[0] in "Cc" for word in line.split()[1:3]} - wired)
    body += [f"Rfloat{index} {name} 0 1e15" for index, name in enumerate(loose)]
    with open(target, "w") as out:
        out.write(f"* {cell}, extracted by layout/extract.py: Magic's devices and wiring, an isolbox for each drawn well\n")
        out.write("".join(f"* {line}\n" for line in rings))
        out.write(f".subckt {cell} {' '.join(ports)}\n" + "\n".join(body) + f"\n.ends {cell}\n")
    print(f"{target}: {len(body) - len(wells) - len(loose)} elements from Magic, {len(wells)} isolbox, "
          f"{len(loose)} floating nodes tied off")
    print("\n".join(rings))


if __name__ == "__main__":
    main(*sys.argv[1:])

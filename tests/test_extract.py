"""Tests of layout/extract.py on the drawn CTAT generator: the nets found on each isolbox."""

import os
import re
import subprocess
import sys
import tempfile

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
failed = 0


def check(name, condition):
    global failed
    print(("ok   " if condition else "FAIL ") + name)
    failed += not condition


gds = os.path.join(root, "build/gds/pamtri_ctat.gds")
schematic = os.path.join(root, "spice/pamtri_ctat.spice")
with tempfile.TemporaryDirectory() as folder:
    target = os.path.join(folder, "pamtri_ctat.spice")
    run = subprocess.run([sys.executable, os.path.join(root, "layout/extract.py"), gds, schematic, target],
                         capture_output=True, text=True)
    check("extract runs", run.returncode == 0)
    netlist = open(target).read() if run.returncode == 0 else ""

# stated as (well, ring, substrate), in the printed output and at the head of the netlist
pattern = r"^\*? ?isolbox \d+ at \([^)]*\) um: p-well (\S+), n-well ring (\S+), substrate (\S+)$"
printed = re.findall(pattern, run.stdout, re.M)
written = re.findall(pattern, netlist, re.M)
devices = re.findall(r"^Xisolbox\d+ (\S+) (\S+) (\S+) isolbox", netlist, re.M)
drawn = re.findall(r"^xiso\d+ (\S+) (\S+) (\S+) isolbox", open(schematic).read(), re.M | re.I)

check("two wells stated", len(printed) == 2)
check("the netlist states the same nets", written == printed)
check("the isolbox devices sit on the stated nets", sorted(devices) == sorted(printed))
check("rings on STACK and MID2", sorted(ring for _, ring, _ in printed) == ["MID2", "STACK"])
check("each well has the ring of the schematic's isolbox", sorted(printed) == sorted(drawn))
check("both wells above the substrate VSSA", {substrate for _, _, substrate in printed} == {"VSSA"})
if failed:
    print(run.stdout + run.stderr)
sys.exit(1 if failed else 0)

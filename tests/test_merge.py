"""Tests of layout/merge.py on a small Magic netlist in tests/cases."""

import os
import subprocess
import sys
import tempfile

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
failed = 0


def check(name, condition):
    global failed
    print(("ok   " if condition else "FAIL ") + name)
    failed += not condition


with tempfile.TemporaryDirectory() as folder:
    target = os.path.join(folder, "block.merged.spice")
    run = subprocess.run([sys.executable, os.path.join(root, "layout/merge.py"),
                          os.path.join(root, "tests/cases/merge_block.spice"), target],
                         capture_output=True, text=True)
    check("merge runs", run.returncode == 0)
    lines = open(target).read().splitlines() if run.returncode == 0 else []

devices = [line.split() for line in lines if line.startswith("X")]
transistors = [fields for fields in devices if "sg13_hv_nmos" in fields]
resistors = [fields for fields in devices if "rhigh" in fields]
capacitors = [fields for fields in devices if "cap_cmim" in fields]
wiring = [line for line in lines if line.startswith("C")]

check("parallel transistors become one with m=2", len(transistors) == 1 and "m=2" in transistors[0])
check("the reversed finger keeps the first orientation", transistors and transistors[0][1:5] == ["A", "G", "VSS", "VSS"])
check("junctions are summed and shared out", transistors and "ad=1e-12" in transistors[0] and "as=2.5e-12" in transistors[0])
check("the shorted dummy is dropped", len(transistors) == 1)
check("series resistors are kept as drawn", len(resistors) == 2)
check("parallel capacitors become one with m=2", len(capacitors) == 1 and "m=2" in capacitors[0])
check("device names are unique", len({fields[0] for fields in devices}) == len(devices))
check("the resistor body and its capacitors are dropped",
      not any("net_body" in line for line in lines) and wiring == ["Cw0 A VSS 1e-15"])
sys.exit(1 if failed else 0)

Pamtri conversion at mid-scale, whole circuit, with the stdcell clock chain toggling on VDDL
.include bench/clock_tree.spice
.include bench/conversion_frames.spice

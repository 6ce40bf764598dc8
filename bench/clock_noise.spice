Pamtri discarded and first valid frame with the stdcell clock chain toggling on VDDL
.include bench/clock_tree.spice
.include bench/clock_frames.spice

Pamtri conversion at mid-scale, whole circuit
.include bench/conversion_frames.spice

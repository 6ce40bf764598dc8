Pamtri discarded and first valid frame without the clock chain, grounds joined as with it
.include bench/clock_frames.spice

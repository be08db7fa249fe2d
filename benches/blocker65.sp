* blocker65: 1 dB desensitization by a blocker 65 MHz above a 3.5 GHz tone
* The IFs lie 6.5 bins apart in 100 ns, half a bin off whole cycles, so the
* window is Blackman-Harris (main lobe 4 bins) rather than coherent, which
* would take 200 ns.
.param fblk = 3.565g
.control
set window_length = 100e-9
set window_taper = 1
set first_level = 0
.endc
.include benches/blocker.inc
.end

* blocker: 1 dB desensitization by a blocker 130 MHz above a 3.5 GHz tone
* The IFs lie 6.5 bins apart in 50 ns, outside the 4-bin main lobe of a
* Blackman-Harris window, which costs three quarters of the 100 ns coherent
* window's simulation.
.param fblk = 3.63g
.control
set window_length = 50e-9
set window_taper = 1
.endc
.include benches/blocker.inc
.end

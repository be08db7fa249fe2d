* blocker65: 1 dB desensitization by a blocker 65 MHz above a 3.5 GHz tone
* The window holds whole cycles of the tone, the blocker and both of their IFs
* after 60 ns of filter settling.
.param fblk = 3.565g
.control
set window_end = 260n
.endc
.include benches/blocker.inc
.end

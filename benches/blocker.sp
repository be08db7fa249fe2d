* blocker: 1 dB desensitization by a blocker 130 MHz above a 3.5 GHz tone
* The products 2 fb - 3 fLO and 2 fRF - 2 fb + fLO fall 40 MHz from the tone
* IF. In 100 ns they lie 4 bins off, on the first null of the Blackman-Harris
* window. A 50 ns window had them inside its main lobe, where they beat with
* the tone and read as up to 2 dB of desensitization.
.param fblk = 3.63g
.control
set window_length = 100e-9
set window_taper = 1
set first_level = 0
.endc
.include benches/blocker.inc
.end

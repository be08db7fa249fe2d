* frontend: whole IP into the acoustic filter models, 3.5 GHz at -30 dBm
.include benches/ip.inc

* RF source, 50 ohm, -30 dBm available
vrf    rfsrc  0     sin(0 20m 3.5g)
rrf    rfsrc  rfs   50
vrfin  rfs    rf    0

* acoustic filters into 200 ohm
xfi    ifip   ifin  oip oin bvd_filter
rli    oip    oin   200
xfq    ifqp   ifqn  oqp oqn bvd_filter
rlq    oqp    oqn   200

.control
set wr_singlescale
set wr_vecnames
save v(rfsrc) v(rf) i(vrfin) v(oip) v(oin) v(oqp) v(oqn) v(vddlo) i(vddlo)
* 100 ns of settling to 0.02 dB, then a 10 ns window of whole cycles
* Steps of at most 4 ps read the loss 0.008 dB, S11 0.03 dB and LO power
* 0.02 mW higher and the image rejection 59 in place of 64 dB, against 2 ps
* steps at tt, for 0.6 of the run time.
tran 1p 110n 99n 4p
wrdata rec.txt v(rfsrc) v(rf) i(vrfin) v(oip) v(oin) v(oqp) v(oqn) v(vddlo) i(vddlo)
.endc
.end

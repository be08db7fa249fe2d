* match: S11 into the acoustic filter models, then into 200 ohm resistors
.include benches/ip.inc

* RF source, 50 ohm, -30 dBm available
vrf    rfsrc  0     sin(0 20m 3.5g)
rrf    rfsrc  rfs   50
vrfin  rfs    rf    0

* load selection
* Each IF port meets its filter or its resistor through 1 mohm, the other
* through 1 Gohm, so one netlist serves both runs.
.param load_filter = 1
.param rfilter = {load_filter > 0.5 ? 1e-3 : 1e9}
.param rresist = {load_filter > 0.5 ? 1e9 : 1e-3}
rsfip  ifip   fip   {rfilter}
rsfin  ifin   fin   {rfilter}
rsfqp  ifqp   fqp   {rfilter}
rsfqn  ifqn   fqn   {rfilter}
xfi    fip    fin   oip oin bvd_filter
rli    oip    oin   200
xfq    fqp    fqn   oqp oqn bvd_filter
rlq    oqp    oqn   200
rsrip  ifip   rip   {rresist}
rsrin  ifin   rin   {rresist}
rsrqp  ifqp   rqp   {rresist}
rsrqn  ifqn   rqn   {rresist}
rri    rip    rin   200
rrq    rqp    rqn   200

.control
set wr_singlescale
set wr_vecnames
save v(rfsrc) v(rf) i(vrfin) v(oip) v(oin) v(oqp) v(oqn) v(vddlo) i(vddlo)

* steps as in the frontend testbench
tran 1p 110n 99n 4p
wrdata rec_filter.txt v(rfsrc) v(rf) i(vrfin) v(oip) v(oin) v(oqp) v(oqn) v(vddlo) i(vddlo)

alterparam load_filter = 0
reset
tran 1p 110n 99n 4p
wrdata rec_resistor.txt v(rfsrc) v(rf) i(vrfin) v(oip) v(oin) v(oqp) v(oqn) v(vddlo) i(vddlo)
.endc
.end

* stability: whole IP with the clock held, for the loop gain of the bias
* ============================================================================
* stability.sp  whole IP at its operating point, clock held
* ============================================================================
* mfe.bench_stability breaks the bias loop in a copy of the cells and adds
* the .control of the AC sweep.
.include spice/mfe_top.spice
.include benches/bvd_filter.spice

* supplies
vdd    vdd    0 {vdd}
vddlo  vddlo  0 {vdd}

* clock pins and RF input, 50 ohm each, no drive
rckp   ckp    0 50
rckn   ckn    0 50
rrf    rf     0 50

* trim code 16
vt0    t0     0 0
vt1    t1     0 0
vt2    t2     0 0
vt3    t3     0 0
vt4    t4     0 {vdd}

* acoustic filters into 200 ohm
xfi    ifip   ifin  oip oin bvd_filter
rli    oip    oin   200
xfq    ifqp   ifqn  oqp oqn bvd_filter
rlq    oqp    oqn   200

xdut   rf ckp ckn ifip ifin ifqp ifqn t0 t1 t2 t3 t4 vdd vddlo 0 mfe_top
.end

* bias start-up testbench: whole IP from a fast or a slow supply ramp, clock held
* ============================================================================
* bias_startup.sp  bias start-up from a supply ramp, clock held
* ============================================================================
.include spice/mfe_top.spice

* ----------------------------------------------------------------------------
* supplies, 0 to vdd in bias_ramp from 1 ns
* ----------------------------------------------------------------------------
* bias_ramp is 1 ns for the fast ramp and 100 us for the slow one
.param bias_ramp = 1n
vdd    vdd    0 pwl(0 0 1n 0 {1e-9 + bias_ramp} {vdd})
vddlo  vddlo  0 pwl(0 0 1n 0 {1e-9 + bias_ramp} {vdd})

* The ramp is held on a source, because .control can't read a parameter.
vramp  ramp   0 dc {bias_ramp}

* ----------------------------------------------------------------------------
* clock held, RF port terminated
* ----------------------------------------------------------------------------
rckp   ckp    0 50
rckn   ckn    0 50
rrf    rf     0 50

* ----------------------------------------------------------------------------
* IP at trim code 16
* ----------------------------------------------------------------------------
* t4 is tied to vdd, so the high trim pin rises with the supply
xdut   rf ckp ckn ifip ifin ifqp ifqn 0 0 0 0 vdd vdd vddlo 0 mfe_top

.control
set num_threads=1
save v(vdd) v(vddlo) v(xdut.nbias) v(xdut.xvcm.vcm)

* run length and step from the ramp
* Each run goes on 4 us after its ramp, because vcm settles about 1 us after
* a fast ramp while its feeds charge the RF DC block and the centre taps.
* Steps of ramp/4000, at least 0.5 ns, read nbias within 0.01 ns of 20 ps
* steps at tt.
let ramp     = @vramp[dc]
let stop     = 1e-9 + 1.2*ramp + 4e-6
let max_step = ramp/4000
if max_step < 0.5e-9
  let max_step = 0.5e-9
end
let step     = max_step/4

tran $&step $&stop 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt v(vdd) v(vddlo) v(xdut.nbias) v(xdut.xvcm.vcm)
.endc
.end

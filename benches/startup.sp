* startup testbench: LO path with both supplies ramped, clock running
* ============================================================================
* startup.sp  LO path start-up from a 10 ns supply ramp
* ============================================================================
.include spice/mfe_core.spice

* ----------------------------------------------------------------------------
* supplies, 0 to vdd in 10 ns from 2 ns
* ----------------------------------------------------------------------------
vdd   vdd   0 pwl(0 0 2n 0 12n {vdd})
vddlo vddlo 0 pwl(0 0 2n 0 12n {vdd})
xbias vcm nbias vdd vddlo 0 mfe_bias
cvcm  vcm 0 10p

* ----------------------------------------------------------------------------
* clock from time zero, 0.3 V peak open-circuit per side
* ----------------------------------------------------------------------------
vclkp sourcep 0 sin(0  0.3 3.8g)
vclkn sourcen 0 sin(0 -0.3 3.8g)
rclkp sourcep padp 50
rclkn sourcen padn 50
xdcp  padp ckp cap_cmim w=25.8u l=25.8u
xdcn  padn ckn cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* divider, pulse block and switches
* ----------------------------------------------------------------------------
xdiv  ckp ckn ip in qp qn nbias vddlo 0 mfe_divider
xcore rf if0 if1 if2 if3 ip in qp qn vddlo 0 mfe_core
rrf   rf  vcm 50
rif0  if0 vcm 50
rif1  if1 vcm 50
rif2  if2 vcm 50
rif3  if3 vcm 50

.control
set num_threads=1
save v(vddlo) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3)

* The record starts at zero, so the ramp start stays in it.
* Steps of at most 4 ps read the start-up at tt within 0.01 ns of 2 ps steps.
tran 1p 54n 0 4p
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vddlo) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3)
.endc
.end

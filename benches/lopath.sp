* lopath testbench: divider, bias and core from the 3.8 GHz clock
* ============================================================================
* lopath.sp  LO path from the clock pins to the switch gates
* ============================================================================
.include spice/mfe_core.spice

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
* vddlo_apart = -1 or 1 puts vddlo 0.12 V below or above vdd, both supplies
* kept within 1.08 to 1.32 V
.param vddlo_apart = 0
.param bias_shift  = {vddlo_apart < 0 ? (vdd < 1.15 ? 0.12 : 0) : (vddlo_apart > 0 ? (vdd < 1.15 ? 0 : -0.12) : 0)}
.param lo_shift    = {vddlo_apart < 0 ? (vdd < 1.15 ? 0 : -0.12) : (vddlo_apart > 0 ? (vdd < 1.15 ? 0.12 : 0) : 0)}
vdd   vdd   0 {vdd + bias_shift}
vddlo vddlo 0 {vdd + lo_shift}
xbias vcm nbias vdd vddlo 0 mfe_bias
cvcm  vcm 0 10p

* ----------------------------------------------------------------------------
* clock, 0.3 V peak open-circuit per side, through the on-chip DC blocks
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

* switch ports, 50 ohm to a copy of vcm
* Through 50 ohm the gate kick-back pulls vcm down by 56 mV at tt, and it has
* not recovered after 16 ns. In the IP the ports reach vcm through 5 and
* 20 kohm feeds.
evcm  vterm 0 vcm 0 1
rrf   rf  vterm 50
rif0  if0 vterm 50
rif1  if1 vterm 50
rif2  if2 vterm 50
rif3  if3 vterm 50

* ----------------------------------------------------------------------------
* switch replica for the conduction level, gate low through the transient
* ----------------------------------------------------------------------------
vrs   rs  0  0.25
vrd   rd  rs 10m
vrg   rg  0  0
xrsw  rd  rg rs 0 sg13_lv_nmos w=175u l=0.13u ng=70

.control
set num_threads=1
save v(vcm) v(vddlo) i(vddlo) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3) v(rg) v(rs) i(vrd)

* operating point
op
let vcm_v = v(vcm)
if vcm_v < 0.05 or vcm_v > 0.6
  echo "error: vcm $&vcm_v V, operating point not converged"
  quit 1
end

* Settle for 6 ns, then keep five whole LO cycles.
* From 6 ns on, the gap and edge move by under 0.01 ps and the window and peak
* by under 0.01% at tt and ss_cold, and five cycles read them as eight do.
* Steps of at most 3 ps read the gap within 0.05 ps, the window within 0.02%,
* the edge within 0.2 ps and the peak within 0.1% of 2 ps steps at tt and
* ss_cold, and the edge and window on the slow side.
tran 0.5p 8.7n 6n 3p
set wr_singlescale
set wr_vecnames
wrdata lopath.txt v(vddlo) i(vddlo) v(vcm) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3)

* Ron of one switch against its gate, source at the mean vcm of the run
let vcm_mean = mean(v(vcm))
let gate_top = mean(v(vddlo)) + 0.1
alter vrs dc = vcm_mean
dc vrg 0 $&gate_top 2m
let gate_source = v(rg) - v(rs)
let ron = 10m/abs(i(vrd))
wrdata ron.txt gate_source ron
.endc
.end

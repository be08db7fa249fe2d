* divider duty, quadrature and supply current at 3.8 GHz
* ============================================================================
* divider.sp  LO divider testbench with NAND2-sized loads
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vddlo  vddlo  0 {vdd}
vload  vload  0 {vdd}
xbias  vcm nbias vdd vddlo 0 mfe_bias
cvcm   vcm 0 10p

* ----------------------------------------------------------------------------
* Clock source, 0.3 V peak open-circuit per side
* ----------------------------------------------------------------------------
vclkp  sourcep 0 sin(0  0.3 3.8g)
vclkn  sourcen 0 sin(0 -0.3 3.8g)
rclkp  sourcep padp 50
rclkn  sourcen padn 50
xdcp   padp ckp cap_cmim w=25.8u l=25.8u
xdcn   padn ckn cap_cmim w=25.8u l=25.8u

xdivider ckp ckn ip in qp qn nbias vddlo 0 mfe_divider

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* One NAND2 input per phase, as an inverter of the same gate area, on its own
* supply so that i(vddlo) holds the divider alone.
xlipn  lip ip vload 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xlipp  lip ip vload vload sg13_lv_pmos w=4u l=0.13u ng=2
xlinn  lin in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xlinp  lin in vload vload sg13_lv_pmos w=4u l=0.13u ng=2
xlqpn  lqp qp 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xlqpp  lqp qp vload vload sg13_lv_pmos w=4u l=0.13u ng=2
xlqnn  lqn qn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xlqnp  lqn qn vload vload sg13_lv_pmos w=4u l=0.13u ng=2

* wire
cwip   ip  0 5f
cwin   in  0 5f
cwqp   qp  0 5f
cwqn   qn  0 5f

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) v(vddlo) i(vddlo) v(xdivider.bias_in)

* operating point
op
let bias_in_v = v(xdivider.bias_in)
if bias_in_v < 0.3
  echo "error: input common mode $&bias_in_v V, operating point not converged"
  quit 1
end

* settle for 10 ns, then measure over eight LO cycles
tran 1p 15n 0 1p
let half = v(vddlo)[0]/2
meas tran start_i when v(ip)=$&half rise=1 td=10n
let cycles = 8
let sum_high_i = 0
let sum_high_q = 0
let sum_delay = 0
let k = 1
while k <= cycles
  meas tran rise_i when v(ip)=$&half rise=$&k td=$&start_i
  meas tran fall_i when v(ip)=$&half fall=$&k td=$&start_i
  meas tran rise_q when v(qp)=$&half rise=$&k td=$&start_i
  meas tran fall_q when v(qp)=$&half fall=$&k td=$&start_i
  let sum_high_i = sum_high_i + fall_i - rise_i
  let sum_high_q = sum_high_q + fall_q - rise_q
  let sum_delay = sum_delay + rise_q - rise_i + fall_q - fall_i
  unlet rise_i fall_i rise_q fall_q
  let k = k + 1
end
let last = cycles + 1
meas tran stop_i when v(ip)=$&half rise=$&last td=$&start_i
let period = (stop_i - start_i)/cycles

* A cycle that is not the LO period means the divider is not dividing.
if abs(period - 526.3e-12) > 5e-12
  echo "error: LO period $&period s"
  quit 1
end

* rail-to-rail check over the same window
meas tran ip_max max v(ip) from=$&start_i to=$&stop_i
meas tran ip_min min v(ip) from=$&start_i to=$&stop_i
meas tran qp_max max v(qp) from=$&start_i to=$&stop_i
meas tran qp_min min v(qp) from=$&start_i to=$&stop_i
let full = v(vddlo)[0] - 0.05
if ip_max < full or qp_max < full or ip_min > 0.05 or qp_min > 0.05
  echo "error: outputs not rail to rail"
  quit 1
end

meas tran i_mean avg i(vddlo) from=$&start_i to=$&stop_i
let duty_i_pct = 100*sum_high_i/(cycles*period)
let duty_q_pct = 100*sum_high_q/(cycles*period)
let quad_err_deg = 360*(sum_delay/(2*cycles) - period/4)/period
let quad_err_abs_deg = abs(quad_err_deg)
let i_vddlo_ma = -1e3*i_mean
echo "duty_i_pct = $&duty_i_pct"
echo "duty_q_pct = $&duty_q_pct"
echo "quad_err_deg = $&quad_err_deg"
echo "quad_err_abs_deg = $&quad_err_abs_deg"
echo "i_vddlo_ma = $&i_vddlo_ma"
.endc
.end

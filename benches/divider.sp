* divider duty, quadrature and supply current at 3.8 GHz
* ============================================================================
* divider.sp  LO divider testbench with phase buffer loads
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
* Each phase drives one phase buffer of the pulse block through its phase
* line, as in the IP. The whole pulse block is placed so that the buffers
* come from the cell itself, on their own supply so that i(vddlo) holds the
* divider alone.
xpulse ipc inc qpc qnc lo0 lo1 lo2 lo3 vload 0 mfe_pulse

* phase lines
rwip   ip  ipc 7
rwin   in  inc 7
rwqp   qp  qpc 7
rwqn   qn  qnc 7
cwip   ipc 0 5f
cwin   inc 0 5f
cwqp   qpc 0 5f
cwqn   qnc 0 5f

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

* Settle for 10 ns, then measure over eight LO cycles. Each measure starts
* from an impossible value and is checked, because a failed one keeps the
* value it had, and its printout is sent to /dev/null to keep the log to
* figures.
tran 1p 15n 0 1p
let half = v(vddlo)[0]/2
let start_i = -1
meas tran start_i when v(ip)=$&half rise=1 td=10n > /dev/null
if start_i < 0
  echo "error: ip does not toggle"
  quit 1
end
let from = start_i - 20p

let cycles = 8
let sum_high_i = 0
let sum_high_q = 0
let sum_delay = 0
let k = 1
while k <= cycles
  let rise_i = -1
  let fall_i = -1
  let rise_q = -1
  let fall_q = -1
  let rise_in = -1
  let rise_qn = -1
  meas tran rise_i when v(ip)=$&half rise=$&k td=$&from > /dev/null
  meas tran fall_i when v(ip)=$&half fall=$&k td=$&from > /dev/null
  meas tran rise_q when v(qp)=$&half rise=$&k td=$&from > /dev/null
  meas tran fall_q when v(qp)=$&half fall=$&k td=$&from > /dev/null
  meas tran rise_in when v(in)=$&half rise=$&k td=$&from > /dev/null
  meas tran rise_qn when v(qn)=$&half rise=$&k td=$&from > /dev/null
  if rise_i < 0 or fall_i < 0 or rise_q < 0 or fall_q < 0 or rise_in < 0 or rise_qn < 0
    echo "error: missing edge in cycle $&k"
    quit 1
  end

  * in and qn must be the complements, half a period after ip and qp
  if abs(rise_in - rise_i - 263.2p) > 10p or abs(rise_qn - rise_q - 263.2p) > 10p
    echo "error: in or qn is not the complement in cycle $&k"
    quit 1
  end

  let sum_high_i = sum_high_i + fall_i - rise_i
  let sum_high_q = sum_high_q + fall_q - rise_q
  let sum_delay = sum_delay + rise_q - rise_i + fall_q - fall_i
  let k = k + 1
end
let last = cycles + 1
let stop_i = -1
meas tran stop_i when v(ip)=$&half rise=$&last td=$&from > /dev/null
let period = (stop_i - start_i)/cycles

* A cycle other than the LO period means that the divider is not dividing.
if abs(period - 526.3p) > 5p
  echo "error: LO period $&period s"
  quit 1
end

* rail-to-rail check
let ip_max = -1
let ip_min = 9
let qp_max = -1
let qp_min = 9
meas tran ip_max max v(ip) from=$&start_i to=$&stop_i > /dev/null
meas tran ip_min min v(ip) from=$&start_i to=$&stop_i > /dev/null
meas tran qp_max max v(qp) from=$&start_i to=$&stop_i > /dev/null
meas tran qp_min min v(qp) from=$&start_i to=$&stop_i > /dev/null
let full = v(vddlo)[0] - 0.05
if ip_max < full or qp_max < full or ip_min > 0.05 or qp_min > 0.05
  echo "error: outputs not rail to rail"
  quit 1
end

* supply current over whole cycles
let i_mean = 1
meas tran i_mean avg i(vddlo) from=$&start_i to=$&stop_i > /dev/null
if i_mean > 0
  echo "error: no supply current"
  quit 1
end

* figures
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

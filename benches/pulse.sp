* pulse testbench: mfe_core driven by ideal quadrature phases
* ============================================================================
* pulse.sp  LO pulse shaping from bench quadrature phases
* ============================================================================
.include spice/mfe_core.spice

.param tlo   = 526.3158p
.param tedge = 40p
.param thigh = {tlo/2 - tedge}

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vddlo vddlo 0 {vdd}
vcm   vcm   0 0.25

* ----------------------------------------------------------------------------
* quadrature phases, 1.9 GHz, I leading Q
* ----------------------------------------------------------------------------
vip sip 0 pulse(0 {vdd} 0          {tedge} {tedge} {thigh} {tlo})
vin sin 0 pulse({vdd} 0 0          {tedge} {tedge} {thigh} {tlo})
vqp sqp 0 pulse(0 {vdd} {tlo/4}    {tedge} {tedge} {thigh} {tlo})
vqn sqn 0 pulse({vdd} 0 {tlo/4}    {tedge} {tedge} {thigh} {tlo})
rip sip ip 100
rin sin in 100
rqp sqp qp 100
rqn sqn qn 100

* ----------------------------------------------------------------------------
* core and switch terminations
* ----------------------------------------------------------------------------
xcore rf if0 if1 if2 if3 ip in qp qn vddlo 0 mfe_core
rrf  rf  vcm 50
rif0 if0 vcm 50
rif1 if1 vcm 50
rif2 if2 vcm 50
rif3 if3 vcm 50

.control
set num_threads=1
save v(vddlo) i(vddlo) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3)
tran 0.5p 5.5263n 2.1053n 1p

* thresholds from the recorded supply
let supply = mean(v(vddlo))
let half   = supply/2
let low    = 0.2*supply
let high   = 0.8*supply
let period = 526.3158p
let start  = 2.1053n + 10p
let cycles = 5

* ----------------------------------------------------------------------------
* gaps, fall of one phase to rise of the next
* ----------------------------------------------------------------------------
* The rise is searched from 0.4 period before the fall, so an overlap reads as
* a negative gap. Every measure starts from an impossible value and is checked,
* because a failed one keeps its old value.
let gap = 1
let width = 0
let c = 1
while c le cycles
  let fall0 = -1
  let fall1 = -1
  let fall2 = -1
  let fall3 = -1
  let rise0 = -1
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let up0 = -1
  let up1 = -1
  let up2 = -1
  let up3 = -1
  meas tran fall0 when v(xcore.lo0)=$&half fall=$&c from=$&start > /dev/null
  meas tran fall1 when v(xcore.lo1)=$&half fall=$&c from=$&start > /dev/null
  meas tran fall2 when v(xcore.lo2)=$&half fall=$&c from=$&start > /dev/null
  meas tran fall3 when v(xcore.lo3)=$&half fall=$&c from=$&start > /dev/null
  if fall0 < 0 or fall1 < 0 or fall2 < 0 or fall3 < 0
    echo "error: missing falling edge in cycle $&c"
    quit 1
  end
  let from1 = fall0 - 0.4*period
  let from2 = fall1 - 0.4*period
  let from3 = fall2 - 0.4*period
  let from0 = fall3 - 0.4*period
  meas tran rise1 when v(xcore.lo1)=$&half rise=1 from=$&from1 > /dev/null
  meas tran rise2 when v(xcore.lo2)=$&half rise=1 from=$&from2 > /dev/null
  meas tran rise3 when v(xcore.lo3)=$&half rise=1 from=$&from3 > /dev/null
  meas tran rise0 when v(xcore.lo0)=$&half rise=1 from=$&from0 > /dev/null
  if rise0 < 0 or rise1 < 0 or rise2 < 0 or rise3 < 0
    echo "error: missing rising edge in cycle $&c"
    quit 1
  end
  let gaps = vector(4)
  let gaps[0] = rise1 - fall0
  let gaps[1] = rise2 - fall1
  let gaps[2] = rise3 - fall2
  let gaps[3] = rise0 - fall3
  if vecmin(gaps) < gap
    let gap = vecmin(gaps)
  end

  let back0 = fall0 - 0.9*period/2
  let back1 = fall1 - 0.9*period/2
  let back2 = fall2 - 0.9*period/2
  let back3 = fall3 - 0.9*period/2
  meas tran up0 when v(xcore.lo0)=$&half rise=1 from=$&back0 > /dev/null
  meas tran up1 when v(xcore.lo1)=$&half rise=1 from=$&back1 > /dev/null
  meas tran up2 when v(xcore.lo2)=$&half rise=1 from=$&back2 > /dev/null
  meas tran up3 when v(xcore.lo3)=$&half rise=1 from=$&back3 > /dev/null
  if up0 < 0 or up1 < 0 or up2 < 0 or up3 < 0
    echo "error: missing pulse start in cycle $&c"
    quit 1
  end
  let widths = vector(4)
  let widths[0] = fall0 - up0
  let widths[1] = fall1 - up1
  let widths[2] = fall2 - up2
  let widths[3] = fall3 - up3
  if vecmax(widths) > width
    let width = vecmax(widths)
  end
  let c = c + 1
end

* ----------------------------------------------------------------------------
* edges, 20 to 80 percent
* ----------------------------------------------------------------------------
let edge = 0
let c = 1
while c le cycles
  let rise20 = -1
  let rise80 = -1
  let fall80 = -1
  let fall20 = -1
  meas tran rise20 when v(xcore.lo0)=$&low  rise=$&c from=$&start > /dev/null
  meas tran rise80 when v(xcore.lo0)=$&high rise=$&c from=$&start > /dev/null
  meas tran fall80 when v(xcore.lo0)=$&high fall=$&c from=$&start > /dev/null
  meas tran fall20 when v(xcore.lo0)=$&low  fall=$&c from=$&start > /dev/null
  if rise20 < 0 or rise80 < 0 or fall80 < 0 or fall20 < 0
    echo "error: missing edge in cycle $&c"
    quit 1
  end
  if rise80 - rise20 > edge
    let edge = rise80 - rise20
  end
  if fall20 - fall80 > edge
    let edge = fall20 - fall80
  end
  let rise20 = -1
  let rise80 = -1
  let fall80 = -1
  let fall20 = -1
  meas tran rise20 when v(xcore.lo1)=$&low  rise=$&c from=$&start > /dev/null
  meas tran rise80 when v(xcore.lo1)=$&high rise=$&c from=$&start > /dev/null
  meas tran fall80 when v(xcore.lo1)=$&high fall=$&c from=$&start > /dev/null
  meas tran fall20 when v(xcore.lo1)=$&low  fall=$&c from=$&start > /dev/null
  if rise20 < 0 or rise80 < 0 or fall80 < 0 or fall20 < 0
    echo "error: missing edge in cycle $&c"
    quit 1
  end
  if rise80 - rise20 > edge
    let edge = rise80 - rise20
  end
  if fall20 - fall80 > edge
    let edge = fall20 - fall80
  end
  let rise20 = -1
  let rise80 = -1
  let fall80 = -1
  let fall20 = -1
  meas tran rise20 when v(xcore.lo2)=$&low  rise=$&c from=$&start > /dev/null
  meas tran rise80 when v(xcore.lo2)=$&high rise=$&c from=$&start > /dev/null
  meas tran fall80 when v(xcore.lo2)=$&high fall=$&c from=$&start > /dev/null
  meas tran fall20 when v(xcore.lo2)=$&low  fall=$&c from=$&start > /dev/null
  if rise20 < 0 or rise80 < 0 or fall80 < 0 or fall20 < 0
    echo "error: missing edge in cycle $&c"
    quit 1
  end
  if rise80 - rise20 > edge
    let edge = rise80 - rise20
  end
  if fall20 - fall80 > edge
    let edge = fall20 - fall80
  end
  let rise20 = -1
  let rise80 = -1
  let fall80 = -1
  let fall20 = -1
  meas tran rise20 when v(xcore.lo3)=$&low  rise=$&c from=$&start > /dev/null
  meas tran rise80 when v(xcore.lo3)=$&high rise=$&c from=$&start > /dev/null
  meas tran fall80 when v(xcore.lo3)=$&high fall=$&c from=$&start > /dev/null
  meas tran fall20 when v(xcore.lo3)=$&low  fall=$&c from=$&start > /dev/null
  if rise20 < 0 or rise80 < 0 or fall80 < 0 or fall20 < 0
    echo "error: missing edge in cycle $&c"
    quit 1
  end
  if rise80 - rise20 > edge
    let edge = rise80 - rise20
  end
  if fall20 - fall80 > edge
    let edge = fall20 - fall80
  end
  let c = c + 1
end

* ----------------------------------------------------------------------------
* supply current over whole cycles
* ----------------------------------------------------------------------------
let stop = start + cycles*period
let iavg = 1
meas tran iavg avg i(vddlo) from=$&start to=$&stop > /dev/null

if iavg >= 0
  echo "error: no supply current"
  quit 1
end

let gap_ps     = gap*1e12
let duty_pct   = 100*width/period
let edge_ps    = edge*1e12
let i_vddlo_ma = -iavg*1e3
echo "gap_ps = $&gap_ps"
echo "duty_pct = $&duty_pct"
echo "edge_ps = $&edge_ps"
echo "i_vddlo_ma = $&i_vddlo_ma"
.endc
.end

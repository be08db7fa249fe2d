* ============================================================================
* trim.inc  tank trim search over the 32 bank codes
* ============================================================================
* Include this after spice/mfe_top.spice and before the deck's own .control,
* so the search runs first and leaves trim_code set for every later analysis.
* The IP's trim pins are driven as {vdd*trim_b0} to {vdd*trim_b4}.
.include benches/bvd_filter.spice

* ----------------------------------------------------------------------------
* Trim code and target
* ----------------------------------------------------------------------------
* A target 10 MHz above the IF improved S11 into the filters by 1 dB and the
* loss by 0.05 dB at tt, but moved S11 into 200 ohm resistors 1.7 dB away, so
* the target stays at the IF.
.param trim_code       = 16
.param trim_target_ghz = 1.6
.param trim_b0         = {trim_code - 2*floor(trim_code/2)}
.param trim_b1         = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b2         = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b3         = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_b4         = {floor(trim_code/16) - 2*floor(trim_code/32)}

* The target is held on a source, because .control can't read a parameter.
vtrim_target trim_target 0 dc {trim_target_ghz}

* ----------------------------------------------------------------------------
* Replica tank
* ----------------------------------------------------------------------------
.subckt trim_replica vss

* trim pins and supply
vt0    t0   vss {vdd*trim_b0}
vt1    t1   vss {vdd*trim_b1}
vt2    t2   vss {vdd*trim_b2}
vt3    t3   vss {vdd*trim_b3}
vt4    t4   vss {vdd*trim_b4}
vsup   sup  vss {vdd}

* common mode and one IF port as in the top level
Xvcm   vcmw nbias sup sup vss mfe_vcm
Xport  swp  swn  p  n  t0 t1 t2 t3 t4 vcmw vss mfe_ifport

* IF-node load
* Each node carries one off switch drain behind its IF line, as in the IP.
* The rf side and the Q paths sit at vcm, held at AC ground as the RF port
* holds them.
Xsw    rf   swp  rf swn rf vss vss vss vss vss mfe_switch
Erf    rf   vss  vcmw vss 1

* filter and its load
Xbvd   p    n    op on bvd_filter
Rlp    op   vss  100
Rln    on   vss  100

* differential drive
idrive n    p    dc 0 ac 1
.ends trim_replica

Xtrim_replica 0 trim_replica

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Each code is judged by the zero-phase frequency of the differential
* impedance next to the target, from the phase at the target and its slope.
* A wide sweep is avoided because the filter ripple adds zero crossings of
* its own in the passband.
.control
set num_threads=1

* replica common mode
op
let trim_vcm = v(xtrim_replica.xvcm.vcm)
if trim_vcm < 0.05 or trim_vcm > 0.6
  echo "error: trim replica common mode $&trim_vcm V, the bias did not start"
  quit 1
end
echo "trim_vcm_v = $&trim_vcm"
destroy $curplot
setplot const

* zero-phase offset from the target per code, positive above it
let trim_hz = @vtrim_target[dc]*1e9
let trim_start = trim_hz - 5e6
let trim_stop = trim_hz + 5e6
let trim_offsets = vector(32)*0
let trim_best = 0

let trim_try = 0
while trim_try < 32
  alterparam trim_code = $&trim_try
  reset
  ac lin 3 $&trim_start $&trim_stop
  let trim_phase = ph(v(xtrim_replica.p) - v(xtrim_replica.n))
  let trim_slope = abs(trim_phase[2] - trim_phase[0])/10e6
  let trim_offsets[trim_try] = trim_phase[1]/trim_slope
  if abs(trim_offsets[trim_try]) < abs(trim_offsets[trim_best])
    let trim_best = trim_try
  end
  destroy $curplot
  let trim_try = trim_try + 1
end

* A tank out of range must fail the run, because the end code would
* otherwise pass silently with the tank detuned.
let trim_offset_mhz = trim_offsets[trim_best]/1e6
if trim_best = 0 or trim_best = 31
  echo "error: trim code $&trim_best is an end code, the tank does not reach the target"
  quit 1
end

* The step is taken to the neighbour on the target's side. Offsets fall as
* the code rises, so a step that is not positive means a bank out of order.
let trim_step_mhz = (trim_offsets[trim_best] - trim_offsets[trim_best + 1])/1e6
if trim_offset_mhz < 0
  let trim_step_mhz = (trim_offsets[trim_best - 1] - trim_offsets[trim_best])/1e6
end
if abs(trim_offset_mhz) > trim_step_mhz/2
  echo "error: trim code $&trim_best leaves zero phase $&trim_offset_mhz MHz from the target, over half its $&trim_step_mhz MHz step"
  quit 1
end

alterparam trim_code = $&trim_best
reset
echo "trim_code = $&trim_best"
.endc

* ============================================================================
* trim.inc  tank trim search over the 32 bank codes
* ============================================================================
* Include this before the deck's own .control, so the search runs first and
* leaves trim_code set for every later analysis. The IP's trim pins are
* driven as {vdd*trim_b0} to {vdd*trim_b4}.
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

* trim pins
vt0    t0   vss {vdd*trim_b0}
vt1    t1   vss {vdd*trim_b1}
vt2    t2   vss {vdd*trim_b2}
vt3    t3   vss {vdd*trim_b3}
vt4    t4   vss {vdd*trim_b4}

* tank
Xcap   p    n    t0 t1 t2 t3 t4 vss mfe_tankcap
Xcoil  p    n    ct mfe_coil

* centre tap, as in the top level
Xdec1  ct   vss  cap_cmim w=75u l=75u
Xdec2  ct   vss  cap_cmim w=75u l=75u
Xdec3  ct   vss  cap_cmim w=75u l=75u
Xdec4  ct   vss  cap_cmim w=75u l=75u
Xfeed  vcm  ct   vss rhigh w=1u l=3.3u b=0
vcm    vcm  vss  0.25

* IF-node load
* Mixer switches held off with rf at 0.25 V. The Q paths are tied to rf.
Xsw    rf   p    rf n  rf vss vss vss vss vss mfe_switch
vrf    rf   vss  0.25
Cwp    p    vss  30f
Cwn    n    vss  30f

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
setplot const
let trim_hz = @vtrim_target[dc]*1e9
let trim_start = trim_hz - 5e6
let trim_stop = trim_hz + 5e6
set trim_best = 16
set trim_best_hz = 1e30

let trim_try = 0
while trim_try < 32
  alterparam trim_code = $&trim_try
  reset
  ac lin 3 $&trim_start $&trim_stop
  let trim_phase = ph(v(xtrim_replica.p) - v(xtrim_replica.n))
  let trim_slope = abs(trim_phase[2] - trim_phase[0])/10e6
  let trim_offset = abs(trim_phase[1])/trim_slope
  if trim_offset < $trim_best_hz
    set trim_best = $&trim_try
    set trim_best_hz = $&trim_offset
  end
  destroy $curplot
  let trim_try = trim_try + 1
end

alterparam trim_code = $trim_best
reset
echo "trim_code = $trim_best"
.endc

* ============================================================================
* tank.sp  IF tank impedances, resonance per code and CM aliases
* ============================================================================
.include spice/mfe_top.spice
.include benches/trim.inc

* ----------------------------------------------------------------------------
* One IF tank, built as in the top level
* ----------------------------------------------------------------------------
.subckt tank_port p n t0 t1 t2 t3 t4 sup vss

* bank and coil
Xcap   p    n    t0 t1 t2 t3 t4 vss mfe_tankcap
Xcoil  p    n    ct mfe_coil

* common mode and centre tap
* vcm comes from the replica bias with its 10 pF, as in the top level. The
* rhigh feed (about 5 kohm) isolates vcm from the tap and carries no DC.
Xbias  vcm  nbias sup sup vss mfe_bias
Xcvcm  vcm  vss  cap_cmim w=81.6u l=81.6u
Rwvcm  vcm  vcmw 53
Cwvcm  vcmw vss  30f
Xdec   ct   vss  cap_cmim w=150u l=150u
Xfeed  vcmw ct   vss rhigh w=1u l=3.3u b=0

* IF-node load
* Each node carries one off switch drain behind its IF line, as in the IP.
* The rf side and the Q paths sit at vcm, held at AC ground as the RF port
* holds them.
Xsw    rf   swp  rf swn rf vss vss vss vss vss mfe_switch
Erf    rf   vss  vcm vss 1
Rwp    swp  p    0.18
Rwn    swn  n    0.18
Cwp    swp  vss  12f
Cwn    swn  vss  12f
.ends tank_port

* supply and trim pins
vdd vdd 0 {vdd}
vt0 t0  0 {vdd*trim_b0}
vt1 t1  0 {vdd*trim_b1}
vt2 t2  0 {vdd*trim_b2}
vt3 t3  0 {vdd*trim_b3}
vt4 t4  0 {vdd*trim_b4}

* common mode, with the filter and its load
Xcm    cmp  cmn  t0 t1 t2 t3 t4 vdd 0 tank_port
Xbvd   cmp  cmn  cmop cmon bvd_filter
Rlp    cmop 0    100
Rln    cmon 0    100
icmp   0    cmp  dc 0 ac 1
icmn   0    cmn  dc 0 ac 1

* differential, tank alone
Xdiff  dp   dn   t0 t1 t2 t3 t4 vdd 0 tank_port
idiff  dn   dp   dc 0 ac 1

* ----------------------------------------------------------------------------
* Sweeps at codes 0, 16 and 31
* ----------------------------------------------------------------------------
* The resonance and Q are those of the tank with its IF-node load alone,
* because outside the passband the filter adds zero-phase crossings of its
* own. The CM figures are the worst of the three codes, and fcm_peak_ghz is
* the lowest frequency of the CM impedance maximum above 1 GHz.
.control
set num_threads=1
setplot const
let tank_z03 = 0
let tank_z35 = 0
let tank_z73 = 0
let tank_zpeak = 0
let tank_fpeak = 1e12

foreach tank_code 0 16 31
  alterparam trim_code = $tank_code
  reset

  * differential, 1 MHz steps
  ac lin 1401 1.0g 2.4g
  let tank_zd = v(dp) - v(dn)
  let tank_phase = ph(tank_zd)
  let tank_above = floor(length(tank_phase)*mean(tank_phase gt 0) + 0.5)
  let tank_f = real(frequency)
  let tank_ph0 = tank_phase[tank_above - 1]
  let tank_ph1 = tank_phase[tank_above]
  let tank_fres = tank_f[tank_above - 1] + 1e6*tank_ph0/(tank_ph0 - tank_ph1)
  let tank_fres_ghz = tank_fres/1e9
  echo "fres_code{$tank_code}_ghz = $&tank_fres_ghz"
  if $tank_code = 16
    let tank_mag = mag(tank_zd)
    let tank_rp = vecmax(tank_mag)
    let tank_band = 1e6*length(tank_mag)*mean(tank_mag ge tank_rp/sqrt(2))
    let tank_q = tank_fres/tank_band
    echo "q_code16 = $&tank_q"
    echo "rp_code16_ohm = $&tank_rp"
  end
  destroy $curplot

  * common mode per node, 50 MHz steps from 0.05 GHz
  ac lin 400 0.05g 20g
  let tank_zc = mag(v(cmp))
  let tank_new = tank_zc[5]
  let tank_z03 = tank_z03 + (tank_new gt tank_z03)*(tank_new - tank_z03)
  let tank_new = tank_zc[69]
  let tank_z35 = tank_z35 + (tank_new gt tank_z35)*(tank_new - tank_z35)
  let tank_new = tank_zc[145]
  let tank_z73 = tank_z73 + (tank_new gt tank_z73)*(tank_new - tank_z73)
  let tank_new = vecmax(tank_zc[59,159])
  let tank_zpeak = tank_zpeak + (tank_new gt tank_zpeak)*(tank_new - tank_zpeak)
  let tank_fs = real(frequency)
  let tank_zhi = tank_zc[19,399]
  let tank_fhi = tank_fs[19,399]
  let tank_new = length(tank_zhi)*mean((tank_zhi ge vecmax(tank_zhi))*tank_fhi)
  let tank_fpeak = tank_fpeak + (tank_new lt tank_fpeak)*(tank_new - tank_fpeak)
  destroy $curplot
end

let tank_fpeak_ghz = tank_fpeak/1e9
echo "zcm_0g3_ohm = $&tank_z03"
echo "zcm_3g5_ohm = $&tank_z35"
echo "zcm_7g3_ohm = $&tank_z73"
echo "zcm_peak_3to8_ohm = $&tank_zpeak"
echo "fcm_peak_ghz = $&tank_fpeak_ghz"
.endc

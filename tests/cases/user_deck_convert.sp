* user deck: mfe_top converting 3.5 GHz at tt, 1.2 V, 27 C
* ============================================================================
* user_deck_convert.sp  the IP converting in a user's own deck
* ============================================================================
* @PDK_ROOT@ and @IP_ROOT@ are written out before the deck is run.

* kit models, typical corner
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* the IP and the acoustic filter model
.include @IP_ROOT@/spice/mfe.inc
.include @IP_ROOT@/benches/bvd_filter.spice

.temp 27

* supplies
vdd    vdd    0     1.2
vddlo  vddlo  0     1.2

* RF, -30 dBm available at 3.5 GHz from 50 ohm
vrf    rfsrc  0     sin(0 20m 3.5g)
rrf    rfsrc  rfs   50
vrfin  rfs    rf    0

* clock, 3.8 GHz, 0.3 V peak per side from 50 ohm
vckp   ckps   0     sin(0  0.3 3.8g)
vckn   ckns   0     sin(0 -0.3 3.8g)
rckp   ckps   ckp   50
rckn   ckns   ckn   50

* trim code 16, the code of tt
vt0    t0     0     0
vt1    t1     0     0
vt2    t2     0     0
vt3    t3     0     0
vt4    t4     0     1.2

xdut   rf ckp ckn ifip ifin ifqp ifqn t0 t1 t2 t3 t4 vdd vddlo 0 mfe_top

* acoustic filters into 200 ohm
xfi    ifip   ifin  oip   oin   bvd_filter
rli    oip    oin   200
xfq    ifqp   ifqn  oqp   oqn   bvd_filter
rlq    oqp    oqn   200

.control
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_set strict_errorhandling
set num_threads=1
option method=gear reltol=1e-3
save v(rf) i(vrfin) v(oip) v(oin)

* 100 ns for the filter to settle, then 10 ns of whole cycles of 3.5 and 1.6 GHz
tran 1p 110n 100n 2p
linearize v(rf) i(vrfin) v(oip) v(oin)

* phasors by correlation over the window
let angle_rf = 2*pi*3.5e9*time
let angle_if = 2*pi*1.6e9*time
let rf_re  = 2*mean(v(rf)*cos(angle_rf))
let rf_im  = -2*mean(v(rf)*sin(angle_rf))
let in_re  = 2*mean(i(vrfin)*cos(angle_rf))
let in_im  = -2*mean(i(vrfin)*sin(angle_rf))
let out_re = 2*mean((v(oip) - v(oin))*cos(angle_if))
let out_im = -2*mean((v(oip) - v(oin))*sin(angle_if))

* loss from the available -30 dBm to the power in 200 ohm
let out_mw = (out_re^2 + out_im^2)/(2*200)*1000
let loss_db = -30 - 10*log10(out_mw)

* S11 from the pin impedance
let current_mag = in_re^2 + in_im^2
let z_re = (rf_re*in_re + rf_im*in_im)/current_mag
let z_im = (rf_im*in_re - rf_re*in_im)/current_mag
let gamma_mag = sqrt(((z_re - 50)^2 + z_im^2)/((z_re + 50)^2 + z_im^2))
let s11_db = 20*log10(gamma_mag)
echo "loss_db = $&loss_db"
echo "s11_db = $&s11_db"
.endc
.end

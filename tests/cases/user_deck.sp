* user deck: mfe_top operating point at tt, 1.2 V, 27 C, clock held
* ============================================================================
* user_deck.sp  the IP in a user's own deck
* ============================================================================
* @PDK_ROOT@ and @IP_ROOT@ are written out before the deck is run.

* kit models, typical corner
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* the IP
.include @IP_ROOT@/spice/mfe.inc

.temp 27

* supplies
vdd    vdd    0     1.2
vddlo  vddlo  0     1.2

* RF and clock pins held at 0 V through their 50 ohm sources
rrf    rf     0     50
rckp   ckp    0     50
rckn   ckn    0     50

* trim code 16, the code of tt
vt0    t0     0     0
vt1    t1     0     0
vt2    t2     0     0
vt3    t3     0     0
vt4    t4     0     1.2

xdut   rf ckp ckn ifip ifin ifqp ifqn t0 t1 t2 t3 t4 vdd vddlo 0 mfe_top

.control
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
pre_set strict_errorhandling
set num_threads=1

op

* vcmw is vcm behind its 53 ohm feed line, which carries no DC current
let vcm_v     = v(xdut.vcmw)
let ifip_v    = v(ifip)
let ifin_v    = v(ifin)
let ifqp_v    = v(ifqp)
let ifqn_v    = v(ifqn)
let i_vdd_ma  = -1000*i(vdd)
let i_vddlo_ma = -1000*i(vddlo)
echo "vcm_v = $&vcm_v"
echo "ifip_v = $&ifip_v"
echo "ifin_v = $&ifin_v"
echo "ifqp_v = $&ifqp_v"
echo "ifqn_v = $&ifqn_v"
echo "i_vdd_ma = $&i_vdd_ma"
echo "i_vddlo_ma = $&i_vddlo_ma"
.endc
.end

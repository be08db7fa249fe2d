* ============================================================================
* mfe_divider.spice  CML divide-by-two with CMOS quadrature outputs
* ============================================================================
* I is taken from the master latch and Q from the slave, so I leads Q by a
* quarter LO period and the pulses come in the order lo0, lo1, lo2, lo3.
.subckt mfe_divider ckp ckn ip in qp qn nbias vddlo vss

* ----------------------------------------------------------------------------
* Input common mode
* ----------------------------------------------------------------------------
* 0.7 vddlo from a 3 kohm source, so the 1 pF DC blocks charge within a few ns
Xrintop vddlo bias_in  vss rhigh w=1u l=2.9u
Xrinbot bias_in vss    vss rhigh w=1u l=6.9u
Xcin    bias_in vss    cap_cmim w=10u l=10u
* 1 kohm per side loads the 50 ohm source by only 5%
Xrinp   ckp     bias_in vss rhigh w=2u l=1.3u
Xrinn   ckn     bias_in vss rhigh w=2u l=1.3u

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* 10 x nbias; 600 ohm gives about 0.45 V of swing on the clock pairs
Xbuftail buffer_tail nbias vss vss sg13_lv_nmos w=40u l=0.5u ng=20
Xbufp    clock_n ckp buffer_tail vss sg13_lv_nmos w=6u l=0.13u ng=3
Xbufn    clock_p ckn buffer_tail vss sg13_lv_nmos w=6u l=0.13u ng=3
Xrbufp   vddlo clock_p vss rhigh w=2u l=0.73u
Xrbufn   vddlo clock_n vss rhigh w=2u l=0.73u

* ----------------------------------------------------------------------------
* Master latch, transparent while clock_p is high
* ----------------------------------------------------------------------------
* 12 x nbias per latch; 430 ohm loads give about 0.4 V of swing at tt
Xmtail   master_tail  nbias   vss          vss sg13_lv_nmos w=48u l=0.5u ng=24
Xmclkt   master_track clock_p master_tail  vss sg13_lv_nmos w=6u l=0.13u ng=3
Xmclkh   master_hold  clock_n master_tail  vss sg13_lv_nmos w=6u l=0.13u ng=3
Xmdatp   master_n     slave_n master_track vss sg13_lv_nmos w=4u l=0.13u ng=2
Xmdatn   master_p     slave_p master_track vss sg13_lv_nmos w=4u l=0.13u ng=2
Xmholdp  master_n     master_p master_hold vss sg13_lv_nmos w=4u l=0.13u ng=2
Xmholdn  master_p     master_n master_hold vss sg13_lv_nmos w=4u l=0.13u ng=2
Xrmp     vddlo master_p vss rhigh w=2u l=0.5u
Xrmn     vddlo master_n vss rhigh w=2u l=0.5u

* ----------------------------------------------------------------------------
* Slave latch, transparent while clock_n is high
* ----------------------------------------------------------------------------
Xstail   slave_tail  nbias    vss         vss sg13_lv_nmos w=48u l=0.5u ng=24
Xsclkt   slave_track clock_n  slave_tail  vss sg13_lv_nmos w=6u l=0.13u ng=3
Xsclkh   slave_hold  clock_p  slave_tail  vss sg13_lv_nmos w=6u l=0.13u ng=3
Xsdatp   slave_n     master_p slave_track vss sg13_lv_nmos w=4u l=0.13u ng=2
Xsdatn   slave_p     master_n slave_track vss sg13_lv_nmos w=4u l=0.13u ng=2
Xsholdp  slave_n     slave_p  slave_hold  vss sg13_lv_nmos w=4u l=0.13u ng=2
Xsholdn  slave_p     slave_n  slave_hold  vss sg13_lv_nmos w=4u l=0.13u ng=2
Xrsp     vddlo slave_p vss rhigh w=2u l=0.5u
Xrsn     vddlo slave_n vss rhigh w=2u l=0.5u

* ----------------------------------------------------------------------------
* CML-to-CMOS converters
* ----------------------------------------------------------------------------
* Each output is AC-coupled into an inverter held at its own trip point by a
* feedback resistor, then squared by two inverters. Three inversions, so each
* converter takes the opposite latch output.
* 24 fF against about 8 fF of inverter input keeps 75% of the CML swing
Xccip  master_n ip_gate cap_cmim w=4u l=4u
Xccin  master_p in_gate cap_cmim w=4u l=4u
Xccqp  slave_n  qp_gate cap_cmim w=4u l=4u
Xccqn  slave_p  qn_gate cap_cmim w=4u l=4u

* 50 kohm sets a 100 MHz high-pass corner with the coupling cap
Xrfip  ip_amp ip_gate vss rhigh w=0.5u l=17u
Xrfin  in_amp in_gate vss rhigh w=0.5u l=17u
Xrfqp  qp_amp qp_gate vss rhigh w=0.5u l=17u
Xrfqn  qn_amp qn_gate vss rhigh w=0.5u l=17u

* smallest self-biased stage, because it draws crowbar current at its trip point
Xaipn  ip_amp ip_gate vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
Xaipp  ip_amp ip_gate vddlo vddlo sg13_lv_pmos w=1u   l=0.13u ng=1
Xainn  in_amp in_gate vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
Xainp  in_amp in_gate vddlo vddlo sg13_lv_pmos w=1u   l=0.13u ng=1
Xaqpn  qp_amp qp_gate vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
Xaqpp  qp_amp qp_gate vddlo vddlo sg13_lv_pmos w=1u   l=0.13u ng=1
Xaqnn  qn_amp qn_gate vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
Xaqnp  qn_amp qn_gate vddlo vddlo sg13_lv_pmos w=1u   l=0.13u ng=1

* fan-out of about three per stage into the NAND2 load
Xpipn  ip_pre ip_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xpipp  ip_pre ip_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xpinn  in_pre in_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xpinp  in_pre in_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xpqpn  qp_pre qp_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xpqpp  qp_pre qp_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xpqnn  qn_pre qn_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xpqnp  qn_pre qn_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1

Xoipn  ip ip_pre vss   vss   sg13_lv_nmos w=2u l=0.13u ng=1
Xoipp  ip ip_pre vddlo vddlo sg13_lv_pmos w=4u l=0.13u ng=2
Xoinn  in in_pre vss   vss   sg13_lv_nmos w=2u l=0.13u ng=1
Xoinp  in in_pre vddlo vddlo sg13_lv_pmos w=4u l=0.13u ng=2
Xoqpn  qp qp_pre vss   vss   sg13_lv_nmos w=2u l=0.13u ng=1
Xoqpp  qp qp_pre vddlo vddlo sg13_lv_pmos w=4u l=0.13u ng=2
Xoqnn  qn qn_pre vss   vss   sg13_lv_nmos w=2u l=0.13u ng=1
Xoqnp  qn qn_pre vddlo vddlo sg13_lv_pmos w=4u l=0.13u ng=2
.ends mfe_divider

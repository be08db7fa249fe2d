* ============================================================================
* mfe_divider.spice  CML divide-by-two with CMOS quadrature outputs
* ============================================================================
.subckt mfe_divider ckp ckn ip in qp qn nbias vddlo vss

* ----------------------------------------------------------------------------
* Input common mode
* ----------------------------------------------------------------------------
* 0.8 vddlo from about 1 kohm, so the 1 pF DC blocks charge in a few ns
Xrintop  vddlo   bias_in vss rhigh w=2u l=1.58u
Xrinbot  bias_in vss     vss rhigh w=2u l=6.67u
* 150 fF filters the common-mode ripple of the input pair
Xcin     bias_in vss     cap_cmim w=10u l=10u

* 500 ohm per side, 10% load on the 50 ohm source
Xrinp    ckp     bias_in vss rhigh w=2u l=0.59u
Xrinn    ckn     bias_in vss rhigh w=2u l=0.59u

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* 8 x nbias into 800 ohm, about 0.5 V on the latch clock pairs
Xbuftail buffer_tail nbias vss         vss sg13_lv_nmos w=32u l=0.5u  ng=16
* wide for a low Vgs, the tail keeps 0.2 V at ss and 1.08 V
Xbufp    clock_n     ckp   buffer_tail vss sg13_lv_nmos w=16u l=0.13u ng=8
Xbufn    clock_p     ckn   buffer_tail vss sg13_lv_nmos w=16u l=0.13u ng=8
Xrbufp   vddlo clock_p vss rhigh w=2u l=1.02u
Xrbufn   vddlo clock_n vss rhigh w=2u l=1.02u

* ----------------------------------------------------------------------------
* Master-slave divider
* ----------------------------------------------------------------------------
* I is taken from the master and Q from the slave, which takes the master
* state half a clock later, so I leads Q by 90 degrees.
* 7 x nbias into 700 ohm per latch, about 0.4 V of swing
* The pairs run at about 25 uA/um. Denser pairs at 4 um had gm R below one
* in the hold phase and the loop did not divide.
Xmtail   master_tail  nbias    vss          vss sg13_lv_nmos w=28u l=0.5u  ng=14
Xmclkt   master_track clock_p  master_tail  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmclkh   master_hold  clock_n  master_tail  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmdatp   master_n     slave_n  master_track vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmdatn   master_p     slave_p  master_track vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmholdp  master_n     master_p master_hold  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmholdn  master_p     master_n master_hold  vss sg13_lv_nmos w=12u l=0.13u ng=6
* Xrmn is drawn 5 nm longer than the other loads, so that a simulation
* without mismatch leaves the balanced point from a 1 mV offset, not from
* rounding noise, and starts in the same state every run.
Xrmp     vddlo master_p vss rhigh w=2u l=0.88u
Xrmn     vddlo master_n vss rhigh w=2u l=0.885u

Xstail   slave_tail   nbias    vss          vss sg13_lv_nmos w=28u l=0.5u  ng=14
Xsclkt   slave_track  clock_n  slave_tail   vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsclkh   slave_hold   clock_p  slave_tail   vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsdatp   slave_n      master_p slave_track  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsdatn   slave_p      master_n slave_track  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsholdp  slave_n      slave_p  slave_hold   vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsholdn  slave_p      slave_n  slave_hold   vss sg13_lv_nmos w=12u l=0.13u ng=6
Xrsp     vddlo slave_p vss rhigh w=2u l=0.88u
Xrsn     vddlo slave_n vss rhigh w=2u l=0.88u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* 5 x nbias into 1.5 kohm, about 0.55 V of swing, pairs at 27 uA/um
* The latch swing alone leaves the self-biased inverters in weak inversion
* at ss, -20 C and 1.08 V, where the outputs stopped toggling.
Xitail   i_tail     nbias    vss    vss sg13_lv_nmos w=20u l=0.5u  ng=10
Xibufp   i_buffer_n master_p i_tail vss sg13_lv_nmos w=8u  l=0.13u ng=4
Xibufn   i_buffer_p master_n i_tail vss sg13_lv_nmos w=8u  l=0.13u ng=4
Xribufp  vddlo i_buffer_p vss rhigh w=2u l=2u
Xribufn  vddlo i_buffer_n vss rhigh w=2u l=2u

Xqtail   q_tail     nbias    vss    vss sg13_lv_nmos w=20u l=0.5u  ng=10
Xqbufp   q_buffer_n slave_p  q_tail vss sg13_lv_nmos w=8u  l=0.13u ng=4
Xqbufn   q_buffer_p slave_n  q_tail vss sg13_lv_nmos w=8u  l=0.13u ng=4
Xrqbufp  vddlo q_buffer_p vss rhigh w=2u l=2u
Xrqbufn  vddlo q_buffer_n vss rhigh w=2u l=2u

* ----------------------------------------------------------------------------
* CML-to-CMOS converters
* ----------------------------------------------------------------------------
* coupling caps, 24 fF against about 5 fF of inverter input
Xccip    i_buffer_p ip_gate cap_cmim w=4u l=4u
Xccin    i_buffer_n in_gate cap_cmim w=4u l=4u
Xccqp    q_buffer_p qp_gate cap_cmim w=4u l=4u
Xccqn    q_buffer_n qn_gate cap_cmim w=4u l=4u

* trip-point feedback, 50 kohm for a corner near 100 MHz
Xrfip    ip_amp ip_gate vss rhigh w=0.5u l=17u
Xrfin    in_amp in_gate vss rhigh w=0.5u l=17u
Xrfqp    qp_amp qp_gate vss rhigh w=0.5u l=17u
Xrfqn    qn_amp qn_gate vss rhigh w=0.5u l=17u

* self-biased stage, smallest that keeps its gain at 1.9 GHz
Xaipn    ip_amp ip_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xaipp    ip_amp ip_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xainn    in_amp in_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xainp    in_amp in_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xaqpn    qp_amp qp_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xaqpp    qp_amp qp_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xaqnn    qn_amp qn_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xaqnp    qn_amp qn_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1

* second gain stage, fan-out of one
Xmipn    ip_mid ip_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xmipp    ip_mid ip_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xminn    in_mid in_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xminp    in_mid in_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xmqpn    qp_mid qp_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xmqpp    qp_mid qp_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xmqnn    qn_mid qn_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xmqnp    qn_mid qn_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1

* taper, fan-out of 2.7 into the output stage
Xpipn    ip_pre ip_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpipp    ip_pre ip_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpinn    in_pre in_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpinp    in_pre in_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpqpn    qp_pre qp_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpqpp    qp_pre qp_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpqnn    qn_pre qn_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpqnp    qn_pre qn_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1

* complement ties, a third of the taper stage
* The rising edge of each line is pulled onto the falling edge of its
* complement, which cancels the unequal rise and fall delays of the chain.
* They sit on the full-swing taper nodes, because on the gain-stage nodes
* at ss they held the lines against the weakly driven inverters.
Xxipn    in_pre ip_pre vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
Xxipp    in_pre ip_pre vddlo vddlo sg13_lv_pmos w=1u   l=0.13u ng=1
Xxinn    ip_pre in_pre vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
Xxinp    ip_pre in_pre vddlo vddlo sg13_lv_pmos w=1u   l=0.13u ng=1
Xxqpn    qn_pre qp_pre vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
Xxqpp    qn_pre qp_pre vddlo vddlo sg13_lv_pmos w=1u   l=0.13u ng=1
Xxqnn    qp_pre qn_pre vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
Xxqnp    qp_pre qn_pre vddlo vddlo sg13_lv_pmos w=1u   l=0.13u ng=1

* output stage, 25 to 55 ps edges into two NAND2 inputs and wire
Xoipn    ip ip_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoipp    ip ip_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoinn    in in_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoinp    in in_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoqpn    qp qp_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoqpp    qp qp_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoqnn    qn qn_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoqnp    qn qn_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
.ends mfe_divider

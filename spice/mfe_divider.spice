* ============================================================================
* mfe_divider.spice  CML divide-by-two with CMOS quadrature outputs
* ============================================================================
.subckt mfe_divider ckp ckn ip in qp qn nbias vddlo vss

* ----------------------------------------------------------------------------
* Input common mode
* ----------------------------------------------------------------------------
* 0.8 vddlo from about 1 kohm, so the 1 pF DC blocks charge in a few ns.
* The clock drives the latch clock pairs directly. A CML clock buffer took
* 1.1 mA and moved the I/Q skew by 5 ps at ss_cold.
Xrintop  vddlo   bias_in vss rhigh w=2u l=1.58u
Xrinbot  bias_in vss     vss rhigh w=2u l=6.67u
* 150 fF filters the common-mode ripple of the input pair
Xcin     bias_in vss     cap_cmim w=10u l=10u

* 500 ohm per side, 10% load on the 50 ohm source
Xrinp    ckp     bias_in vss rhigh w=2u l=0.59u
Xrinn    ckn     bias_in vss rhigh w=2u l=0.59u

* ----------------------------------------------------------------------------
* Master-slave divider
* ----------------------------------------------------------------------------
* I is taken from the master and Q from the slave, which takes the master
* state half a clock later, so I leads Q by 90 degrees.
* 7 x nbias into 700 ohm per latch, about 0.4 V of swing. The loads are rppd,
* whose sheet mismatch is a third of rhigh's, which cut the latch duty error
* at ss_cold from 2.1 to 0.4 ps.
* The pairs run at about 25 uA/um. Denser pairs at 4 um had gm R below one
* in the hold phase and the loop did not divide.
Xmtail   master_tail  nbias    vss          vss sg13_lv_nmos w=28u l=0.5u  ng=14
Xmclkt   master_track ckp      master_tail  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmclkh   master_hold  ckn      master_tail  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmdatp   master_n     slave_n  master_track vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmdatn   master_p     slave_p  master_track vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmholdp  master_n     master_p master_hold  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xmholdn  master_p     master_n master_hold  vss sg13_lv_nmos w=12u l=0.13u ng=6
* Xrmn is drawn 30 nm longer than the other loads, so that a simulation
* without mismatch leaves the balanced point from a 1 mV offset, not from
* rounding noise, and starts in the same state every run.
Xrmp     vddlo master_p vss rppd w=2u l=5.15u
Xrmn     vddlo master_n vss rppd w=2u l=5.18u

Xstail   slave_tail   nbias    vss          vss sg13_lv_nmos w=28u l=0.5u  ng=14
Xsclkt   slave_track  ckn      slave_tail   vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsclkh   slave_hold   ckp      slave_tail   vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsdatp   slave_n      master_p slave_track  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsdatn   slave_p      master_n slave_track  vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsholdp  slave_n      slave_p  slave_hold   vss sg13_lv_nmos w=12u l=0.13u ng=6
Xsholdn  slave_p      slave_n  slave_hold   vss sg13_lv_nmos w=12u l=0.13u ng=6
Xrsp     vddlo slave_p vss rppd w=2u l=5.15u
Xrsn     vddlo slave_n vss rppd w=2u l=5.15u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* 3 x nbias into 2.5 kohm, about 0.55 V of swing, pairs at 16 uA/um
* The latch swing alone leaves the self-biased inverters in weak inversion
* at ss, -20 C and 1.08 V, where the outputs stopped toggling.
* The load is raised as the current is cut, so the swing stays. The 0.4 mW
* saved pays for the output ties of the converters.
Xitail   i_tail     nbias    vss    vss sg13_lv_nmos w=12u l=0.5u  ng=6
Xibufp   i_buffer_n master_p i_tail vss sg13_lv_nmos w=8u  l=0.13u ng=4
Xibufn   i_buffer_p master_n i_tail vss sg13_lv_nmos w=8u  l=0.13u ng=4
Xribufp  vddlo i_buffer_p vss rppd w=2u l=18.7u
Xribufn  vddlo i_buffer_n vss rppd w=2u l=18.7u

Xqtail   q_tail     nbias    vss    vss sg13_lv_nmos w=12u l=0.5u  ng=6
Xqbufp   q_buffer_n slave_p  q_tail vss sg13_lv_nmos w=8u  l=0.13u ng=4
Xqbufn   q_buffer_p slave_n  q_tail vss sg13_lv_nmos w=8u  l=0.13u ng=4
Xrqbufp  vddlo q_buffer_p vss rppd w=2u l=18.7u
Xrqbufn  vddlo q_buffer_n vss rppd w=2u l=18.7u

* ----------------------------------------------------------------------------
* CML-to-CMOS converters
* ----------------------------------------------------------------------------
* Every converter device is two devices in parallel. The kit's mismatch model
* draws one gate-length error per device whatever its width, and at 0.13 um
* that error set most of the LO gap spread. Two halves average it, which cut
* the spread of the 30-sample gap at tt by about a fifth.

* coupling caps, 24 fF against about 10 fF of inverter input
Xccip    i_buffer_p ip_gate cap_cmim w=4u l=4u
Xccin    i_buffer_n in_gate cap_cmim w=4u l=4u
Xccqp    q_buffer_p qp_gate cap_cmim w=4u l=4u
Xccqn    q_buffer_n qn_gate cap_cmim w=4u l=4u

* trip-point feedback, 50 kohm for a corner near 100 MHz
Xrfip    ip_amp ip_gate vss rhigh w=0.5u l=17u
Xrfin    in_amp in_gate vss rhigh w=0.5u l=17u
Xrfqp    qp_amp qp_gate vss rhigh w=0.5u l=17u
Xrfqn    qn_amp qn_gate vss rhigh w=0.5u l=17u

* self-biased stage, two halves of the smallest that keeps its gain at 1.9 GHz
Xaipna    ip_amp ip_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xaipnb    ip_amp ip_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xaippa    ip_amp ip_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xaippb    ip_amp ip_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xainna    in_amp in_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xainnb    in_amp in_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xainpa    in_amp in_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xainpb    in_amp in_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xaqpna    qp_amp qp_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xaqpnb    qp_amp qp_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xaqppa    qp_amp qp_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xaqppb    qp_amp qp_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xaqnna    qn_amp qn_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xaqnnb    qn_amp qn_gate vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xaqnpa    qn_amp qn_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xaqnpb    qn_amp qn_gate vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1

* second gain stage, fan-out of one
Xmipna    ip_mid ip_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xmipnb    ip_mid ip_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xmippa    ip_mid ip_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xmippb    ip_mid ip_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xminna    in_mid in_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xminnb    in_mid in_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xminpa    in_mid in_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xminpb    in_mid in_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xmqpna    qp_mid qp_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xmqpnb    qp_mid qp_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xmqppa    qp_mid qp_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xmqppb    qp_mid qp_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xmqnna    qn_mid qn_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xmqnnb    qn_mid qn_amp vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1
Xmqnpa    qn_mid qn_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1
Xmqnpb    qn_mid qn_amp vddlo vddlo sg13_lv_pmos w=2u l=0.13u ng=1

* taper, fan-out of 2.7 into the output stage
Xpipna    ip_pre ip_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpipnb    ip_pre ip_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpippa    ip_pre ip_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpippb    ip_pre ip_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpinna    in_pre in_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpinnb    in_pre in_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpinpa    in_pre in_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpinpb    in_pre in_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpqpna    qp_pre qp_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpqpnb    qp_pre qp_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpqppa    qp_pre qp_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpqppb    qp_pre qp_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpqnna    qn_pre qn_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpqnnb    qn_pre qn_mid vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
Xpqnpa    qn_pre qn_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1
Xpqnpb    qn_pre qn_mid vddlo vddlo sg13_lv_pmos w=3u   l=0.13u ng=1

* complement ties, 0.4 of the taper stage
* The rising edge of each line is pulled onto the falling edge of its
* complement, which cancels the unequal rise and fall delays of the chain.
* They sit on the full-swing taper nodes, because on the gain-stage nodes
* at ss they held the lines against the weakly driven inverters.
* Drawn 20% above a third, because the output ties below widen the gap at
* ss_hot and these narrow it back.
Xxipna    in_pre ip_pre vss   vss   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xxipnb    in_pre ip_pre vss   vss   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xxippa    in_pre ip_pre vddlo vddlo sg13_lv_pmos w=1.2u l=0.13u ng=1
Xxippb    in_pre ip_pre vddlo vddlo sg13_lv_pmos w=1.2u l=0.13u ng=1
Xxinna    ip_pre in_pre vss   vss   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xxinnb    ip_pre in_pre vss   vss   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xxinpa    ip_pre in_pre vddlo vddlo sg13_lv_pmos w=1.2u l=0.13u ng=1
Xxinpb    ip_pre in_pre vddlo vddlo sg13_lv_pmos w=1.2u l=0.13u ng=1
Xxqpna    qn_pre qp_pre vss   vss   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xxqpnb    qn_pre qp_pre vss   vss   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xxqppa    qn_pre qp_pre vddlo vddlo sg13_lv_pmos w=1.2u l=0.13u ng=1
Xxqppb    qn_pre qp_pre vddlo vddlo sg13_lv_pmos w=1.2u l=0.13u ng=1
Xxqnna    qp_pre qn_pre vss   vss   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xxqnnb    qp_pre qn_pre vss   vss   sg13_lv_nmos w=0.6u l=0.13u ng=1
Xxqnpa    qp_pre qn_pre vddlo vddlo sg13_lv_pmos w=1.2u l=0.13u ng=1
Xxqnpb    qp_pre qn_pre vddlo vddlo sg13_lv_pmos w=1.2u l=0.13u ng=1

* output stage, 25 to 55 ps edges into one phase buffer and its line
Xoipna    ip ip_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoipnb    ip ip_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoippa    ip ip_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoippb    ip ip_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoinna    in in_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoinnb    in in_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoinpa    in in_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoinpb    in in_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoqpna    qp qp_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoqpnb    qp qp_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoqppa    qp qp_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoqppb    qp qp_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoqnna    qn qn_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoqnnb    qn qn_pre vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
Xoqnpa    qn qn_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4
Xoqnpb    qn qn_pre vddlo vddlo sg13_lv_pmos w=8u l=0.13u ng=4

* output ties, a fifth of the output stage
* Each output is pulled onto the opposite edge of its complement, which takes
* up most of the delay mismatch of the taper and the output stage. Between
* them and the taper ties, the gap spread from the divider's own devices
* falls from about 1.9 to 1.2 ps at tt.
Xyipna    in ip vss   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1
Xyipnb    in ip vss   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1
Xyippa    in ip vddlo vddlo sg13_lv_pmos w=1.5u  l=0.13u ng=1
Xyippb    in ip vddlo vddlo sg13_lv_pmos w=1.5u  l=0.13u ng=1
Xyinna    ip in vss   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1
Xyinnb    ip in vss   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1
Xyinpa    ip in vddlo vddlo sg13_lv_pmos w=1.5u  l=0.13u ng=1
Xyinpb    ip in vddlo vddlo sg13_lv_pmos w=1.5u  l=0.13u ng=1
Xyqpna    qn qp vss   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1
Xyqpnb    qn qp vss   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1
Xyqppa    qn qp vddlo vddlo sg13_lv_pmos w=1.5u  l=0.13u ng=1
Xyqppb    qn qp vddlo vddlo sg13_lv_pmos w=1.5u  l=0.13u ng=1
Xyqnna    qp qn vss   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1
Xyqnnb    qp qn vss   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1
Xyqnpa    qp qn vddlo vddlo sg13_lv_pmos w=1.5u  l=0.13u ng=1
Xyqnpb    qp qn vddlo vddlo sg13_lv_pmos w=1.5u  l=0.13u ng=1
.ends mfe_divider

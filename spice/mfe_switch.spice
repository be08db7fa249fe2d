* ============================================================================
* mfe_switch.spice  four-path NMOS mixer switches
* ============================================================================
.subckt mfe_switch rf if0 if1 if2 if3 lo0 lo1 lo2 lo3 vss
* 175 um for 7 ohm at tt with vcm from the replica; 70 fingers of 2.5 um
* keep the gate resistance low against the 30 ps edges
Xsw0 rf lo0 if0 vss sg13_lv_nmos w=175u l=0.13u ng=70
Xsw1 rf lo1 if1 vss sg13_lv_nmos w=175u l=0.13u ng=70
Xsw2 rf lo2 if2 vss sg13_lv_nmos w=175u l=0.13u ng=70
Xsw3 rf lo3 if3 vss sg13_lv_nmos w=175u l=0.13u ng=70
.ends mfe_switch

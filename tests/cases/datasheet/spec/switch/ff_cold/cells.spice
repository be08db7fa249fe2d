* The cells of bench switch
* mfe_switch
.subckt mfe_switch rf if0 if1 if2 if3 lo0 lo1 lo2 lo3 vss
.ends mfe_switch

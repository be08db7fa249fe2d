* The cells of bench frontend
* mfe_core, extracted by Magic
.subckt mfe_core rf if0 if1 if2 if3 ip in qp qn vddlo vss
Cw0 if0 if1 2.75852e-14
.ends mfe_core
* mfe_bias
.subckt mfe_bias vcm nbias vdd vddlo vss
.ends mfe_bias

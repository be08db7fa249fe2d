* core testbench: drawn mfe_core alone, driven by bench quadrature phases
* ============================================================================
* core.sp  LO pulses of the core from 50% quadrature phases
* ============================================================================
.include spice/mfe_core.spice

.param tlo   = 526.3158p
.param tedge = 30p
.param thigh = {tlo/2 - tedge}

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vddlo vddlo 0 {vdd}
vcm   vcm   0 0.25

* ----------------------------------------------------------------------------
* quadrature phases, 1.9 GHz, in the order ip, qp, in, qn
* ----------------------------------------------------------------------------
vip sip 0 pulse(0 {vdd} 0          {tedge} {tedge} {thigh} {tlo})
vqp sqp 0 pulse(0 {vdd} {tlo/4}    {tedge} {tedge} {thigh} {tlo})
vin sin 0 pulse(0 {vdd} {tlo/2}    {tedge} {tedge} {thigh} {tlo})
vqn sqn 0 pulse(0 {vdd} {3*tlo/4}  {tedge} {tedge} {thigh} {tlo})
rip sip ip 100
rqp sqp qp 100
rin sin in 100
rqn sqn qn 100

* ----------------------------------------------------------------------------
* core and switch terminations
* ----------------------------------------------------------------------------
xcore rf if0 if1 if2 if3 ip in qp qn vddlo 0 mfe_core
rrf  rf  vcm 50
rif0 if0 vcm 50
rif1 if1 vcm 50
rif2 if2 vcm 50
rif3 if3 vcm 50

.control
set num_threads=1
save v(vddlo) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3)

* Settle for four LO cycles, then keep six whole cycles.
tran 0.5p 5.2632n 2.1053n 1p
set wr_singlescale
set wr_vecnames
wrdata core.txt v(vddlo) v(xcore.lo0) v(xcore.lo1) v(xcore.lo2) v(xcore.lo3)
.endc
.end

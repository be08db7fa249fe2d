* ============================================================================
* ip.inc  IP, supplies, clock and trim pins shared by the RF decks
* ============================================================================
.include spice/mfe_top.spice
.include benches/trim.inc

* supplies
* vdd_offset moves the bias supply alone, for runs with the two supplies apart
.param vdd_offset = 0
vdd    vdd    0 {vdd + vdd_offset}
vddlo  vddlo_board 0 {vdd}

* vddlo bond wire, so the on-chip decoupling carries the drivers' charge
rbond  vddlo_board vddlo_wire 0.2
lbond  vddlo_wire  vddlo      1n

* clock, 50 ohm per side, 0.3 V peak open circuit
vckp   ckps   0     sin(0  0.3 3.8g)
vckn   ckns   0     sin(0 -0.3 3.8g)
rckp   ckps   ckp   50
rckn   ckns   ckn   50

* trim pins at CMOS levels
vt0    t0     0     {vdd*trim_b0}
vt1    t1     0     {vdd*trim_b1}
vt2    t2     0     {vdd*trim_b2}
vt3    t3     0     {vdd*trim_b3}
vt4    t4     0     {vdd*trim_b4}

xdut   rf ckp ckn ifip ifin ifqp ifqn t0 t1 t2 t3 t4 vdd vddlo 0 mfe_top

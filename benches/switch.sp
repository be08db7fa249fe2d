* switch on-resistance at the replica common mode
vdd   vdd   0 {vdd}
vddlo vddlo 0 {vdd}
xbias vcm nbias vdd vddlo 0 mfe_bias
cvcm  vcm 0 10p

* The switch sits on its own copy of vcm, because 1 mA of test current would
* pull the replica's output.
vs  s  0 0.25
vd  d  s 10m
x1  d  s ia ib ic vddlo 0 0 0 0 mfe_switch
va  ia 0 0
vb  ib 0 0
vc  ic 0 0

.control
op
let i_bias_ua = -1e6*i(vdd)
let vsupply = v(vdd)
let vplus = vsupply + 0.12
let vminus = vsupply - 0.12
set supply = $&vsupply
set plus = $&vplus
set minus = $&vminus
let nbias_v = v(nbias)
print i_bias_ua nbias_v
alter vs dc = v(vcm)
op
let vcm_v = v(s)
let r_sw_ohm = 10m/abs(i(vd))
print vcm_v r_sw_ohm

* supplies 0.12 V apart within 1.08 to 1.32 V, vddlo low then high
if $supply < 1.2
  alter vdd dc = $plus
else
  alter vddlo dc = $minus
end
op
alter vs dc = v(vcm)
op
let r_sw_lolow_ohm = 10m/abs(i(vd))
print r_sw_lolow_ohm

if $supply < 1.2
  alter vdd dc = $supply
  alter vddlo dc = $plus
else
  alter vddlo dc = $supply
  alter vdd dc = $minus
end
op
alter vs dc = v(vcm)
op
let r_sw_lohigh_ohm = 10m/abs(i(vd))
print r_sw_lohigh_ohm
.endc
.end

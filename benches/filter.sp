* ============================================================================
* filter.sp  acoustic filter model between 200 ohm terminations
* ============================================================================
.include benches/bvd_filter.spice

* source and load, 100 ohm per line
vsp  sp  0   dc 0 ac 0.5
vsn  sn  0   dc 0 ac 0.5 180
rsp  sp  ip  100
rsn  sn  in  100
xbvd ip  in  op on bvd_filter
rlp  op  0   100
rln  on  0   100

.control
ac lin 2001 1.5g 1.7g

* S21 against the 1 V differential source
let s21 = 2*(v(op) - v(on))
let s21_db = db(s21)
let gd = -deriv(cph(s21))/(2*pi)

meas ac peak_db max s21_db
let edge_db = peak_db - 3
meas ac f_lo when s21_db=edge_db rise=1
meas ac f_hi when s21_db=edge_db fall=last
meas ac s21_centre_db find s21_db at=1.6g
meas ac gd_max max gd from=f_lo to=f_hi

let fc_ghz = (f_lo + f_hi)/2/1e9
let bw_mhz = (f_hi - f_lo)/1e6
let loss_db = -s21_centre_db
let gd_max_ns = gd_max*1e9
print fc_ghz bw_mhz loss_db gd_max_ns
.endc
.end

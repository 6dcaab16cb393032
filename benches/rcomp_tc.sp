* pdro_rcomp temperature coefficient at code 255

VDD VDD 0 {vdd}
VG VG 0 0.66

* code 255, where the switches are a small share of R
X255 T255 VG VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 pdro_rcomp
I255 0 T255 0.5u

.control
* sweep the temperature at the operating point
option temp=-20
op
let r = v(T255) / 0.5u
set r_cold = $&r
option temp=27
op
let r = v(T255) / 0.5u
set r_room = $&r
option temp=100
op
let r = v(T255) / 0.5u
set r_hot = $&r

let tc1 = 1e6 * ($r_hot - $r_cold) / ($r_room * 120)
let r_kohm = $r_room / 1000
echo "tc1_ppm_k = $&tc1"
echo "r27_kohm = $&r_kohm"
.endc
.end

* pdro_rcomp temperature coefficient at codes 0 and 255, and of its resistor body

VDD VDD 0 {vdd}

* gate regulators fed with PTAT currents as the bias cell feeds them
XVREG VGA VGB 0 pdro_vreg
BGA 0 VGA I = 0.25u * (temper + 273.15) / 300.15
BGB 0 VGB I = 0.25u * (temper + 273.15) / 300.15

* code 255, where the switches are the smallest share of R
X255 T255 VGA VGB VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 pdro_rcomp
I255 0 T255 0.5u

* code 0, where they are the largest
X0 T0 VGA VGB 0 0 0 0 0 0 0 0 VDD 0 pdro_rcomp
I0 0 T0 0.5u

.control
* sweep the temperature at the operating point
option temp=-20
op
set r_cold = "$&v(T255)"
set r0_cold = "$&v(T0)"
let body = v(T255) - v(X255.RBOT)
set body_cold = "$&body"
option temp=27
op
set r_room = "$&v(T255)"
set r0_room = "$&v(T0)"
let body = v(T255) - v(X255.RBOT)
set body_room = "$&body"
option temp=100
op
set r_hot = "$&v(T255)"
set r0_hot = "$&v(T0)"
let body = v(T255) - v(X255.RBOT)
set body_hot = "$&body"

* first-order TC over -20 to 100 C, both codes carry the same 0.5 uA
let tc1 = 1e6 * ($r_hot - $r_cold) / ($r_room * 120)
let tc1_code0 = 1e6 * ($r0_hot - $r0_cold) / ($r0_room * 120)
let r_kohm = $r_room / 0.5u / 1000
echo "tc1_ppm_k = $&tc1"
echo "tc1_code0_ppm_k = $&tc1_code0"
echo "r27_kohm = $&r_kohm"

* the body alone, RTOP to RBOT, carries the same 0.5 uA at any code
let body_tc1 = 1e6 * ($body_hot - $body_cold) / ($body_room * 120)
echo "body_tc1_ppm_k = $&body_tc1"
.endc
.end

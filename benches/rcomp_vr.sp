* pdro_rcomp voltage at the V_R node with a PTAT I1

VDD VDD 0 {vdd}

* gate regulators fed with PTAT currents as the bias cell feeds them
XVREG VGA VGB 0 pdro_vreg
BGA 0 VGA I = 0.25u * (temper + 273.15) / 300.15
BGB 0 VGB I = 0.25u * (temper + 273.15) / 300.15

* I1 is PTAT, 0.5 uA at 27 C
X0 T0 VGA VGB 0 0 0 0 0 0 0 0 VDD 0 pdro_rcomp
B0 0 T0 I = 0.5u * (temper + 273.15) / 300.15
X255 T255 VGA VGB VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 pdro_rcomp
B255 0 T255 I = 0.5u * (temper + 273.15) / 300.15

.control
op
* print V_R at codes 0 and 255, which bound every code
let vr0 = v(T0)
let vr255 = v(T255)
echo "vr_code0_v = $&vr0"
echo "vr_code255_v = $&vr255"
.endc
.end

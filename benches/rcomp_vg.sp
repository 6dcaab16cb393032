* pdro_rcomp load on the regulated gate voltages VGA and VGB

VDD VDD 0 {vdd}

* VGA and VGB held near the highest regulator outputs, one pair of sources per code
VGA0 VGA0 0 0.85
VGB0 VGB0 0 0.47
VGA255 VGA255 0 0.85
VGB255 VGB255 0 0.47

* code 0, every driver in its low state
X0 T0 VGA0 VGB0 0 0 0 0 0 0 0 0 VDD 0 pdro_rcomp
I0 0 T0 0.5u

* code 255, every driver in its high state
X255 T255 VGA255 VGB255 VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 pdro_rcomp
I255 0 T255 0.5u

.control
op
* print the size of the current through each gate source in nA, either way
let load0 = 1e9 * abs(i(VGA0))
let load255 = 1e9 * abs(i(VGA255))
let loadb0 = 1e9 * abs(i(VGB0))
let loadb255 = 1e9 * abs(i(VGB255))
echo "vg_load0_na = $&load0"
echo "vg_load255_na = $&load255"
echo "vgb_load0_na = $&loadb0"
echo "vgb_load255_na = $&loadb255"
.endc
.end

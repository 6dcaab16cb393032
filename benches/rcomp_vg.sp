* pdro_rcomp load on the regulated gate voltage VG

VDD VDD 0 {vdd}

* VG held near the highest regulator output, one source per code
VG0 VG0 0 0.7
VG255 VG255 0 0.7

* code 0, every driver in its low state
X0 T0 VG0 0 0 0 0 0 0 0 0 VDD 0 pdro_rcomp
I0 0 T0 0.5u

* code 255, every driver in its high state
X255 T255 VG255 VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 pdro_rcomp
I255 0 T255 0.5u

.control
op
* print the size of the current through each VG source in nA, either way
let load0 = 1e9 * abs(i(VG0))
let load255 = 1e9 * abs(i(VG255))
echo "vg_load0_na = $&load0"
echo "vg_load255_na = $&load255"
.endc
.end

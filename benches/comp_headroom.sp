* pdro_comp tail headroom with both inputs at V_R

VDD VDD 0 {vdd}

* V_R and the bias follow the PTAT bias current, 0.30 V and 0.1 uA at 27 C
BVR INN 0 V = 0.30 * (temper + 273.15) / 300.15
VSAME INP INN 0
BIB IB 0 I = 0.1u * (temper + 273.15) / 300.15

XCMP INP INN OUT IB VDD 0 pdro_comp

.control
* supply current at VDD and at 0.1 V less, where a tail in saturation barely changes
op
let tail_vsd_v = v(VDD) - v(xcmp.tail)
let full_a = -i(VDD)
let lower_v = v(VDD) - 0.1
set vsd = "$&tail_vsd_v"
set full = "$&full_a"
alter VDD = $&lower_v
op
let tail_drop_pct = 100 * ($full + i(VDD)) / $full
echo "tail_vsd_v = $vsd"
echo "tail_drop_pct = $&tail_drop_pct"
.endc
.end

* pdro_rcomp resistance at four trim codes
** Fields in braces are filled by elk-trim rcomp-table.
.lib {library} tt
.include {netlist}
.temp 27
.options savecurrents=0

VDD VDD 0 1.2
VG VG 0 {vg}

* one instance per code, each fed with I1 into RTOP
{instances}

* one switch unit alone, for the hand calculation
XU UD VG 0 0 {switch} w={unit_w} l={unit_l}
VU UD 0 {unit_vds}

.control
op
{measures}
let g_unit = -i(VU) / {unit_vds}
echo "g_unit = $&g_unit"
{finish}
.endc
.end

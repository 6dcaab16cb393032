* pdro_rcomp resistance at four trim codes
** Fields in braces are filled by elk-trim rcomp-table.
.lib {library} tt
.include {netlist}
.temp 27
.options savecurrents=0

VDD VDD 0 1.2

* gate regulators, kit diodes at their 27 C feeds
{regulators}

* one instance per code, each fed with I1 into RTOP
{instances}

* one switch unit on VGA and one correction device on VGB at each drain voltage, for the hand
* calculation
{elements}

.control
op
{measures}
{element_measures}
{finish}
.endc
.end

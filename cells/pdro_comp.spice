* pdro_comp three-stage comparator with unequal stage currents
** IB is the diode of the bias mirror, which the bias cell pulls 0.1 uA from.
** The load mirror's diode sits on the INN side. While INP is below INN the INP device can carry
** only what the mirror sinks, so N2 rises to the tail, that device runs in triode at half the
** tail current, and the tail stays at INN plus one source-gate voltage instead of following INP.
** At the crossing N2 falls, N3 rises on the 0.1 uA load, and OUT falls hard. OUT rises slowly on
** its 0.1 uA load after INP falls again.

.subckt pdro_comp INP INN OUT IB VDD VSS

* bias diode and tail
XB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comparator.bias_unit_w_um} l={comparator.bias_unit_l_um}
{repeat comparator.tail_units} XT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comparator.bias_unit_w_um} l={comparator.bias_unit_l_um}

* input pair, n-well at the tail; N2 is the first stage output
{repeat comparator.input_units} XIP N2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={comparator.input_unit_w_um} l={comparator.input_l_um}
{repeat comparator.input_units} XIN N1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={comparator.input_unit_w_um} l={comparator.input_l_um}

* mirror load, diode on the INN side
{repeat comparator.load_units} XLD N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={comparator.load_unit_w_um} l={comparator.load_l_um}
{repeat comparator.load_units} XLM N2 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={comparator.load_unit_w_um} l={comparator.load_l_um}

* second stage, one load unit on 0.1 uA against the 0.08 uA of each diode unit, so that it
* trips with N2 a few millivolts above N1
XS2 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={comparator.load_unit_w_um} l={comparator.load_l_um}
{repeat comparator.second_load_units} XS2L N3 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comparator.bias_unit_w_um} l={comparator.bias_unit_l_um}

* output stage, the hard pull-down at the crossing
XS OUT N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={comparator.output_w_um} l={comparator.output_l_um}
{repeat comparator.output_load_units} XSL OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comparator.bias_unit_w_um} l={comparator.bias_unit_l_um}

* dummies at the ends of the matched rows: the input row in the tail's well, the load rows and
* the bias rows
{repeat comparator.input_dummies} XDI TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={comparator.input_unit_w_um} l={comparator.input_l_um}
{repeat comparator.load_dummies} XDL VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={comparator.load_unit_w_um} l={comparator.load_l_um}
{repeat comparator.bias_dummies} XDB VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comparator.bias_unit_w_um} l={comparator.bias_unit_l_um}

.ends pdro_comp

* pdro_comp two-stage comparator with unequal stage currents
** IB is the diode of the bias mirror, which the bias cell pulls 0.1 uA from.
** OUT falls hard when INP rises above INN, and rises slowly on the 0.1 uA load.

.subckt pdro_comp INP INN OUT IB VDD VSS

* bias diode and tail
XB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comparator.bias_unit_w_um} l={comparator.bias_unit_l_um}
{repeat comparator.tail_units} XT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comparator.bias_unit_w_um} l={comparator.bias_unit_l_um}

* input pair, n-well at the tail
{repeat comparator.input_units} XIP N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={comparator.input_unit_w_um} l={comparator.input_l_um}
{repeat comparator.input_units} XIN N2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={comparator.input_unit_w_um} l={comparator.input_l_um}

* mirror load, N2 is the first stage output
{repeat comparator.load_units} XLD N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={comparator.load_unit_w_um} l={comparator.load_l_um}
{repeat comparator.load_units} XLM N2 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={comparator.load_unit_w_um} l={comparator.load_l_um}

* second stage
XS OUT N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={comparator.second_w_um} l={comparator.second_l_um}
{repeat comparator.second_load_units} XSL OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={comparator.bias_unit_w_um} l={comparator.bias_unit_l_um}

.ends pdro_comp

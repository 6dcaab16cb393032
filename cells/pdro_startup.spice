* pdro_startup pulse-started start-up and core reset
** The kick is decided when ST_UP rises. A copy of about four times the bias core's current
** (XSP, gates on PBC) is set against a weak sink (XSN, long nfets in series that conduct only
** while ST_UP is high). With the bias at rest the sink pulls X low, XLA and XLB set the kick
** enable K, and the kick nfets XKB and XKC pull the core's pfet gate PBC and the cascode gate
** PC towards VSS. The kick soon lifts X, but a weak latch (XIP and XIN with the keepers XHP and
** XHN) holds K high until ST_UP falls. With the bias running, X stays near VDD, the keeper XHN
** holds K low against the leakage of XLA, and the pulse leaves the bias alone. ST_UP high also
** holds RST high. With ST_UP low, XLR holds K at VSS and the sink is off, so the circuit draws
** only leakage. The buffer's devices are 1 um long, because the off device of each inverter
** leaks from VDD to VSS while ST_UP is low.

.subckt pdro_startup ST_UP RST PBC PC VDD VSS

* bias sense
XSP_1 X PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_pfet_w_um} l={startup.sense_pfet_l_um}
XSP_2 X PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_pfet_w_um} l={startup.sense_pfet_l_um}
XSP_3 X PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_pfet_w_um} l={startup.sense_pfet_l_um}
XSP_4 X PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_pfet_w_um} l={startup.sense_pfet_l_um}
XSN_1 X ST_UP SN_1 VSS sky130_fd_pr__nfet_01v8_lvt w={startup.sink_w_um} l={startup.sink_l_um}
XSN_2 SN_1 ST_UP SN_2 VSS sky130_fd_pr__nfet_01v8_lvt w={startup.sink_w_um} l={startup.sink_l_um}
XSN_3 SN_2 ST_UP SN_3 VSS sky130_fd_pr__nfet_01v8_lvt w={startup.sink_w_um} l={startup.sink_l_um}
XSN_4 SN_3 ST_UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.sink_w_um} l={startup.sink_l_um}

* kick enable, charged while ST_UP is high and X is low, cleared while ST_UP is low
XLA LA X VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.set_pfet_w_um} l={startup.set_pfet_l_um}
XLB K STB LA VDD sky130_fd_pr__pfet_01v8_lvt w={startup.set_pfet_w_um} l={startup.set_pfet_l_um}
XLR K STB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.latch_nfet_w_um} l={startup.latch_nfet_l_um}
XIP KN K VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.latch_pfet_w_um} l={startup.latch_pfet_l_um}
XIN KN K VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.latch_nfet_w_um} l={startup.latch_nfet_l_um}
XHP K KN VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.keeper_w_um} l={startup.keeper_l_um}
XHN K KN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.keeper_w_um} l={startup.keeper_l_um}

* kick
XKB PBC K VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.kick_w_um} l={startup.kick_l_um}
XKC PC K VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.kick_w_um} l={startup.kick_l_um}

* reset buffer
XRAP STB ST_UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.buffer_pfet_w_um} l={startup.buffer_pfet_l_um}
XRAN STB ST_UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.buffer_nfet_w_um} l={startup.buffer_nfet_l_um}
XRBP RST STB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.buffer_pfet_w_um} l={startup.buffer_pfet_l_um}
XRBN RST STB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.buffer_nfet_w_um} l={startup.buffer_nfet_l_um}

.ends pdro_startup

* pdro_startup pulse-started start-up and core reset
** ST_UP high pulls the core's pfet gate PBC and the cascode gate PC towards VSS through two
** long nfets, which drives current into the bias core, and holds RST high. With ST_UP low both
** nfets are off. The buffer's devices are 1 um long, because the off device of each inverter
** leaks from VDD to VSS while ST_UP is low.

.subckt pdro_startup ST_UP RST PBC PC VDD VSS

* kick
XKB PBC ST_UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.kick_w_um} l={startup.kick_l_um}
XKC PC ST_UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.kick_w_um} l={startup.kick_l_um}

* reset buffer
XRAP STB ST_UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.buffer_pfet_w_um} l={startup.buffer_pfet_l_um}
XRAN STB ST_UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.buffer_nfet_w_um} l={startup.buffer_nfet_l_um}
XRBP RST STB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.buffer_pfet_w_um} l={startup.buffer_pfet_l_um}
XRBN RST STB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.buffer_nfet_w_um} l={startup.buffer_nfet_l_um}

.ends pdro_startup

* pdro_startup pulse-started start-up and core reset
** The kick is decided when ST_UP rises. A copy of about four times the bias core's current (XSP,
** gates on PBC) is set against a weak sink (XSN, long nfets in series that conduct only while ST_UP
** is high). With the bias at rest the sink pulls X low, XLA and XLB set the kick enable K, and the
** kick lifts the core's nfet gate NB and the nfet cascode gate NC from VDD (XKB, XKC) and pulls the
** pfet cascode gate PC towards VSS (XKD). XKB is a standard-threshold pfet, because an lvt one
** leaks into NB at 100 C while it is off and so moves I_B. Once the core's own current lifts X, XLX
** clears K, so the kick ends as soon as the bias runs and does not overdrive it. The latch (XIP and
** XIN with the weak keepers XHP and XHN) holds K between the two. With the bias running when ST_UP
** rises, X stays near VDD, K stays low and the pulse leaves the bias alone.
** The mirror gate PB carries about 14 pF, which the reference branch alone would take tens of
** microseconds to pull down. While ST_UP is high and K is low, a sense device on PB (XQS, as dense
** as the mirror units give or take 20%) is set against an nfet copy of I_B (XQC), and while the
** copy wins, node D is low and the booster XQB pulls PB down. It stops once the mirror carries
** about its current, so that the mirror set is at its operating point when ST_UP falls. While ST_UP
** is low, XQP holds D high and XQG cuts the copy off, so a pulse given while the bias runs finds
** D high and leaves the booster off.
** ST_UP high also holds RST high. With ST_UP low, XLR holds K at VSS, the sink and the sense branch
** are off, D is at VDD and E at VSS, so the circuit draws only leakage. The buffer's devices are
** 1 um long, because the off device of each inverter leaks from VDD to VSS while ST_UP is low.

.subckt pdro_startup ST_UP RST PBC PC NB NC PB VDD VSS

* bias sense
XSP_1 X PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_pfet_w_um} l={startup.sense_pfet_l_um}
XSP_2 X PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_pfet_w_um} l={startup.sense_pfet_l_um}
XSP_3 X PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_pfet_w_um} l={startup.sense_pfet_l_um}
XSP_4 X PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_pfet_w_um} l={startup.sense_pfet_l_um}
XSN_1 X ST_UP SN_1 VSS sky130_fd_pr__nfet_01v8_lvt w={startup.sink_w_um} l={startup.sink_l_um}
XSN_2 SN_1 ST_UP SN_2 VSS sky130_fd_pr__nfet_01v8_lvt w={startup.sink_w_um} l={startup.sink_l_um}
XSN_3 SN_2 ST_UP SN_3 VSS sky130_fd_pr__nfet_01v8_lvt w={startup.sink_w_um} l={startup.sink_l_um}
XSN_4 SN_3 ST_UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.sink_w_um} l={startup.sink_l_um}

* kick enable, charged while ST_UP is high and X is low, cleared while ST_UP is low or X is high
XLA LA X VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.set_pfet_w_um} l={startup.set_pfet_l_um}
XLB K STB LA VDD sky130_fd_pr__pfet_01v8_lvt w={startup.set_pfet_w_um} l={startup.set_pfet_l_um}
XLR K STB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.latch_nfet_w_um} l={startup.latch_nfet_l_um}
XIP KN K VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.latch_pfet_w_um} l={startup.latch_pfet_l_um}
XIN KN K VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.latch_nfet_w_um} l={startup.latch_nfet_l_um}
XHP K KN VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.keeper_w_um} l={startup.keeper_l_um}
XHN K KN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.keeper_w_um} l={startup.keeper_l_um}
XLX K X VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.latch_nfet_w_um} l={startup.latch_nfet_l_um}

* kick
{repeat startup.kick_nb_units} XKB NB KN VDD VDD sky130_fd_pr__pfet_01v8 w={startup.kick_nb_w_um} l={startup.kick_nb_l_um}
XKC NC KN VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.kick_w_um} l={startup.kick_l_um}
XKD PC K VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.kick_w_um} l={startup.kick_l_um}

* mirror sense, on only while ST_UP is high: a device on PB against a copy of I_B
XQE Q0 STB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_casc_w_um} l={startup.sense_casc_l_um}
XQS Q1 PB Q0 VDD sky130_fd_pr__pfet_01v8_lvt w={startup.mirror_sense_w_um} l={startup.mirror_sense_l_um}
XQSC D PC Q1 VDD sky130_fd_pr__pfet_01v8_lvt w={startup.sense_casc_w_um} l={startup.sense_casc_l_um}
XQCC D NC Q2 VSS sky130_fd_pr__nfet_01v8_lvt w={startup.copy_w_um} l={startup.sense_casc_l_um}
XQG Q2 ST_UP Q3 VSS sky130_fd_pr__nfet_01v8_lvt w={startup.copy_w_um} l={startup.sense_casc_l_um}
{repeat startup.copy_units} XQC Q3 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.copy_w_um} l={startup.copy_l_um}

* D held high while ST_UP is low, so that E stays low when a pulse comes while the bias runs
XQP D ST_UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.latch_pfet_w_um} l={startup.latch_pfet_l_um}

* booster enable E, high only while ST_UP is high, K is low and D is low
XEP1 E1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.latch_pfet_w_um} l={startup.latch_pfet_l_um}
XEP2 E2 STB E1 VDD sky130_fd_pr__pfet_01v8_lvt w={startup.latch_pfet_w_um} l={startup.latch_pfet_l_um}
XEP3 E K E2 VDD sky130_fd_pr__pfet_01v8_lvt w={startup.latch_pfet_w_um} l={startup.latch_pfet_l_um}
XEN1 E D VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.latch_nfet_w_um} l={startup.latch_nfet_l_um}
XEN2 E STB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.latch_nfet_w_um} l={startup.latch_nfet_l_um}
XEN3 E K VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.latch_nfet_w_um} l={startup.latch_nfet_l_um}

* booster
XQB PB E VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.booster_w_um} l={startup.booster_l_um}

* reset buffer
XRAP STB ST_UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.buffer_pfet_w_um} l={startup.buffer_pfet_l_um}
XRAN STB ST_UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.buffer_nfet_w_um} l={startup.buffer_nfet_l_um}
XRBP RST STB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={startup.buffer_pfet_w_um} l={startup.buffer_pfet_l_um}
XRBN RST STB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={startup.buffer_nfet_w_um} l={startup.buffer_nfet_l_um}

.ends pdro_startup

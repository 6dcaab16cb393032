* pdro_core oscillator core
** I2 enters at VC and charges C1 through S1 or C2 through S2, while S4 or S3 discharges the
** other capacitor. The comparator's hard edge at the crossing of VC and VR clocks the
** flip-flop, which swaps the capacitors. IB is the comparator's bias diode. While RST is high
** the flip-flop is reset, S1 and S2 are open and S3 and S4 discharge both capacitors, and the
** clamp XRC holds VC at VSS. Without the clamp I2 lifts VC to VDD in the reset, the
** comparator's tail follows it, and at the release the tail's fall pulls VR below VC, so that
** the comparator may see no crossing and the core stops with VC at the rail.

.subckt pdro_core VC VR IB RST CLK VDD VSS

* comparator
XCMP VC VR CMPO IB VDD VSS pdro_comp

* flip-flop and switch phases
XFF CMPO RST Q PH1 PH2 DIS1 DIS2 VDD VSS pdro_ff

* switches
XS1 VC PH1 V1 VSS sky130_fd_pr__nfet_01v8_lvt w={core.steer_w_um} l={core.steer_l_um}
XS2 VC PH2 V2 VSS sky130_fd_pr__nfet_01v8_lvt w={core.steer_w_um} l={core.steer_l_um}
XS3 V1 DIS1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={core.discharge_w_um} l={core.discharge_l_um}
XS4 V2 DIS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={core.discharge_w_um} l={core.discharge_l_um}

* reset clamp
XRC VC RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w={core.clamp_w_um} l={core.clamp_l_um}

* capacitors, top plate first
{repeat core.c1_units} XC1 V1 VSS sky130_fd_pr__cap_mim_m3_1 w={core.cap_unit_w_um} l={core.cap_unit_l_um}
{repeat core.c2_units} XC2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w={core.cap_unit_w_um} l={core.cap_unit_l_um}
{repeat core.c3_units} XC3 VR VSS sky130_fd_pr__cap_mim_m3_1 w={core.cap_unit_w_um} l={core.cap_unit_l_um}

* output buffer, its pfets longer than the logic's since their off leakage was the largest at ff,
* 100 C and 1.1 V (design review K5)
XO1P QO Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.buffer_pfet_l_um}
XO1N QO Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XO2P CLK QO VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.buffer_pfet_w_um} l={logic.buffer_pfet_l_um}
XO2N CLK QO VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.buffer_nfet_w_um} l={logic.nfet_l_um}

.ends pdro_core

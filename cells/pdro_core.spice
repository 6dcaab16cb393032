* pdro_core oscillator core
** I2 enters at VC and charges C1 through S1 or C2 through S2, while S4 or S3 discharges the
** other capacitor. The comparator's hard edge at the crossing of VC and VR clocks the
** flip-flop, which swaps the capacitors. IB is the comparator's bias diode. While the core's
** reset RSTC is high the flip-flop is reset, S1 and S2 are open and S3 and S4 discharge both
** capacitors, and the clamp XRC holds VC at VSS. Without the clamp I2 lifts VC to VDD in the
** reset, the comparator's tail follows it, and at the release the tail's fall pulls VR below VC,
** so that the comparator may see no crossing and the core stops with VC at the rail.
** RST sets RSTC, and RSTC ends only once the comparator's output has risen above mid-rail with
** VC clamped, that is once the comparator works at the V_R it has. While V_R is still low after
** a reset the first stage has no headroom and its output sits low (at fs, 100 C and 1.1 V until
** V_R reaches about 0.17 V), and a release then would let the master latch take that low output
** as a crossing and leave the slave waiting for a rise that the first ramp can cut short. The
** latch powers up ready (WAIT carries a gate capacitor and rises last), so that without a pulse
** on ST_UP the core behaves as it would without the latch.

.subckt pdro_core VC VR IB RST CLK VDD VSS

* comparator
XCMP VC VR CMPO IB VDD VSS pdro_comp

* flip-flop and switch phases
XFF CMPO RSTC Q PH1 PH2 DIS1 DIS2 VDD VSS pdro_ff

* ready detector, high once the comparator's output is above mid-rail
XRHP RHB CMPO VDD VDD sky130_fd_pr__pfet_01v8_lvt w={core.ready_pfet_w_um} l={logic.pfet_l_um}
XRHN RHB CMPO VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={core.ready_nfet_l_um}
XRIP RHI RHB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XRIN RHI RHB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

* ready latch, RDY = NOR(RST, WAIT) and WAIT = NOR(RHI, RDY)
XYP1 YP RST VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XYP2 RDY WAIT YP VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XYN1 RDY RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XYN2 RDY WAIT VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XWP1 WP RHI VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XWP2 WAIT RDY WP VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XWN1 WAIT RHI VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XWN2 WAIT RDY VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XWC VSS WAIT VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.state_cap_w_um} l={logic.state_cap_l_um}

* core reset, the inverse of RDY
XCRP RSTC RDY VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XCRN RSTC RDY VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

* switches
XS1 VC PH1 V1 VSS sky130_fd_pr__nfet_01v8_lvt w={core.steer_w_um} l={core.steer_l_um}
XS2 VC PH2 V2 VSS sky130_fd_pr__nfet_01v8_lvt w={core.steer_w_um} l={core.steer_l_um}
XS3 V1 DIS1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={core.discharge_w_um} l={core.discharge_l_um}
XS4 V2 DIS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={core.discharge_w_um} l={core.discharge_l_um}

* reset clamp
XRC VC RSTC VSS VSS sky130_fd_pr__nfet_01v8_lvt w={core.clamp_w_um} l={core.clamp_l_um}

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

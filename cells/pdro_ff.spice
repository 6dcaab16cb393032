* pdro_ff toggle flip-flop with reset and non-overlapping switch phases
** Q toggles once for each fall of CMP, the comparator output, and RST high holds Q low.
** Two latches share the toggle. The master M is open while LO is high, which needs CMP well
** below mid-rail, and takes TB, the inverted slave. The slave T is open while HI is high, which
** needs CMP near VDD, and takes Q. The two thresholds are apart at every corner, so the latches
** are never open together and the state moves once per fall and return of CMP, however slowly
** CMP returns. Each latch is a weak keeper that a transmission gate from a driven node
** overwrites, so no node of the state floats between series devices. Each state node also
** carries an nfet gate capacitor, so that it holds more charge than the simulator's charge
** tolerance and a step that flips it is seen by the truncation-error control.
** PH1 closes S1 and PH2 closes S2, DIS1 and DIS2 close S3 and S4. RST opens S1 and S2 and
** closes S3 and S4. PH1 and PH2 come from three-input NORs that each wait for the other phase,
** with weak pull-ups, so that S1 and S2 are never on together.

.subckt pdro_ff CMP RST Q PH1 PH2 DIS1 DIS2 VDD VSS

* master enable, a low threshold from weak pull-ups, held low in reset
XLP1 LP CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.fire_pfet_l_um}
XLP2 LO RST LP VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.fire_pfet_l_um}
XLN1 LO CMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.fire_nfet_w_um} l={logic.nfet_l_um}
XLN2 LO RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XLBP LOB LO VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XLBN LOB LO VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

* slave enable, a high threshold from a weak pull-down
XHP HB CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.arm_pfet_w_um} l={logic.pfet_l_um}
XHN HB CMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.arm_nfet_l_um}
XIP HI HB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XIN HI HB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

* master, Q follows M
XMGN M LO TB VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XMGP M LOB TB VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XQBP QB M VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XQBN QB M VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XQP Q QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XQN Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XMKP M QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.keeper_l_um}
XMKN M QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.keeper_l_um}
XMR M RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XMC VSS M VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.state_cap_w_um} l={logic.state_cap_l_um}

* slave
XTGN T HI Q VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XTGP T HB Q VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XTBP TB T VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XTBN TB T VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XTKP T TB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.keeper_l_um}
XTKN T TB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.keeper_l_um}
XTR T RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XTC VSS T VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.state_cap_w_um} l={logic.state_cap_l_um}

* phase 1, NOR of QB, RST and PH2
XA1P A1 QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.driver_pfet_w_um} l={logic.driver_pfet_l_um}
XA2P A2 RST A1 VDD sky130_fd_pr__pfet_01v8_lvt w={logic.driver_pfet_w_um} l={logic.driver_pfet_l_um}
XA3P PH1 PH2 A2 VDD sky130_fd_pr__pfet_01v8_lvt w={logic.driver_pfet_w_um} l={logic.driver_pfet_l_um}
XA1N PH1 QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.driver_nfet_w_um} l={logic.driver_nfet_l_um}
XA2N PH1 RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.driver_nfet_w_um} l={logic.driver_nfet_l_um}
XA3N PH1 PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.driver_nfet_w_um} l={logic.driver_nfet_l_um}

* phase 2, NOR of Q, RST and PH1
XB1P B1 Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.driver_pfet_w_um} l={logic.driver_pfet_l_um}
XB2P B2 RST B1 VDD sky130_fd_pr__pfet_01v8_lvt w={logic.driver_pfet_w_um} l={logic.driver_pfet_l_um}
XB3P PH2 PH1 B2 VDD sky130_fd_pr__pfet_01v8_lvt w={logic.driver_pfet_w_um} l={logic.driver_pfet_l_um}
XB1N PH2 Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.driver_nfet_w_um} l={logic.driver_nfet_l_um}
XB2N PH2 RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.driver_nfet_w_um} l={logic.driver_nfet_l_um}
XB3N PH2 PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.driver_nfet_w_um} l={logic.driver_nfet_l_um}

* discharge phases
XD1P DIS1 PH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XD1N DIS1 PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XD2P DIS2 PH2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XD2N DIS2 PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

.ends pdro_ff

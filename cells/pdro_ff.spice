* pdro_ff toggle flip-flop with reset and non-overlapping switch phases
** Q toggles on each falling edge of CMP, the comparator output, and RST high holds Q low.
** PH1 closes S1 and PH2 closes S2, DIS1 and DIS2 close S3 and S4. RST opens S1 and S2
** and closes S3 and S4. PH1 and PH2 come from three-input NORs that each wait for the
** other phase, with weak pull-ups, so that S1 and S2 are never on together.

.subckt pdro_ff CMP RST Q PH1 PH2 DIS1 DIS2 VDD VSS

* clock input, a Schmitt trigger so that the swap cannot cut the clock edge short
XSP1 SP CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XSP2 CKS CMP SP VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XSP3 SP CKS VSS VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XSN1 SN CMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XSN2 CKS CMP SN VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XSN3 SN CKS VDD VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

* two inverters that sharpen the clock edge
XKAP CKA CKS VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XKAN CKA CKS VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XKBP CK CKA VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XKBN CK CKA VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

* reset, active low inside
XRBP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XRBN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

* toggle feedback, QB delayed by two slow inverters to hold D past the clock edge
XDAP DA QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.delay_w_um} l={logic.delay_l_um}
XDAN DA QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.delay_w_um} l={logic.delay_l_um}
XDBP D DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.delay_w_um} l={logic.delay_l_um}
XDBN D DA VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.delay_w_um} l={logic.delay_l_um}

* edge-triggered D flip-flop of six NAND gates
XNAP1 NA NB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNAP2 NA ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNAN1 NA NB NA1 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNAN2 NA1 ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNBP1 NB NA VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNBP2 NB CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNBP3 NB RSTB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNBN1 NB NA NB1 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNBN2 NB1 CK NB2 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNBN3 NB2 RSTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNCP1 NC NB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNCP2 NC CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNCP3 NC ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNCN1 NC NB NC1 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNCN2 NC1 CK NC2 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNCN3 NC2 ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNDP1 ND NC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNDP2 ND D VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNDP3 ND RSTB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XNDN1 ND NC ND1 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNDN2 ND1 D ND2 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XNDN3 ND2 RSTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

* output latch
XQAP1 Q NB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XQAP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XQAN1 Q NB QA1 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XQAN2 QA1 QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XQCP1 QB Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XQCP2 QB NC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XQCP3 QB RSTB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={logic.pfet_w_um} l={logic.pfet_l_um}
XQCN1 QB Q QC1 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XQCN2 QC1 NC QC2 VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}
XQCN3 QC2 RSTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={logic.nfet_w_um} l={logic.nfet_l_um}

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

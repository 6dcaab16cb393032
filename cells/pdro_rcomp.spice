* pdro_rcomp composite resistor with programmable switch array and curvature correction
** Template lines that start with two stars are left out of the netlist.
** {section.key} is a size from the sizing file. A line {chain NAME FROM TO SECTION} stands for
** the segments of SECTION in series from FROM to TO. A line that starts {repeat section.key}
** stands for that many copies of the device, named NAME_1, NAME_2 and so on, and a line that
** starts {stack section.key} stands for that many copies in series from drain to source.
** The body carries the positive TC, the switch stacks on VGA the negative TC of R_ON in
** moderate inversion, and the correction device on VGB, in weak inversion, bends R down at
** the hot end.

.subckt pdro_rcomp RTOP VGA VGB D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] VDD VSS

* body, two parallel strings
{chain XRA RTOP RBOT main}
{chain XRB RTOP RBOT main}

* resistor dummies, one at each end of each string
XRDA1 VSS VSS VSS {rcomp.device} l={rcomp.main_segment_l_um}
XRDA2 VSS VSS VSS {rcomp.device} l={rcomp.main_segment_l_um}
XRDB1 VSS VSS VSS {rcomp.device} l={rcomp.main_segment_l_um}
XRDB2 VSS VSS VSS {rcomp.device} l={rcomp.main_segment_l_um}

* switch array, every switch a series stack of one unit, g0 always on
{stack psa.g0_stack} XSG0 RBOT VGA VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}
{stack psa.bit0_stack} XS0 RBOT G[0] VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}
{stack psa.bit1_stack} XS1 RBOT G[1] VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}
{stack psa.bit2_stack} XS2 RBOT G[2] VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}
{stack psa.bit3_stack} XS3 RBOT G[3] VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}
{stack psa.bit4_stack} XS4 RBOT G[4] VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}
{stack psa.bit5_stack} XS5 RBOT G[5] VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}
{stack psa.bit6_stack} XS6 RBOT G[6] VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}
{stack psa.bit7_stack} XS7 RBOT G[7] VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}

* switch dummies, one at each end of the array
XSD1 VSS VSS VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}
XSD2 VSS VSS VSS VSS {psa.device} w={psa.unit_w_um} l={psa.l_um}

* curvature correction across the array, devices in parallel on VGB
{repeat correction.devices} XC RBOT VGB VSS VSS {correction.device} w={correction.w_um} l={correction.l_um}

* correction dummies, one at each end
XCD1 VSS VSS VSS VSS {correction.device} w={correction.w_um} l={correction.l_um}
XCD2 VSS VSS VSS VSS {correction.device} w={correction.w_um} l={correction.l_um}

* gate drivers, the second inverter supplied from VGA, D[k] high puts VGA on G[k]
XDP0 N[0] D[0] VDD VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XDN0 N[0] D[0] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XEP0 G[0] N[0] VGA VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XEN0 G[0] N[0] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XDP1 N[1] D[1] VDD VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XDN1 N[1] D[1] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XEP1 G[1] N[1] VGA VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XEN1 G[1] N[1] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XDP2 N[2] D[2] VDD VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XDN2 N[2] D[2] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XEP2 G[2] N[2] VGA VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XEN2 G[2] N[2] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XDP3 N[3] D[3] VDD VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XDN3 N[3] D[3] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XEP3 G[3] N[3] VGA VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XEN3 G[3] N[3] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XDP4 N[4] D[4] VDD VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XDN4 N[4] D[4] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XEP4 G[4] N[4] VGA VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XEN4 G[4] N[4] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XDP5 N[5] D[5] VDD VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XDN5 N[5] D[5] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XEP5 G[5] N[5] VGA VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XEN5 G[5] N[5] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XDP6 N[6] D[6] VDD VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XDN6 N[6] D[6] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XEP6 G[6] N[6] VGA VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XEN6 G[6] N[6] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XDP7 N[7] D[7] VDD VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XDN7 N[7] D[7] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}
XEP7 G[7] N[7] VGA VDD sky130_fd_pr__pfet_01v8_lvt w={driver.pfet_w_um} l={driver.pfet_l_um}
XEN7 G[7] N[7] VSS VSS sky130_fd_pr__nfet_01v8_lvt w={driver.nfet_w_um} l={driver.nfet_l_um}

.ends pdro_rcomp

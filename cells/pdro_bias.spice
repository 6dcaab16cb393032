* pdro_bias current reference and mirror set
** A subthreshold beta multiplier with N = 8 sets I_B = ln N V_T / R_B in the core, whose
** mirrors are cascoded with low-voltage cascodes on both sides. An nfet sink copies I_B into the
** strong-inversion reference diode PB, and the mirror set gives I1 and I2 at twice I_B, the VGA
** and VGB regulator feeds at I_B each and the comparator's 0.1 uA sink. Each mirror unit is a series stack of
** four devices, because the pfet model ends at L = 20 um. The start-up cell kicks NB, NC and PC,
** senses the core's current on PBC, copies I_B from NB and pulls the mirror gate PB.

.subckt pdro_bias I1 I2 ICMP IVGA IVGB PBC PC NB NC PB VDD VSS

* core, branch 1: nfet diode through its cascode
XMP1 A1 PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={bias.pfet_w_um} l={bias.pfet_l_um}
XMPC1 NB PC A1 VDD sky130_fd_pr__pfet_01v8_lvt w={bias.pcasc_w_um} l={bias.pcasc_l_um}
XMNC1 NB NC B1 VSS sky130_fd_pr__nfet_01v8_lvt w={bias.ncasc_w_um} l={bias.ncasc_l_um}
XMN1 B1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={bias.nfet_w_um} l={bias.nfet_l_um}

* core, branch 2: pfet diode through its cascode, N units over R_B
XMP2 A2 PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={bias.pfet_w_um} l={bias.pfet_l_um}
XMPC2 PBC PC A2 VDD sky130_fd_pr__pfet_01v8_lvt w={bias.pcasc_w_um} l={bias.pcasc_l_um}
XMNC2 PBC NC B2 VSS sky130_fd_pr__nfet_01v8_lvt w={bias.ncasc_w_um} l={bias.ncasc_l_um}
{repeat bias.n_ratio} XMN2 B2 NB S2 VSS sky130_fd_pr__nfet_01v8_lvt w={bias.nfet_w_um} l={bias.nfet_l_um}
{chain XRB S2 VSS bias.rb}

* nfet cascode gate, half of I_B into a narrow diode
XFN AN PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={bias.half_pfet_w_um} l={bias.pfet_l_um}
XFNC NC PC AN VDD sky130_fd_pr__pfet_01v8_lvt w={bias.half_pcasc_w_um} l={bias.pcasc_l_um}
XDN NC NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w={bias.nc_diode_w_um} l={bias.nc_diode_l_um}

* pfet cascode gate, half of I_B out of a narrow diode
XDP PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w={bias.pc_diode_w_um} l={bias.pc_diode_l_um}
XFPC PC NC AP VSS sky130_fd_pr__nfet_01v8_lvt w={bias.half_ncasc_w_um} l={bias.ncasc_l_um}
XFP AP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={bias.half_nfet_w_um} l={bias.nfet_l_um}

* comparator bias, 0.1 uA drawn from its diode
XCMPC ICMP NC AC VSS sky130_fd_pr__nfet_01v8_lvt w={bias.comp_ncasc_w_um} l={bias.ncasc_l_um}
XCMP AC NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={bias.comp_nfet_w_um} l={bias.nfet_l_um}

* strong-inversion reference diode, fed from an nfet copy of I_B
XRSC PB NC AR VSS sky130_fd_pr__nfet_01v8_lvt w={bias.ncasc_w_um} l={bias.ncasc_l_um}
XRS AR NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={bias.nfet_w_um} l={bias.nfet_l_um}
XRF_1 R_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XRF_2 R_2 PB R_1 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XRF_3 R_3 PB R_2 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XRF_4 R_4 PB R_3 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XRFC PB PC R_4 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.casc_w_um} l={mirror.casc_l_um}

* I1, two units and a cascode
XIA_1 IA_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XIA_2 IA_2 PB IA_1 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XIA_3 IA_3 PB IA_2 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XIA_4 O1 PB IA_3 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XIB_1 IB_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XIB_2 IB_2 PB IB_1 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XIB_3 IB_3 PB IB_2 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XIB_4 O1 PB IB_3 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XI1C I1 PC O1 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.casc_w_um} l={mirror.casc_l_um}

* I2, two units and a cascode
XJA_1 JA_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XJA_2 JA_2 PB JA_1 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XJA_3 JA_3 PB JA_2 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XJA_4 O2 PB JA_3 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XJB_1 JB_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XJB_2 JB_2 PB JB_1 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XJB_3 JB_3 PB JB_2 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XJB_4 O2 PB JB_3 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XI2C I2 PC O2 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.casc_w_um} l={mirror.casc_l_um}

* VGA regulator feed, one unit and a cascode
XGA_1 GA_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XGA_2 GA_2 PB GA_1 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XGA_3 GA_3 PB GA_2 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XGA_4 O3 PB GA_3 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XGAC IVGA PC O3 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.casc_w_um} l={mirror.casc_l_um}

* VGB regulator feed, one unit and a cascode
XGB_1 GB_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XGB_2 GB_2 PB GB_1 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XGB_3 GB_3 PB GB_2 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XGB_4 O4 PB GB_3 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XGBC IVGB PC O4 VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.casc_w_um} l={mirror.casc_l_um}

* mirror dummies, one column at each end
XMDA_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XMDA_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XMDA_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XMDA_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XMDB_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XMDB_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XMDB_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}
XMDB_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w={mirror.unit_w_um} l={mirror.unit_l_um}

.ends pdro_bias

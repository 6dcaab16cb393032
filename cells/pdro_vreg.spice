* pdro_vreg gate regulators of the composite resistor
** VGA is the gate of a diode-connected nfet in strong inversion, fed with a PTAT current from
** the bias cell's mirror set, so that the switches see a fixed overdrive over the supply. VGB
** is the gate of diode-connected nfets in weak inversion on one more mirror unit, which bias
** the correction device of pdro_rcomp at the same current density.

.subckt pdro_vreg VGA VGB VSS

* VGA diode
XDA VGA VGA VSS VSS sky130_fd_pr__nfet_01v8_lvt w={vreg.diode_w_um} l={vreg.diode_l_um}

* VGB diodes in parallel
{repeat vreg.vgb_diodes} XDB VGB VGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w={vreg.vgb_diode_w_um} l={vreg.vgb_diode_l_um}

.ends pdro_vreg

* pdro_vreg PSA gate regulator
** VGA is the gate of a diode-connected nfet in strong inversion, fed with a PTAT current from
** the bias cell's mirror set, so that the PSA switches see a fixed overdrive over the supply.

.subckt pdro_vreg VGA VSS

* VGA diode
XDA VGA VGA VSS VSS sky130_fd_pr__nfet_01v8_lvt w={vreg.diode_w_um} l={vreg.diode_l_um}

.ends pdro_vreg

* pdro relaxation-oscillator frequency reference
** The bias cell gives I1 into the composite resistor (V_R), I2 into the core (V_C), the VGA
** and VGB regulator feeds and the comparator bias. ST_UP starts the bias and resets the core.

.subckt pdro VDD VSS ST_UP D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] CLK

* bias, regulator and start-up
XBIAS VR VC IB VGA VGB PBC PC NB NC PB VDD VSS pdro_bias
XVREG VGA VGB VSS pdro_vreg
XSTART ST_UP RST PBC PC NB NC PB VDD VSS pdro_startup

* composite resistor and core
XR VR VGA VGB D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] VDD VSS pdro_rcomp
XCORE VC VR IB RST CLK VDD VSS pdro_core

.ends pdro

# Composite resistor with programmable switch array

pdro_rcomp sets the reference voltage V_R = I1 R of the oscillator. I1 enters at RTOP and leaves through VSS. The resistor is a main section of two parallel strings and a series section, and it ends in a programmable switch array (PSA) of nine nfet_01v8_lvt switches whose sources sit at VSS. Switch g_0 is always on, and the eight binary-weighted switches follow the trim code D[7:0]. The on-resistance of the array is

    R_ON = 1 / (g_0 + sum over k of D_k g_k)

and the composite resistance is R = R_main + R_series + R_ON. Each switch is built from units of one size, so that bit k holds 2^k units and the conductance of every code is a whole multiple of the unit's.

## Ports

| Port | Direction | Function |
|---|---|---|
| RTOP | inout | top of the composite resistor, the V_R node |
| VG | input | regulated switch gate voltage, about 0.75 V at tt and 27 C (`make characterise`) |
| D[7:0] | input | trim code at VDD level, D[7] is the most significant bit |
| VDD | supply | first inverter of each gate driver, and the drivers' n-well |
| VSS | ground | switch sources, resistor bodies and guard ring |

D[k] high puts VG on the gate of bit k, and D[k] low puts VSS on it. Each gate driver is two inverters. The first runs from VDD and the second from VG, so that the switch gate sees VG or VSS, never VDD, and R_ON does not follow the supply.

VG comes from a diode-connected nfet at about 0.25 uA, so every nA that the cell draws from VG moves the gate voltage and R_ON. An off pfet in the second inverter has VDD - VG on its gate, not zero, and all driver devices are 1 um long to keep their leakage down. The rcomp_vg bench holds VG at 0.7 V and prints the current between the cell and VG at codes 0 and 255, from -20 to 100 C at 1.1 and 1.8 V at every corner. The cell's own rows in signoff/pdro.toml hold it under 1 nA. In the full sign-off run the largest value was 0.17 nA, at sf, 100 C and 1.1 V with code 255, where the off nfets of the second inverters leak.

## Devices

| Part | Device | Size (start values) |
|---|---|---|
| main section | res_high_po_0p35 | two parallel strings of 26 segments, 40 um each |
| series section | res_high_po_0p35 | 2 segments of 30 um |
| resistor dummies | res_high_po_0p35 | one at each end of each string, every terminal at VSS |
| switch unit | nfet_01v8_lvt | W/L = 0.42/0.5 um, g_0 is 1 unit and bit k is 2^k units |
| switch dummies | nfet_01v8_lvt | one unit at each end of the row, every terminal at VSS |
| gate drivers | pfet_01v8_lvt 0.42/1.0, nfet_01v8_lvt 0.42/1.0 | two inverters per bit |

The sizes are start values from the hand equations in design/pdro.sizing.toml. The search will replace them.

## Layout

`make layout` writes build/layout/pdro_rcomp.tcl from the sizing file, and Magic runs it into pdro_rcomp.mag and pdro_rcomp.gds. Every device comes from Magic's sky130 generators and keeps its schematic name. The cell is 206.05 x 57.92 um.

| Area | Contents |
|---|---|
| bottom | the switch row, 258 units at the generator's finger pitch with XSD1 and XSD2 at its ends, in a p+ ring at VSS |
| middle | a channel of nine metal3 tracks that carries VG and G[7:0] from the drivers to the switch gates |
| top left | the 60 resistor segments side by side (dummy, A1 to A26, dummy, dummy, S1, S2, dummy, dummy, B26 to B1, dummy) in a p+ ring at VSS |
| top right | the eight gate drivers, the pfets in an n-well inside an n+ ring at VDD |

VSS is the only net that taps the substrate. The D[k] labels sit on metal1 at the driver inputs inside the cell, so the level above must reach them there. The single switch row sets the width, and two rows would need two more dummies.

In the sign-off run (`signoff run signoff/pdro.toml`) the cell was clean in the kit's KLayout deck and in Magic's full rules, and LVS matched 350 devices and 12 ports. The extraction keeps capacitance only (387.9 fF of wiring), since the resistor bodies dominate R.

## Changes from the plan

The plan builds the main section from res_xhigh_po_0p35. That resistor's body is an expression of its terminal voltage in the kit's ngspice model, so ngspice applies none of the TC in its model card (about -2,470 ppm/K). The rcomp_tc bench at tt (`signoff sim signoff/pdro.toml rcomp_tc --schematic --corner tt`), run once more on a copy of the schematic netlist with res_xhigh_po_0p35 swapped in, gives -0.64 ppm/K for the whole cell from -20 to 100 C. A temperature bench would then pass on a composite resistor whose body, about 78% of R in the plan, would in silicon move f by about 13% from 27 to 100 C, and no PSA code could correct that.

The main and series sections are therefore built from res_high_po_0p35, whose body TC ngspice applies. The same bench gives +529 ppm/K for the cell with the res_high_po_0p35 body. Its mismatch coefficient in the kit is 2.06% um against 4.64% um for xhigh_po, and the two strings hold about 730 um2 of body, so R itself contributes well under 0.1% to the sigma of f. The price is area. At 325 Ohm/sq each string of 26 segments of 40 um is about 1.06 MOhm (the model narrows the 0.35 um width and adds a head to every segment), and the two strings in parallel with the 62 kOhm series section make the 592 kOhm at code 255. The strings hold 2,080 um of poly.

The +529 ppm/K must then be cancelled by the PSA. Short lvt switches (L = 0.5 um) have a strongly negative TC of R_ON, so the plan's mechanism is kept and its sign is used the other way round. Device characterisation gives the figure at each corner with the gate from the regulator's diode at a PTAT current. With the unit's TC at tt from that characterisation (`make characterise`), cancelling needs an R_ON share of R of about 40% at the chosen code.

The plan supplies both inverters of each gate driver from VG. Their off devices then leak into the regulator's diode, and with both inverters on VG and 0.35 um pfets the rcomp_vg bench (`signoff sim signoff/pdro.toml rcomp_vg --schematic --corner fs`) found 1.5 uA drawn from a stiff 0.7 V VG at 100 C and 1.1 V at code 0, about five times the regulator's own current at 100 C (0.31 uA). The first inverter now runs from VDD, and the devices are 1 um long, which brings the worst case to 0.17 nA.

Each switch is written as repeated unit instances, not as one device with fingers. The kit's nfet_01v8_lvt at L = 0.5 um stops with "Pclm negative" in ngspice for nf of 4 or more, and repeated units also make every code an exact multiple of one characterised conductance.

## Known limits of the start values

With the start values the PSA cannot trim the TC to zero. A unit switch at VG = 0.66 V and 0.5 uA is about 37 kOhm (codes 0 and 255 of the resistance table differ by 37.2 kOhm), so R_ON is about 6% of R at code 0 and falls as 1/(1 + code). Above code 16 the code hardly moves R at all.

The rcomp_tc bench prints the TC at both ends of the code range with VG held at 0.66 V. It also prints the TC of the resistor body alone, from the voltage between RTOP and RBOT, the internal node where the series section meets the switch array. Row rcomp_body_tc holds the body at 300 ppm/K or more, so it still checks the body's material once the switch array cancels the TC of the whole cell. The extracted netlist keeps the net name RBOT. In the sign-off run (`signoff run signoff/pdro.toml`, extracted netlist) the cell gave:

| Corner | TC at code 255 (ppm/K) | TC at code 0 (ppm/K) | TC of the body (ppm/K) |
|---|---:|---:|---:|
| tt | 529.3 | 469.0 | 529.4 |
| ss_cold | 528.9 | 325.3 | 529.4 |
| ff_hot | 529.3 | 523.9 | 529.3 |
| sf | 529.5 | 542.6 | 529.4 |
| fs | 528.6 | 155.6 | 529.4 |

The whole code range therefore trims about 60 ppm/K at tt, and the trim range spreads by a factor of ten over the corners, because a slow nfet at a fixed VG sits near its threshold. In the block VG comes from a diode-connected nfet and follows the threshold, so the spread will be smaller there, and device characterisation will give the figure.

A larger R_ON share does not cure this by itself. Raising the unit's resistance by a lower gate voltage puts the switch near threshold, where it acts as a current source rather than a resistor. The design review (findings D4 and D5) shows that such a share puts V_R far above the supply at low codes, moves R by 5% per mV of VG and spreads f by 2.7% over mismatch, and that no code then meets the 1% temperature row. The trim structure needs a decision that is still open (a wide g_0, series stacks of strong-inversion units, or another element with a negative TC), so the f_temperature row stays pending.

The rcomp_vr bench feeds the cell a PTAT I1 and prints V_R at codes 0 and 255, which bound every code. The cell's own rows hold it under 0.45 V at -20 and 100 C, since the I1 cascode needs V_R + 0.6 V below the 1.1 V supply. In the sign-off run code 0 gave 0.455 V at ss_cold (high resistor corner) and 100 C, because the body's TC is not cancelled yet, and that row is pending.

## Resistance by code

The README gives the resistance between RTOP and VSS at codes 0, 1, 128 and 255 from one ngspice run of the extracted netlist, compared with a hand calculation.

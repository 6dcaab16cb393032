# Composite resistor with curvature correction

pdro_rcomp sets the reference voltage V_R = I1 R of the oscillator. I1 enters at RTOP, runs through a res_high_po_0p35 body to the switch node RBOT, and leaves to VSS through two parts in parallel: the programmable switch array (PSA) on VGA and the correction device on VGB. With V_X the voltage of RBOT,

    R = R_body + V_X / I1,   where   I_PSA(V_X) + I_c(V_X) = I1

The body carries a positive TC, +530 ppm/K. The PSA switches run in moderate inversion, and with their gate from a diode at a current that rises with temperature their R_ON rises with temperature too. The negative TC comes from the correction device. It runs in weak inversion, its current rises about exponentially with temperature, and as a resistance V_X / I_c its TC is of the order of -13,000 ppm/K. The switches and the correction device in parallel form the shunt, whose TC is negative and least negative at code 255, because the more of I1 the switches carry, the less the correction device counts. The code therefore sets both the shunt's share of R and its TC, and one code of each corner cancels the first-order TC of the whole. The same exponential bends R down at the hot end, which cancels most of the upward bow of the body and the switches. The composite check guide gives each element's resistance and TC at codes 0, 255 and the best tt code, and the shunt's TC with them.

Every switch is a series stack of one unit, nfet_01v8_lvt 0.42/7 um. g0 is one unit and always on. Bit k is a stack of 128/2^k units, so it adds 2^k/128 of g0's conductance, and the PSA's conductance runs from 1 to 1 + 255/128 times g0's (about 3:1). Every code therefore carries the same unit's TC, and R falls and its TC rises with the code at every one of the 256 codes.

## Ports

| Port | Direction | Function |
|---|---|---|
| RTOP | inout | top of the body, the V_R node, 0.19 to 0.42 V with a PTAT I1 |
| VGA | input | switch gate voltage from pdro_vreg, 0.73 to 0.80 V at tt over -20 to 100 C; also the supply of the second inverter of every gate driver |
| VGB | input | gate of the correction devices from pdro_vreg, 0.38 to 0.29 V at tt over -20 to 100 C; nothing else hangs on it |
| D[7:0] | input | trim code at VDD level, D[7] is the most significant bit |
| VDD | supply | first inverter of each gate driver, and the drivers' n-well |
| VSS | ground | switch and correction sources, resistor bodies and guard ring |

D[k] high puts VGA on the gates of bit k's stack, and D[k] low puts VSS on them. Each gate driver is two inverters. The first runs from VDD and the second from VGA, so that the switch gates see VGA or VSS, never VDD, and R_ON does not follow the supply. The gate voltages are from `make characterise`.

## Devices

| Part | Device | Size | Count |
|---|---|---|---|
| body | res_high_po_0p35 | two parallel strings of 22 segments of 40 um, RTOP to RBOT | 44 |
| resistor dummies | res_high_po_0p35 | one at each end of each string, every terminal at VSS | 4 |
| g0 | nfet_01v8_lvt | one unit of 0.42/7 um, gate on VGA | 1 |
| bit k | nfet_01v8_lvt | a stack of 128/2^k units of 0.42/7 um (bit 0 is 128, bit 7 is 1) | 255 |
| switch dummies | nfet_01v8_lvt | one unit at each end of the array | 2 |
| correction device | nfet_01v8_lvt | 16 devices of 2/0.35 um in parallel, RBOT to VSS, gate on VGB | 16 |
| correction dummies | nfet_01v8_lvt | one 2/0.35 um device at each end | 2 |
| gate drivers | pfet_01v8_lvt 0.42/1.0, nfet_01v8_lvt 0.42/1.0 | two inverters per bit | 32 |

The sizes are in design/pdro.sizing.toml, whose [psa] table gives the unit and the stack lengths and whose [correction] table gives the correction device. The cell has 356 device instances.

The regulators are in pdro_vreg. VGA is a diode-connected nfet_01v8_lvt of 0.42/17 um fed with one mirror unit of the bias cell (I_B, 0.25 uA at 27 C, PTAT less the TC of R_B). VGB is sixteen diode-connected nfet_01v8_lvt of 2/2 um in parallel on one more mirror unit. The correction devices and the VGB diodes are in weak inversion, so the correction current is the diodes' current scaled by the devices' size and by the threshold difference between 0.35 um and 2 um devices, and sixteen of each average their threshold mismatch. Both feeds come only from I_B, so VGA and VGB do not follow the supply.

## Trim and temperature

The rcomp_best bench finds the best code of a corner and prints how far R moves from its 27 C value at that code. It feeds the cell from pdro_bias, with pdro_startup and ST_UP low, as the block does: I1 into RTOP and the two regulator feeds into pdro_vreg. The bias cell's I_B is PTAT less the TC of R_B, about 9% above a PTAT current at -20 C and 7% below it at 100 C, and that moves the best code and the bow (design review Q1). The bench first bisects the code range on the sign of R(100 C) - R(-20 C), which rises with the code, then tries the code on each side of the sign change and steps on to a neighbour while the neighbour wins. R is V(RTOP) over the measured I1 at each temperature, and the deviation is the largest of |R(T)/R(27 C) - 1| over -20, 0, 50, 75 and 100 C, the temperatures of the tempco bench. A run in which I1 falls below 0.3 uA at any point, because the bias core rested, prints no figure. The cell's own row rcomp_best_dev holds the deviation at 0.5%, half of the f_temperature row, at every corner.

From `signoff sim signoff/pdro.toml rcomp_best --schematic`:

| Corner | Best code | Deviation from 27 C | R at 27 C |
|---|---:|---:|---:|
| tt | 79 | 0.098% | 556.1 kOhm |
| ss_cold | 74 | 0.078% | 630.7 kOhm |
| ff_hot | 79 | 0.243% | 480.1 kOhm |
| sf | 72 | 0.448% | 539.1 kOhm |
| fs | 73 | 0.190% | 577.0 kOhm |

On the extracted netlist in the sign-off run of `.ci/run` (clean clone of 984121c) the row gave 0.079% to 0.444% (sf), at the same codes. The best codes lie between 72 and 79, so every corner keeps more than 70 codes of room on either side for the mismatch of a real part. sf is within 0.052% of the row, with an upward bow that the correction does not fully cancel there. The tt code, 79, is the default code of the block's benches, where the period bench gives 135.57 kHz at tt (`signoff sim signoff/pdro.toml period --schematic --samples 0`).

`make best-code` (outside CI) runs the same bench at tt and then every code from 0 to 255 at the six temperatures, four runs side by side, and fails unless the bench's code has the least deviation of them all, within 0.005%. In its run the bench chose code 79 at 0.0979%, and every code gave the least at 79 as well (0.0978%), with 78 at 0.099% and 80 at 0.128%.

The rcomp_tc bench gives the first-order TC at both ends of the code range at a constant 0.5 uA, with the gates fed by PTAT sources, and the TC of the body alone from the voltage between RTOP and RBOT. In `signoff sim signoff/pdro.toml rcomp_tc --schematic` the TC ran from -1,819 to -1,333 ppm/K at code 0 and from +147 to +183 ppm/K at code 255 over the corners, so the code range spans the zero with room at both ends. The body gave +529.6 to +529.7 ppm/K, and row rcomp_body_tc holds it at 300 ppm/K or more, so that it still checks the body's material.

## Headroom and regulator load

The I1 cascode needs V_R + 0.6 V below the 1.1 V supply. The rcomp_vr bench feeds the cell a PTAT I1 and prints V_R at codes 0 and 255, which bound every code, and the cell's own rows hold it at 0.45 V at -20 and 100 C. Its ideal PTAT I1 is about 20% above the bias cell's at 100 C, so it bounds V_R from above. In `signoff sim signoff/pdro.toml rcomp_vr --schematic` code 0 gave at most 0.419 V (ss_cold, 100 C) and code 255 at most 0.358 V. The high resistor set of ss_cold and the current at 100 C make that the worst case, and it sets the body's length.

The rcomp_vg bench holds VGA at 0.85 V and VGB at 0.47 V, above the regulators' highest outputs, and prints the current between the cell and each of them at codes 0 and 255, from -20 to 100 C at 1.1 and 1.8 V. The rows hold each under 1 nA. In `signoff sim signoff/pdro.toml rcomp_vg --schematic` VGA carried at most 0.18 nA (sf, 100 C, 1.1 V, code 255, the leakage of the off nfets of the second inverters), and VGB carried 0 nA, because only gates hang on VGB and the kit's nfet model has no DC gate current. The VGB rows therefore catch a driver or a drain wired to VGB, not leakage.

## Layout

`make layout` writes build/layout/pdro_rcomp.tcl from the sizing file and the cell's template, and Magic runs it into pdro_rcomp.mag and pdro_rcomp.gds. Every device keeps its schematic name. The cell is 112.56 x 62.47 um.

| Area | Contents |
|---|---|
| left | the 48 resistor segments side by side (dummy, A1 to A22, dummy, dummy, B22 to B1, dummy) in a p+ ring at VSS |
| right | the switch array, about 57 x 52 um: the stacks in one chain in the order g0, bit 7, bit 6 and on to bit 0, folded into rows of 8 units that share diffusion, each row running the other way from the one above, with XSD1 and XSD2 at the chain's ends |
| bottom | the correction row, XCD1, the sixteen correction devices and XCD2, all with the drain on the left, and the VGB pin |
| top | a routing channel for VGA and G[7:0], and above it the eight gate drivers, the pfets in an n-well inside an n+ ring at VDD |

Rows of the switch array stand back to back in pairs around a p-tap strip, so no device is more than about 0.7 um from a tap. Each stack has one vertical gate line on metal2. A stack that carries on into the next row keeps its column there, so the fold needs no long jumpers. The correction row is on the bottom edge, which faces pdro_vreg in the block, so the correction devices and the VGB diodes can share one orientation and one surrounding. VSS is the only net that taps the substrate. The D[k] labels sit on metal1 at the driver inputs inside the cell.

## Known limits

- The correction current rests on the kit's weak-inversion model of a short device, at 0.35 um rather than the 0.15 um minimum of the plan. Its threshold differs from the 2 um diodes' and sets the correction current exponentially, so silicon can differ from the model there. The trim absorbs a shift of the correction current as long as the curvature it leaves stays small.
- The plan's unit is 0.42/1 um in stacks of four for g0, which would take 1,028 switch units and break the block's budget of device instances. A single long device bows less than a stack of four short ones, so it needs less correction, which is one reason the correction device is longer than the plan's 0.15 um (design review U1).
- The composite's share of the mismatch of f is well above the plan's 0.30%. The correction devices against their diodes, the VGA diode and the single g0 unit are its largest terms, and the block's f_sigma rose above the stretch row's 1% (design review Q6). g0 and bit 7 are single units, so under mismatch the step from code 127 to 128 can go the wrong way (design review Q4).
- The VGA feed loses headroom at 1.1 V, and R follows it (design review Q2). The supply bench of the block will measure it.

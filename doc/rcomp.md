# Composite resistor with programmable switch array

pdro_rcomp sets the reference voltage V_R = I1 R of the oscillator. I1 enters at RTOP and leaves through VSS. The resistor is a main section of two parallel strings and a series section, and it ends in a programmable switch array (PSA) of nine nfet_01v8_lvt switches whose sources sit at VSS. Switch g_0 is always on, and the eight binary-weighted switches follow the trim code D[7:0]. The on-resistance of the array is

    R_ON = 1 / (g_0 + sum over k of D_k g_k)

and the composite resistance is R = R_main + R_series + R_ON. Each switch is built from units of one size, so that bit k holds 2^k units and the conductance of every code is a whole multiple of the unit's.

## Ports

| Port | Direction | Function |
|---|---|---|
| RTOP | inout | top of the composite resistor, the V_R node |
| VG | input | regulated switch gate voltage, about 0.66 V at tt and 27 C |
| D[7:0] | input | trim code at VDD level, D[7] is the most significant bit |
| VDD | supply | n-well of the gate drivers |
| VSS | ground | switch sources, resistor bodies and guard ring |

D[k] high puts VG on the gate of bit k, and D[k] low puts VSS on it. Each gate driver is two inverters supplied from VG, so that the switch gate never sees VDD and R_ON does not follow the supply.

## Devices

| Part | Device | Size (start values) |
|---|---|---|
| main section | res_high_po_0p35 | two parallel strings of 26 segments, 40 um each |
| series section | res_high_po_0p35 | 2 segments of 30 um |
| resistor dummies | res_high_po_0p35 | one at each end of each string, every terminal at VSS |
| switch unit | nfet_01v8_lvt | W/L = 0.42/0.5 um, g_0 is 1 unit and bit k is 2^k units |
| switch dummies | nfet_01v8_lvt | one unit at each end of the row, every terminal at VSS |
| gate drivers | pfet_01v8_lvt 0.42/0.35, nfet_01v8_lvt 0.42/0.15 | two inverters per bit |

The sizes are start values from the hand equations in design/pdro.sizing.toml. The search will replace them.

## Changes from the plan

The plan builds the main section from res_xhigh_po_0p35. That resistor's body is an expression of its terminal voltage in the kit's ngspice model, so ngspice applies none of the TC in its model card (about -2,470 ppm/K at 2 kOhm/sq). In a tt run at -20, 27 and 100 C a 20 um segment moved by about -1 ppm/K. A temperature bench would then pass on a resistor that in silicon would move f by about 13% from 27 to 100 C, and no PSA code could correct that.

The main and series sections are therefore built from res_high_po_0p35, whose body TC ngspice applies (about +520 ppm/K from -20 to 100 C in the same run). Its mismatch coefficient in the kit is 2.06% um against 4.64% um for xhigh_po, and the two strings hold about 730 um2 of body, so R itself contributes well under 0.1% to the sigma of f. The price is area: 325 Ohm/sq needs about 1,800 squares for 600 kOhm, so the strings are 2,080 um of 0.35 um poly.

The +520 ppm/K must then be cancelled by the PSA. Short lvt switches (L = 0.5 um) have a strongly negative TC of R_ON (about -1,400 to -2,100 ppm/K, depending on the voltage across the unit, with the gate from the regulator's diode at a PTAT current), so the plan's mechanism is kept and its sign is used the other way round. Cancelling needs an R_ON share of R of about 20% at the chosen code.

Each switch is written as repeated unit instances, not as one device with fingers. The kit's nfet_01v8_lvt at L = 0.5 um stops with "Pclm negative" in ngspice for nf of 4 or more, and repeated units also make every code an exact multiple of one characterised conductance.

## Known limits of the start values

With the start values the PSA cannot yet trim the TC to zero. A unit switch at VG = 0.66 V is about 42 kOhm, so R_ON is about 6% of R at code 0 and falls as 1/(1 + code). The largest share is therefore a third of what cancelling the +520 ppm/K needs, and above code 16 the code hardly moves R at all. The unit's resistance must rise by about two orders of magnitude (a lower gate voltage, nearer the short switch's threshold, or another unit), and the search has to find it. Near threshold the corner spread and the curvature of R_ON grow, and a short switch's R_ON already has a positive curvature of about 16 ppm/K2, so the second-order term left after trimming is about 0.8 to 1% of R over -20 to 100 C. The f_temperature row stays pending until a tempco bench on the whole block shows it met.

## Resistance by code

The README gives the resistance between RTOP and VSS at codes 0, 1, 128 and 255 from one ngspice run of the extracted netlist, compared with a hand calculation.

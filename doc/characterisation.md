# Device characterisation

`make characterise` runs ngspice once for each process corner (tt, ss, ff, sf and fs) and sweeps every candidate device through -20, 0, 27, 50, 75 and 100 C at its operating point. It writes design/characterisation.csv, which the hand equations and the search read, and doc/characterisation_tables.md with the full tables and comparisons below. `make test` runs it again and fails unless the CSV is reproduced to its last printed digit.

Each corner runs in its own folder under build/characterise/, with one ngspice thread, and loads the kit once from the combined library of sky130A. A run that ngspice cannot finish, a figure that cannot be read, or a figure that is missing stops the command and names the folder.

## Conditions

| Element | Size | Bias |
|---|---|---|
| res_high_po_0p35 | one main segment, 40 um | 0.5 uA (I1), body at VSS |
| res_xhigh_po_0p35 | 40 um | 0.5 uA, body at VSS |
| res_generic_nd | 1 x 40 um | 0.5 uA, body at VSS |
| res_generic_pd | 1 x 40 um | 0.5 uA, n-well at 1.2 V |
| gate regulator | nfet_01v8_lvt 0.42/17 um, diode-connected | PTAT current, 0.25 uA at 27 C (I_B, one mirror unit) |
| g0 and bit 0 switches | one unit of nfet_01v8_lvt 0.42/0.5 um each | drain current 0.5 uA, gate at VG |
| every switch | its units, as in pdro_rcomp | drain held at 0.03 to 100 mV, gate at VG |
| codes 1, 128 and 255 | their switches in parallel | drain current 0.5 uA, gate at VG |

The gate is driven from the regulator's diode, not from an ideal source, so that VG moves with temperature and corner as it will in the block. g0 and bit 0 are both one unit at the start sizes, so their R_ON is the same. tc1 and tc2 come from a second-order least-squares fit about 27 C, R(T) = R27 (1 + tc1 (T - 27) + tc2 (T - 27)^2).

## Results

The table follows the form of Table II of the reference brief (Section II, Circuit Implementation). The figures are from `make characterise` on the start sizes, the run that wrote the committed design/characterisation.csv.

| Element | Corner | Value at 27 C | tc1 (ppm/K) | tc2 (ppm/K2) |
|---|---|---:|---:|---:|
| res_high_po_0p35, 40 um | tt, sf, fs | 40.76 kOhm | 498.5 | 1.20 |
| | ss | 39.44 kOhm | 498.4 | 1.20 |
| | ff | 42.18 kOhm | 498.6 | 1.20 |
| res_xhigh_po_0p35, 40 um | every corner | 294.8 kOhm | -0.4 | -0.01 |
| res_generic_nd, 1 x 40 um | tt, sf, fs | 4.72 kOhm | 1422.0 | 0.65 |
| res_generic_pd, 1 x 40 um | tt, sf, fs | 7.94 kOhm | 1371.3 | 1.40 |
| R_ON of one switch unit | tt | 22.04 kOhm | -740.0 | 5.8 |
| | ss | 23.94 kOhm | -714.2 | 5.8 |
| | ff | 20.33 kOhm | -699.7 | 5.4 |
| | sf | 20.31 kOhm | -301.7 | 3.7 |
| | fs | 24.10 kOhm | -1271.9 | 8.5 |
| VG | tt | 0.754 V | 694 | 0.93 |
| | ss, ff | 0.801 V, 0.711 V | 771, 626 | 0.94, 0.92 |

The resistors move with the corner only through their own parameters. The basic corners of the kit keep the resistor sheet values nominal, and ss and ff change the polysilicon width.

## Comparison with the model cards

For res_high_po and res_generic_nd the fitted TCs are compared with the TCs written in the kit's model cards, restated about 27 C. The res_high_po card states its body TC about 30 C, and the segment's two heads carry no TC, so the card's TC is scaled by the body's share of the segment (98.2% for 40 um). All ten comparisons agree within 0.8%, against the 10% allowed.

| Resistor | tc1 fitted | tc1 from the card | tc2 fitted | tc2 from the card |
|---|---:|---:|---:|---:|
| res_high_po_0p35 (tt) | 498.5 | 498.5 | 1.200 | 1.200 |
| res_generic_nd (tt) | 1422.0 | 1424.1 | 0.655 | 0.660 |

Note that ngspice does not know the parameter tref that the diffusion resistor cards use (it warns "unrecognized parameter (tref) - ignored") and applies their TCs about 27 C instead of 30 C. For res_generic_nd this moves tc1 by 0.15% and tc2 by 0.7%, which is the whole of the small error above.

res_xhigh_po_0p35 shows a tc1 of -0.4 ppm/K, although its card gives the body -1.47e-3 - 5e-7 R_sheet, about -2,470 ppm/K at 2 kOhm/sq. The body is written in the card as a resistor whose value is an expression of its own terminal voltage, and ngspice applies no model TC to such an element. What remains is the TC of the two heads (-430 ppm/K), which are about 0.07% of the segment. In silicon the material's TC is there, so a design that relied on this resistor's flat simulation would not be flat. The composite resistor therefore uses res_high_po.

res_generic_pd does not vary smoothly in ngspice. At tt its value is 7,489.85 Ohm at -20, -10 and 0 C alike, and 7,710.14 Ohm at 5, 10 and 20 C, so it moves in steps of about 3% (seen in a separate sweep at tt with the same 1 x 40 um device). The fitted TCs of res_generic_pd (1,194 to 1,371 ppm/K over the corners, against 1,259 ppm/K in its card) are therefore not to be trusted, and the design does not use it.

## R_ON against equation (5)

Equation (5) of the reference brief (Section II, Circuit Implementation) gives R_ON = 1 / sqrt(I_B mu_n C_ox (W/L)_SW^2 / (W/L)_B) for a switch whose gate comes from a diode at I_B/2. mu_n C_ox is read from the model bin that holds the switch (u0 with its length and width terms, and C_ox from toxe). The diode here carries the whole of I_B, 0.25 uA, so the current in the equation is twice the diode's current, 0.5 uA.

| Corner | Simulated (kOhm) | Equation (5) (kOhm) | Error | VG - Vth of the diode (mV) | VG - Vth of the switch (mV) |
|---|---:|---:|---:|---:|---:|
| tt | 22.04 | 17.07 | +29.1% | 313.4 | 245.4 |
| ss | 23.94 | 16.64 | +43.8% | 335.3 | 262.0 |
| ff | 20.33 | 17.44 | +16.6% | 295.3 | 233.9 |
| sf | 20.31 | 17.07 | +19.0% | 312.8 | 263.5 |
| fs | 24.10 | 17.07 | +41.2% | 314.3 | 227.6 |

The error is beyond 20% at tt, ss and fs, and 17% and 19% at ff and sf. Equation (5) assumes that the switch and the diode have the same threshold, so that the switch's overdrive equals the diode's. The 0.5 um switch has a threshold 49 to 87 mV above the 17 um diode's, so its overdrive is only 72 to 84% of the diode's, and R_ON rises by the inverse of that ratio (1.28 times at tt, 1.38 times at fs). The rest of the error comes from the square law, which the diode follows only roughly, and from the mobility of the short device. The tool therefore sizes with the simulated R_ON, and uses equation (5) only as a first estimate. A longer switch would follow equation (5) more closely, with a positive TC, as the plan states.

## Codes by summation

The conductance of each of the nine switches is simulated at eight drain voltages from 0.03 to 100 mV, and a code's R_ON is found by solving I1 = Vds sum(g_k(Vds)) over the switches that the code turns on. The conductance is interpolated linearly in Vds, which is exact for a switch in triode. At codes 1, 128 and 255 the sum agrees with a direct simulation of the code within 0.01% at every corner and temperature, against the 1% allowed.

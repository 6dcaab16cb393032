# Device characterisation

The characterisation tells you how the devices of pdro_rcomp and the candidate resistors behave over temperature at every process corner. It gives you the resistors' values and TCs, the gate voltages VGA and VGB from the regulators, and the current of every element at the switch node against the node voltage. From those currents you can find the resistance of any trim code by summation, without simulating the code. The device checks read the result and compare it with the model cards, with equation (5) and with direct simulations of whole codes. The composite check uses the same run and the same summation at tt (Composite resistor TC check, The prediction).

## Running it

`make characterise` runs `.venv/bin/python -m elk_trim characterise`. It runs ngspice once for each corner of the specification (tt, ss, ff, sf and fs), two corners at a time, and steps each run through -20, 0, 27, 50, 75 and 100 C. Each corner runs in its own folder under build/characterise/ with one ngspice thread and loads the kit's combined library once. The command writes design/characterisation.csv and then the characterisation tables to doc/characterisation_tables.md, prints every comparison below and fails if one is outside its tolerance. In the run of `.venv/bin/python -m elk_trim characterise` that wrote the present file, about 3 minutes 23 seconds passed from the first corner's deck to the tables, by the times of the files that it wrote.

The command stops and names the corner's folder if ngspice reports an error, exits with an error, prints a figure that cannot be read, leaves a figure out or stops before the end of the deck. It also stops if a run prints other temperatures than the six above, or if a point of the node sweep is not at its voltage.

`make characterise-check`, which `make test` runs, keeps a copy of the committed CSV, runs the characterisation and fails unless the new file is the same byte for byte.

## Conditions

| Element | Size | Bias |
|---|---|---|
| res_high_po_0p35 | one segment of the body, 40 um | a constant 0.5 uA, body terminal at VSS |
| res_xhigh_po_0p35 | 40 um | a constant 0.5 uA, body terminal at VSS |
| res_generic_nd | 1 x 40 um | a constant 0.5 uA, body terminal at VSS |
| res_generic_pd | 1 x 40 um | a constant 0.5 uA, n-well at 1.2 V |
| VGA regulator | nfet_01v8_lvt 0.42/17 um, diode-connected | PTAT current, 0.25 uA at 27 C |
| VGB regulator | sixteen nfet_01v8_lvt 2/2 um in parallel, diode-connected | PTAT current, 0.25 uA at 27 C for all sixteen |
| g0 | one unit, nfet_01v8_lvt 0.42/7 um | gate on VGA, drain on the node VX |
| bit k on | a stack of 128/2^k units | gate on VGA, drain on VX |
| bit k off | the same stack | gate at VSS, drain on VX |
| correction device | sixteen nfet_01v8_lvt 2/0.35 um in parallel | gate on VGB, drain on VX |
| codes 0, 1, 128 and 255 | the body of two strings of 22 segments, the code's stacks and the correction device | PTAT I1 into the top, 0.5 uA at 27 C |

The sizes come from the sizing file design/pdro.sizing.toml, and the cell that they build is described in Composite resistor with curvature correction (Devices). The PTAT currents scale with the absolute temperature from their value at 300.15 K. Each of the 18 elements on VX has its own ammeter. VX comes from an ideal source. It is first held at 1 mV for an operating point, which gives R_ON of g0 as 1 mV over its current and the threshold of the regulator diode, of g0 and of the correction device. VX is then swept from 0 to 450 mV in steps of 25 mV, and the CSV keeps each element's current at 25, 50, 75, 100, 125, 150, 175, 200, 300 and 450 mV.

The fit is a second-order least-squares fit about 27 C over the six temperatures, R(T) = R27 (1 + tc1 (T - 27) + tc2 (T - 27)^2). It refuses fewer than five temperatures and any temperature outside -20 to 100 C.

design/characterisation.csv holds 970 rows, 194 for each corner. Each row gives the corner, the item and its unit, the value at each of the six temperatures and the fitted tc1 (ppm/K) and tc2 (ppm/K2), to six significant digits. The items are the four resistors, vga, vgb, the three thresholds, ron_g0, the current of each element at each kept node voltage (i_g0_at_25mV and so on), and the direct resistance of the four codes (r_code0_direct and so on).

## Results

The figures in this section are from design/characterisation.csv as `make characterise` writes it. One run of `.venv/bin/python -m elk_trim characterise` wrote the present file. No second run has yet shown that it is reproduced, which `make characterise-check` tests. The tables follow the form of Table II of the reference brief (Section II, Circuit Implementation).

### Resistors

| Element | Corner | Value at 27 C | tc1 (ppm/K) | tc2 (ppm/K2) |
|---|---|---:|---:|---:|
| res_high_po_0p35, 40 um | tt, sf, fs | 40.76 kOhm | 498.5 | 1.200 |
| | ss | 39.44 kOhm | 498.4 | 1.200 |
| | ff | 42.18 kOhm | 498.6 | 1.201 |
| res_xhigh_po_0p35, 40 um | every corner | 294.8 kOhm | -0.4 | -0.009 |
| res_generic_nd, 1 x 40 um | tt, sf, fs | 4.72 kOhm | 1422.0 | 0.655 |
| | ss | 4.52 kOhm | 1422.0 | 0.655 |
| | ff | 4.94 kOhm | 1422.0 | 0.655 |
| res_generic_pd, 1 x 40 um | tt, sf, fs | 7.94 kOhm | 1371.3 | 1.405 |
| | ss | 7.49 kOhm | 1194.1 | 0.909 |
| | ff | 8.19 kOhm | 1306.7 | 1.154 |

The body of pdro_rcomp is 11 segments in effect, two parallel strings of 22, so it is 448.4 kOhm at tt, sf and fs, 433.8 kOhm at ss and 463.9 kOhm at ff.

### Gate voltages and thresholds

| Corner | VGA at 27 C | VGA tc1 (ppm/K) | VGB at 27 C | VGB tc1 (ppm/K) | Vth of the VGA diode | Vth of g0 | Vth of the correction device |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 0.754 V | 694 | 0.346 V | -2340 | 0.441 V | 0.446 V | 0.541 V |
| ss | 0.801 V | 771 | 0.368 V | -2193 | 0.466 V | 0.471 V | 0.569 V |
| ff | 0.711 V | 626 | 0.324 V | -2506 | 0.416 V | 0.420 V | 0.513 V |
| sf | 0.720 V | 711 | 0.316 V | -2562 | 0.407 V | 0.411 V | 0.498 V |
| fs | 0.789 V | 679 | 0.375 V | -2152 | 0.475 V | 0.480 V | 0.583 V |

VGA rises with temperature and VGB falls. The thresholds are those of the model at the operating point with VX at 1 mV.

### R_ON of one switch unit

| Corner | R_ON at 27 C | tc1 (ppm/K) | tc2 (ppm/K2) |
|---|---:|---:|---:|
| tt | 238.5 kOhm | 740.3 | 0.323 |
| ss | 254.0 kOhm | 778.6 | 0.337 |
| ff | 225.6 kOhm | 704.8 | 0.303 |
| sf | 237.1 kOhm | 730.0 | 0.271 |
| fs | 240.1 kOhm | 748.4 | 0.372 |

This is g0 with 1 mV across it. Its TC is positive there, but the TC of a switch depends on its voltage, so do not read it as the TC of the switches in the cell. The element currents below show how it changes.

### Element currents

At tt and 27 C, with the tc1 of each current:

| Element | 25 mV | 50 mV | 100 mV | 200 mV | 450 mV |
|---|---:|---:|---:|---:|---:|
| g0, one unit | 99.9 nA (-505) | 189.6 nA (-236) | 338.4 nA (+388) | 517.5 nA (+1965) | 582.7 nA (+3430) |
| bit 0 on, 128 units | 0.780 nA (-498) | 1.475 nA (-224) | 2.609 nA (+396) | 3.911 nA (+1834) | 4.288 nA (+3102) |
| correction device | 121.3 nA (+8688) | 168.1 nA (+9555) | 193.2 nA (+9914) | 211.7 nA (+9827) | 244.1 nA (+9529) |

The tc1 figures are in ppm/K of the current. A switch's current falls with temperature at 25 and 50 mV and rises from 100 mV up, so its resistance has a positive TC at a low node voltage and a negative one at a higher node voltage. Bit 7 on is one unit and carries the same current as g0. At 25 mV each bit on carries 2^k/128 of g0's current within 0.34% at tt. The current of the correction device rises by 0.75 to 1.1%/K about 27 C (tc1 from 7,499 to 11,146 ppm/K over every corner and node voltage). A stack that is off carries at most 3.9 pA anywhere in the file (bit 7 at sf, 100 C and 450 mV).

The tc1 and tc2 of an off stack's current are not useful. The leakage grows many times over from -20 to 100 C, which a second-order fit cannot follow. Bit 7 off at 25 mV at tt goes from 0.032 to 0.89 pA and fits a tc1 of +1.0 million ppm/K. Read the values of these rows, not their TCs.

### Whole codes, simulated directly

| Corner | Code 0 | Code 1 | Code 128 | Code 255 |
|---|---:|---:|---:|---:|
| tt | 626.9 kOhm, -897.5 | 625.3 kOhm, -881.3 | 536.6 kOhm, -16.8 | 509.9 kOhm, +212.7 |
| ss | 649.0 kOhm, -929.1 | 647.0 kOhm, -911.4 | 535.1 kOhm, -30.8 | 502.9 kOhm, +203.7 |
| ff | 610.0 kOhm, -814.6 | 608.9 kOhm, -799.8 | 540.8 kOhm, +14.6 | 518.8 kOhm, +228.2 |
| sf | 583.6 kOhm, -835.3 | 582.6 kOhm, -820.9 | 522.7 kOhm, -8.1 | 502.4 kOhm, +210.5 |
| fs | 667.4 kOhm, -848.5 | 665.2 kOhm, -830.1 | 549.1 kOhm, +22.2 | 516.5 kOhm, +236.4 |

Each entry is R at 27 C and its tc1 in ppm/K. R is the voltage at the top over the PTAT I1. The code range spans the zero of tc1 at every corner. These codes carry a PTAT I1, so their tc1 is not the first-order TC of the rcomp_tc bench, which holds I1 constant (Composite resistor with curvature correction, Trim and temperature).

## Comparison with the model cards

The device checks compare the fitted TCs of res_high_po and res_generic_nd with the TCs written in the kit's model cards, restated about 27 C. The res_high_po card states its body TC about 30 C, and the segment's two heads carry no TC, so the check scales the card's TC by the body's share of the segment (98.2% for 40 um). The command fails if a fitted TC is more than 10% from the card. All 20 comparisons agree within 0.78% (`.venv/bin/python -m elk_trim characterise`).

| Resistor | tc1 fitted | tc1 from the card | tc2 fitted | tc2 from the card |
|---|---:|---:|---:|---:|
| res_high_po_0p35 (tt) | 498.5 | 498.5 | 1.200 | 1.200 |
| res_generic_nd (tt) | 1422.0 | 1424.1 | 0.655 | 0.660 |

The largest difference is -0.78% in tc2 of res_generic_nd at ff. The characterisation tables list every corner.

ngspice does not know the parameter tref of the diffusion resistor cards. Every corner's run warns "unrecognized parameter (tref) - ignored", and ngspice applies their TCs about 27 C instead of 30 C. The res_generic_nd card writes tc1 = 1.422e-3 about 30 C, and the fitted tc1 is 1422.0 ppm/K, so the whole tc1 difference comes from the restatement.

res_xhigh_po_0p35 shows a tc1 of -0.4 ppm/K, although its card gives the body tc1 = -1.47e-3 - 5e-7 R_sheet, about -2,470 ppm/K at 2 kOhm/sq. The card writes the body as a resistor whose value is an expression of its own terminal voltage, and ngspice applies no model TC to such an element. What remains is the TC of the two heads. In silicon the material's TC is there, so a design that relied on this resistor's flat simulation would not be flat. The composite resistor therefore uses res_high_po.

res_generic_pd does not vary smoothly in ngspice. It steps between a few values. At tt it is 7,489.85 Ohm at both -20 and 0 C, and ss reaches the same 7,489.85 Ohm at 27 C. Its fitted tc1 therefore runs from 1,194 to 1,371 ppm/K over the corners, against 1,259 ppm/K in its card, and is not to be trusted. The design does not use it.

## R_ON against equation (5)

Equation (5) of the reference brief (Section II, Circuit Implementation) gives R_ON = 1 / sqrt(I_B mu_n C_ox (W/L)_SW^2 / (W/L)_B) for a switch whose gate comes from a diode at I_B/2. The device checks take (W/L)_SW as one unit, 0.42/7 um, and (W/L)_B as the VGA diode, 0.42/17 um. The diode carries a whole mirror unit, 0.25 uA, so the current in the equation is twice that, 0.5 uA. mu_n C_ox is read from the model bin that holds the unit, nlowvt_model.34, which gives 259.8 uA/V2 (u0 with its length and width terms, and C_ox from toxe).

From `.venv/bin/python -m elk_trim characterise` and its characterisation tables:

| Corner | Simulated | Equation (5) | Error | VGA - Vth of the diode | VGA - Vth of g0 |
|---|---:|---:|---:|---:|---:|
| tt | 238.53 kOhm | 229.86 kOhm | +3.77% | 313.4 mV | 308.6 mV |
| ss | 254.03 kOhm | 229.86 kOhm | +10.52% | 335.3 mV | 330.0 mV |
| ff | 225.61 kOhm | 229.86 kOhm | -1.85% | 295.3 mV | 291.0 mV |
| sf | 237.12 kOhm | 229.86 kOhm | +3.16% | 312.8 mV | 308.7 mV |
| fs | 240.09 kOhm | 229.86 kOhm | +4.45% | 314.3 mV | 308.8 mV |

Equation (5) gives the same value at every corner. The kit's corners move the threshold and not the mobility, and the threshold drops out of the equation because it assumes the same threshold in the switch and the diode. g0's threshold is 4.0 to 5.5 mV above the diode's, so its overdrive is 1.3 to 1.8% smaller, which raises R_ON by about as much. The rest of the error is not broken down here.

The command prints each corner's error and adds "beyond 20%, see the characterisation guide" to a corner beyond 20%. It does not fail on it. No corner is beyond 20% with the present sizes. If you see the note, size with the simulated R_ON and treat equation (5) as a first estimate.

## Codes by summation

The device checks find R of a code from the element currents alone. The code connects g0, each bit's stack on or off as the code sets it, and the correction device to the node. Each element's current is interpolated between its ten stored node voltages and zero current at 0 V with a monotone cubic (Fritsch and Carlson), and the currents are summed. A bisection of 80 steps finds the node voltage VX at which the sum equals I1 at that temperature. R is then the body, 11 segments, plus VX / I1. The summation stops if the summed current does not rise with the node voltage, or if I1 is more than the elements carry at 450 mV.

The checks compare the summation with the direct simulation of codes 0, 1, 128 and 255 at every corner and temperature, and the command fails if any differs by more than 1%. From `.venv/bin/python -m elk_trim characterise`:

| Code | Largest difference | Where |
|---:|---:|---|
| 0 | -0.02% | tt, 75 C |
| 1 | -0.02% | tt, 75 C |
| 128 | +0.03% | sf, 100 C |
| 255 | +0.02% | ss, 100 C |

## Known limits

- The regulators are fed with ideal PTAT currents. The block's I_B is PTAT less the TC of R_B, so VGA and VGB follow a different current in the block. The review found VG rising 37 mV from -20 to 100 C at tt in the block, where an ideal PTAT feed gives 65 mV (Design review, finding F1).
- R_ON of g0 is taken at 1 mV. The switches in the cell sit at higher node voltages, where their TC differs (see Element currents above).
- The correction current rests on the kit's weak-inversion model of a short device (Composite resistor with curvature correction, Known limits).

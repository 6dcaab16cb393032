# The PDRO block

pdro is the whole frequency reference: the bias cell pdro_bias gives I1 into the composite resistor pdro_rcomp, whose top is V_R, and I2 into the oscillator core pdro_core, which charges C1 or C2 from it and compares the ramp V_C with V_R. The gate regulator pdro_vreg turns two PTAT mirror branches into the switch gate voltage VGA and the correction device's gate voltage VGB, and pdro_startup starts the bias and resets the core while ST_UP is high. The block exists in schematic. pdro_bias, pdro_vreg and pdro_startup are laid out and pass DRC and LVS, and the block's own layout comes later, so every figure below is from the schematic.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.1 to 1.8 V, 1.2 V nominal |
| VSS | ground | |
| ST_UP | input | start pulse from the system, at least 2 us high, low in normal operation |
| D[7:0] | input | trim code at VDD level, static |
| CLK | output | buffered flip-flop output |

## Bias cell

The core of pdro_bias is a subthreshold beta multiplier. M1 is one nfet_01v8_lvt 10/4 um unit, M2 is eight units over R_B, and R_B is six 42 um segments of res_high_po_0p35, so that

    I_B = ln 8 V_T / R_B

R_B is res_high_po because ngspice applies its TC (about +500 ppm/K), so the simulated I_B and everything fed from it drift as they will in silicon. The core's pfets (10/4 um) run in moderate inversion on their own gate PBC. Both sides are cascoded with low-voltage cascodes: the nfet diode M1 is taken from its cascode's drain, and so is the pfet diode on the R_B side. The nfet cascode gate NC comes from half of I_B into a narrow 0.42/12 um nfet diode, and the pfet cascode gate PC from half of I_B out of a narrow 0.42/16 um pfet diode.

The mirror set has its own reference. A strong-inversion pfet diode in the core would sit on the R_B side, where at ss, -20 C and 1.1 V its 0.93 V of V_SG leaves 0.17 V for M2, its cascode and the 54 mV across R_B. An nfet copy of I_B therefore pulls I_B out of a separate reference unit, whose gate PB drives the mirror set. A mirror unit is four pfet_01v8_lvt 7/9 um devices in series (252 um2), because ngspice has no lvt model longer than 20 um, and the netlist writer refuses one.

| Branch | Units | Current at tt, 27 C |
|---|---|---|
| I1 into V_R | 2 units and a cascode | 0.50 uA |
| I2 into the core | 2 units and a cascode | 0.50 uA |
| VGA regulator feed | 1 unit and a cascode | 0.25 uA |
| reference | 1 unit, diode through its cascode | 0.25 uA |
| kept for the VGB feed of the curvature correction | one dummy column | none yet |
| comparator bias | cascoded nfet sink from the core's gate NB | 0.08 uA |

The mirror units are placed common-centroid in four rows, one per stack position, with the columns in the order dummy, I1, I2, reference, I2, I1, VGA, VGB, dummy. I1 and I2 share their centroid on the reference column. M1 sits in the middle of the eight M2 units.

With the drain of I1 held at 0.45 V and VDD at 1.1 V, every mirror and cascode stays saturated over -20 to 100 C at all five process corners. A DC run of pdro_bias with the regulator diode and the comparator's bias diode as loads gave these least values over the corners and temperatures:

| Quantity | Least value | Where |
|---|---:|---|
| I1 cascode, V_SD less its saturation voltage | 0.10 V | fs, 100 C |
| I1 mirror stack, V_SD less its overdrive | 0.10 V | fs, 100 C |
| core pfet on the R_B side, V_SD | 0.22 V | fs, 100 C |
| M2, V_DS (about 5 V_T) | 0.12 V | ff, -20 C |
| nfet cascode of M2, V_DS less its saturation voltage | 0.18 V | sf, -20 C |

The overdrive of the mirror units (V_SG less the bottom device's V_TH) is 0.23 to 0.29 V at 27 C over the five corners, and 0.19 to 0.36 V from -20 to 100 C. These margins come from a probe deck of the cell, not from a bench of the project, so they are quoted as design values.

## Regulator and start-up

pdro_vreg holds the diode-connected nfet_01v8_lvt 0.42/17 um, fed with the VGA branch, and four diode-connected nfet_01v8_lvt 2/2 um in parallel, fed with the VGB branch, so that each carries a quarter of I_B. VGA is about 0.75 V and VGB about 0.40 V at tt and 27 C. The composite resistor guide, doc/rcomp.md, says what each gate does.

pdro_startup does three things while ST_UP is high: it starts the bias core if it is at rest, it brings the mirror gate PB to its operating point, and it holds the core in reset.

The kick is decided when ST_UP rises. Four 2.5/1 um pfets on PBC copy about four times the bias core's current onto a node X, against a sink of four 0.42/20 um nfets in series that conduct only while ST_UP is high (0.15 to 1.3 uA over the corners, temperatures and supplies in a DC probe). With the bias at rest the sink pulls X low, and the latch sets the kick enable K. K turns on pfets that lift the core's nfet gate NB (two standard-threshold 5/0.6 um devices) and the nfet cascode gate NC (a 0.42/2 um lvt device) from VDD, and a 0.42/2 um nfet that pulls the pfet cascode gate PC down. The NB pfets are standard-threshold devices because an lvt pfet, off with its drain on NB, leaked 2.8 nA into NB at fs, 100 C and 1.8 V, which raised I_B by 1.5% and the period by 0.11% (design review M2). Once the core's own current, seen on PBC, lifts X, the nfet XLX clears K, so the kick ends as soon as the bias runs instead of overdriving it for the whole pulse (design review B5). With the bias running when ST_UP rises, X stays near VDD and K stays at VSS, so a pulse given while the block runs leaves the bias alone. The set pfets of the latch are 1/1 um, so that they beat the keeper where the lvt pfet is slowest, at sf, -20 C and 1.1 V (design review S1).

The mirror gate PB drives about 14 pF of mirror gates (an estimate from their area), and the reference branch alone, at I_B, would take tens of microseconds to pull it down from VDD. So while ST_UP is high and the kick is over, a mirror sense compares a 2/9 um pfet on PB, about 1.2 times as dense as a mirror unit at its current (1.13 to 1.24 times over the five corners from -20 to 100 C in a DC probe), with an nfet copy of I_B built like M1 (four 2.5/4 um units). While the copy wins, node D is low, a three-input NOR of D, ST_UP's inverse and K raises E, and the 0.42/8 um booster XQB pulls PB down. Once the mirror carries about its current, D rises and the booster stops, a little short of the operating point, which the reference branch then closes. While ST_UP is low, a 0.42/1 um pfet holds D at VDD and an nfet in series with the copy cuts it off, so when a pulse comes while the bias runs, D starts high and stays high, since the sense wins by those 13 to 24%, and the booster stays off (design review M1).

Probe decks of the whole block with one 2 us pulse from rest, as in the modes check (not kept in the repository), gave these on the netlist of this guide: at ss_cold the kick lasted about 0.8 us and the booster stopped about 0.1 us before the pulse ended, with PB 21 mV below its operating point; the first CLK rise came 0.48 of a period after the pulse at ss_cold and 0.54 at sf, -20 C and 1.1 V. At tt, ff_hot and fs, 100 C, 1.1 V the modes check gives the first rise (see Modes). In the probes that chose the sizes, NB and NC lifted by 4 um long lvt pfets did not start the bias within the pulse at ss_cold and at sf, -20 C and 1.1 V (design review B5).

ST_UP also drives RST of the core through two inverters. While the core's reset is on, its clamp, a 1/1 um nfet, holds VC at VSS, so that the comparator's tail does not follow VC to VDD and pull V_R down at the release (design review B7). The core's reset lasts beyond RST until the comparator reports VC below V_R, which at fs, 100 C and 1.1 V takes 1.5 us after RST falls, because the comparator has no headroom there until V_R reaches about 0.17 V (design review L1, and the core guide's Start-up and the dead state). Once ST_UP is low the sink, the kick and the mirror sense are off and E sits at VSS, and the cell draws only leakage.

ST_UP must be high for at least 2 us, which the benches use. At ss_cold the kick and the booster together take about 1.7 us. With a 1 us pulse, a probe of the block before the fixes of design review M1 and M2, whose kick was weaker, gave a first rise 0.09 us after the pulse and a first period of 19.6 us at ss_cold, and a first rise 0.54 of a period after it at tt. The block then ran at its normal period, but its first periods are not valid. While the kick acts, the block draws much more than its running current (design review F8, found on the earlier kick).

## Figures on the schematic

Every bench ramps VDD from 0 V in 5 us, holds ST_UP high from 6 to 8.01 us and drives D[7:0] at the default code of design/pdro.sizing.toml (79, the best code of the composite resistor at tt, not of the block). With its laid-out cells the block at code 79 fails the f_temperature row at tt, where f lies 1.59% below its 27 C value at -20 C and 1.94% above it at 100 C, and the block's own code for each corner is not chosen yet. Those two figures come from a probe deck of the whole block, not kept in the repository, with pdro_bias, pdro_vreg, pdro_startup, pdro_rcomp, pdro_comp and pdro_ff taken from their extracted layouts and pdro_core and the top cell as schematics. A bench runs on until it has the edges that its figures need, and prints no figure from fewer than 4 whole periods (6 in the start-up window). The period and current benches take the four periods between the 4th and 8th CLK rise after ST_UP falls, because the first three still settle the bias and V_R, and the period bench prints them only when each is within 1% of the first. In runs of the block to 150 us at tt, ss_cold and ff_hot (probe decks of the period bench with a fixed stop, not kept in the repository), the mean of periods 4 to 7 was within 0.002% of periods 9 to 14 with C3 at 1.58 pF. With C3 at 4.75 pF, V_R settles through R C3 of about 2.8 us, and in a probe of the period bench measured from the 12th to the 16th rise instead (with the comparator's 8.5/2 um input units) f moved by at most 0.014% (ff_hot) against rises 4 to 8. The start-up bench judges its start-up against six whole periods from 100 us on, the start-up row's limit, and runs to about 150 us. In 320 us runs of the start-up deck at the same three corners, the mean period of that window was within 4 ppm of six periods from 250 us on, where the window began before.

The table below was taken before the composite resistor's rebuild with curvature correction, at code 128 of the earlier switch array. On the present netlists at code 79 the period bench gives 135.57 kHz at tt, 178.45 kHz at ff_hot, 138.97 kHz at sf and 133.44 kHz at fs, and no figure at ss_cold, where its periods drift by 1.2% while the switch gates on VGA settle (design review Q7). The current bench gives 4.19 uA at tt and the start-up bench 20.1 to 61.2 us (`signoff sim signoff/pdro.toml period --schematic --samples 0`, `current` and `startup`).

Each figure is given with the comparator whose load diode sits on the V_R side, C3 at 4.75 pF and the buffer's 1 um pfets (new), beside the comparator with its diode on the V_C side and C3 at 1.58 pF (old, from the previous version of this guide). Both use the two-phase flip-flop with its state capacitors. The new column runs at reltol = 1e-4 and a 20 ns step limit, the old one at trtol = 1, reltol = 3e-4 and a 100 ns step limit (design review C6). The duty cycle is 49.96 to 50.01% at every corner.

| Corner | f old (kHz) | f new (kHz) | Period new (us) | t_delay old (ns) | t_delay new (ns) | I_DD old (uA) | I_DD new (uA) | Start-up old (us) | Start-up new (us) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt, 27 C, 1.2 V | 123.98 | 128.23 | 7.7983 | 174.3 | 168.3 | 3.78 | 3.85 | 11.00 | 20.24 |
| ss_cold, -20 C, 1.1 V | 102.80 | 105.41 | 9.4869 | 213.0 | 228.2 | 2.99 | 3.04 | 4.70 | 12.39 |
| ff_hot, 100 C, 1.8 V | 151.72 | 158.64 | 6.3037 | 148.6 | 111.4 | 9.51 | 8.88 | 9.64 | 16.10 |
| sf, 27 C, 1.2 V | 123.89 | 127.28 | 7.8570 | 175.1 | 196.7 | 3.72 | 3.79 | 11.41 | 20.22 |
| fs, 27 C, 1.2 V | 124.76 | 129.94 | 7.6958 | 189.2 | 116.4 | 4.70 | 4.61 | 10.39 | 19.65 |
| limits of the specification | 117 to 143 at tt | | | | | | at most 5 at tt | | at most 100 |

f rose by 3.4% at tt, since V_R at the comparator's decision no longer sits 3.4% above I1 R (design review K1). 2 t_delay is 4.3% of the period at tt, 4.8% at ss_cold, 3.5% at ff_hot, 5.0% at sf and 3.0% at fs, where the plan allows 4.5%. The slow second stage of the comparator now sits inside t_delay (design review V1). Start-up takes longer, as V_R settles through the larger C3, and stays well inside the row's 100 us. I_DD fell by 0.63 uA at ff_hot with the buffer's longer pfets (design review K5) and rose by 0.07 uA at tt with the comparator's second stage.

The new f, the period, duty cycle and t_delay are from `signoff sim signoff/pdro.toml period --schematic --samples 0`, I_DD from `signoff sim signoff/pdro.toml current --schematic --samples 0` at tt and from the current_split bench (`signoff sim signoff/pdro.toml current_split --schematic --samples 0`) at the other corners, and the start-up time from `signoff sim signoff/pdro.toml startup --schematic`, all on the block with the start-up described above and the reset clamp. At ss_cold every period from the first CLK rise on is within 1% of the settled ones, so the start-up time is the first rise itself. At the other corners the first periods after a start from rest are more than 1% off, since the kick overshoots and the mirror set is still settling (design review M3), so the start-up time ends a period or so after the first rise. At sf, -20 C and 1.1 V, where the first latch did not start the bias (design review S1), the start-up bench gives 4.20 us and 127.41 kHz (`signoff sim signoff/pdro.toml startup --schematic --corner sf --at temp=-20 --at vdd=1.1`). The ss_cold and ff_hot corners use the kit's high and low resistor and capacitor sets, so f moves by -18% and +24% there. That spread is for the trim, and f_nominal is stated at tt only. The current row is stated at tt only. At ff_hot the listed branches of the bias cell and the comparator come to about 5.0 uA (the current_split bench), about 33% above tt as the PTAT bias and the 100 C leakage add up. In the core alone, most of the rest was the off leakage of the 0.35 um lvt pfets of the flip-flop and the output buffer (design review K5), and the rest of the block's 8.88 uA was not traced.

With the earlier flip-flop, at two crossings that the corners do not cover, the period bench also gave figures: 162.25 kHz at ff_hot's models, -20 C and 1.8 V (`signoff sim signoff/pdro.toml period --schematic --samples 0 --corner ff_hot --at temp=-20`), and 94.96 kHz with a 10.53 us period at the kit's hh section (tt transistors, high resistors and capacitors), 100 C and 1.1 V, from the same deck run directly in ngspice with the corner's `.lib` line.

### Current by branch

From `signoff sim signoff/pdro.toml current_split --schematic --samples 0 --corner tt`, the average of each branch over the same four periods, against the plan's budget at tt, 27 C and 1.2 V:

| Branch | Comparator with its diode on V_C (uA) | Comparator with its diode on V_R (uA) | Plan (uA) |
|---|---:|---:|---:|
| I1 and I2 | 1.01 | 1.01 | 1.00 |
| bias core, two branches | 0.50 | 0.50 | 0.50 |
| cascode gate branches | 0.25 | 0.25 | 0.25 |
| reference branch of the mirror set | 0.25 | 0.25 | not in the plan |
| VGA regulator | 0.25 | 0.25 | 0.31 with VGB |
| comparator bias diode and first stage | 1.40 | 1.39 | 1.70 with the second stage |
| comparator second stage, average | | 0.085 | |
| comparator output stage, average | 0.010 | 0.009 | |
| flip-flop, drivers, buffer and leakage (the rest) | 0.11 | 0.10 | 0.10 |
| total | 3.78 | 3.85 | 3.9 |

The reference branch is the price of the separate strong-inversion reference. The comparator's bias sink is 0.4 of M1 by width but gives 0.082 uA, not 0.1 uA, a shortfall that was not traced further, so the first stage runs at 1.32 uA instead of 1.6 uA. The second stage draws its 0.1 uA during the ramp, while N2 is high, and the output stage only from the crossing to the swap. The old column is from the previous version of this guide, whose output stage was then called the second stage.

### Bias current over temperature

From the same bench with `--at temp=-20,27,100` at tt (`signoff sim signoff/pdro.toml current_split --schematic --samples 0 --corner tt --at temp=-20,27,100`), I_B being the current of one branch of the bias core. With the two-phase flip-flop, its state capacitors and the benches' setting it gave the same figures to 1 nA as with the six-NAND flip-flop and a 1 ns step limit:

| Temperature | I_B simulated (uA) | Equation (9) (uA) |
|---|---:|---:|
| -20 C | 0.231 | 0.181 |
| 27 C | 0.251 | 0.209 |
| 100 C | 0.288 | 0.251 |

Equation (9) takes R_B from the kit's res_high_po equation (256.9 kOhm at 27 C) with a TC of +500 ppm/K. The simulated I_B is 20% above it at 27 C, because M1 and M2 run at an inversion coefficient of about 0.2, in moderate rather than weak inversion, so that the 54 mV across R_B needs more current than the weak-inversion law gives. R_B was sized from the simulation. I_B spreads by 22.8% of its 27 C value from -20 to 100 C, less than the 34% of equation (9), and the regulator and the trim take it up.

## Start-up at 1.1 V

The start-up race of design review L1 showed at one crossing that the sign-off corners do not cover, so `make startup-grid` starts the block at every section of the kit (tt, ss, ff, sf, fs, and ll, hh, hl and lh, which are typical transistors with the low or high resistor and capacitor sets) at -20 and 100 C and 1.1 V. Each case is the period bench as it stands, with its supply ramp and ST_UP pulse, at the kit's section instead of a sign-off corner. A case that prints no frequency fails the target unless it is a listed miss. The target is not part of CI. From `make startup-grid` on the schematic with the ready latch and the rebuilt composite resistor at code 79:

| Section | Temperature (C) | f (kHz) | Period (us) | Duty cycle (%) | t_delay (ns) | 2 t_delay / period (%) |
|---|---:|---:|---:|---:|---:|---:|
| tt | -20 | 134.05 | 7.4601 | 50.04 | 181.9 | 4.88 |
| tt | 100 | 136.61 | 7.3202 | 50.03 | 143.2 | 3.91 |
| ss | -20 | none: period: a period differs by 0.0132619 of the first, so no figure is printed | | | | |
| ss | 100 | 135.74 | 7.3671 | 50.03 | 162.8 | 4.42 |
| ff | -20 | 134.38 | 7.4417 | 50.04 | 163.2 | 4.38 |
| ff | 100 | 136.37 | 7.3332 | 50.03 | 120.9 | 3.30 |
| sf | -20 | 136.22 | 7.3411 | 49.97 | 211.1 | 5.75 |
| sf | 100 | 139.34 | 7.1767 | 50.03 | 177.8 | 4.96 |
| fs | -20 | 132.51 | 7.5467 | 50.04 | 137.5 | 3.64 |
| fs | 100 | 134.31 | 7.4456 | 50.03 | 93.3 | 2.51 |
| ll | -20 | 174.52 | 5.7300 | 50.04 | 154.4 | 5.39 |
| ll | 100 | 178.40 | 5.6053 | 50.03 | 123.0 | 4.39 |
| hh | -20 | 106.50 | 9.3897 | 50.03 | 208.7 | 4.45 |
| hh | 100 | 108.18 | 9.2438 | 50.03 | 163.0 | 3.53 |
| hl | -20 | 133.59 | 7.4855 | 50.04 | 199.1 | 5.32 |
| hl | 100 | 136.19 | 7.3430 | 50.03 | 156.8 | 4.27 |
| lh | -20 | 139.19 | 7.1845 | 50.04 | 161.9 | 4.51 |
| lh | 100 | 141.79 | 7.0525 | 50.03 | 129.0 | 3.66 |

At ss, -20 C and 1.1 V the block oscillates, but its periods drift by 1.3% while the switch gates on VGA settle, so the bench prints no figure. That case is the grid's one listed miss (design review Q7). Before the fix, fs at 100 C and 1.1 V printed no figure (the issue's case, and case 1 of `make check-modes` run on the netlists of 7372d38). The widest 2 t_delay share is 5.75% at sf, -20 C, above the plan's 4.5%, as at sf and ss_cold in the table above (design review V1). The f spread follows the passive sets (ll and hh) and is for the trim.

## Mismatch

The f_sigma row asks sigma over mean of f over 40 mismatch samples at tt to stay within 1%. `signoff sim signoff/pdro.toml period --schematic --samples 40 --corner tt` gave 0.918% on the netlists of 7372d38 (before the fix of L1), with t_delay spreading from 107.9 to 224.0 ns (sigma 27.7 ns). After the fix of L1 the same run gives 0.918% again (0.9179% against 0.9184%), with t_delay from 108.7 to 226.5 ns (sigma 27.7 ns) and f at tt 128.21 kHz against 128.23 kHz. CI's own 40 samples, in the sign-off run of `.ci/run` on a clean clone of 1ae2061, gave 0.9179% as well (0.009178576 in the sign-off report), against the 0.92% before the fix.

The composite resistor's rebuild with curvature correction raised the figure above the stretch row: the same run gives 1.56% at code 79, with the 40 samples from 132.6 to 141.1 kHz, inside the f_mismatch row's 117 to 143 kHz. `make sigma-trace` on those netlists adds the composite's device groups to the trace below, and they add 0.427% for the correction devices, 0.177% for the VGB diodes, 0.150% for the VGA diode and 0.142% for g0, 1.051% in all with the comparator and the mirrors, which leaves the rest of the 1.56% untraced (design review Q6). The trace and its table below are from the netlists before the rebuild.

`make sigma-trace` traces that sigma to its devices. For each group of devices that shares a gate net it runs the period bench at tt twice, with the group's threshold raised and lowered by 2 mV through a source in series with the gate in a copy of the netlist (an emulation of a threshold shift that is never part of the block), takes the slope of f and of t_delay, and multiplies it by the Pelgrom sigma of the group's threshold, the kit's coefficient (10.89 mV um for pfet_01v8_lvt, 5.456 mV um for nfet_01v8_lvt) over the root of the group's gate area. Resistors and capacitors are not in the trace. From `make sigma-trace` on the schematic with the ready latch:

| Devices | Gate area (um2) | Threshold sigma (mV) | f per mV (%) | t_delay per mV (ns) | Sigma of f (%) | Sigma of t_delay (ns) |
|---|---:|---:|---:|---:|---:|---:|
| comparator input, V_C side | 170.1 | 0.83 | +0.3228 | -13.43 | 0.270 | 11.2 |
| comparator input, V_R side | 170.1 | 0.83 | -0.3285 | +13.66 | 0.274 | 11.4 |
| comparator load diode | 40.0 | 0.86 | +0.4616 | -19.27 | 0.398 | 16.6 |
| comparator load mirror | 40.0 | 0.86 | -0.4696 | +19.36 | 0.405 | 16.7 |
| comparator tail | 64.0 | 1.36 | -0.0154 | +0.61 | 0.021 | 0.8 |
| comparator bias diode | 4.0 | 5.45 | +0.0306 | -1.24 | 0.167 | 6.7 |
| second stage nfet | 4.0 | 2.73 | +0.0138 | -0.56 | 0.038 | 1.5 |
| second stage load | 4.0 | 5.45 | -0.0156 | +0.64 | 0.085 | 3.5 |
| output stage nfet | 0.4 | 8.42 | -0.0008 | +0.04 | 0.007 | 0.3 |
| output stage load | 4.0 | 5.45 | +0.0002 | -0.00 | 0.001 | 0.0 |
| I1 mirror | 504.0 | 0.49 | +0.7518 | -0.52 | 0.365 | 0.3 |
| I2 mirror | 504.0 | 0.49 | -0.7483 | +0.29 | 0.363 | 0.1 |
| VGA regulator diode | 7.1 | 2.04 | +0.0000 | +0.01 | 0.000 | 0.0 |
| root sum square | | | | | 0.879 | 29.5 |

The root sum square, 0.879% of f and 29.5 ns of t_delay, agrees with the 40 samples (0.918% and 27.7 ns) within 5% and 7%. The slope of the input pair, 0.323 and 0.329% per mV, agrees with the hand value 1/V_R = 1/0.298 V = 0.336% per mV within 4%, and the slope of the I1 and I2 mirrors, 0.75% per mV, with their gm/Id of about 2/V_ov = 2/0.26 V = 7.7 per V within 3%.

The comparator's offset against V_R is the largest part: 0.68% from the input pair and the load pair together. The weak-inversion load pair counts 1.4 times as much per mV as the input pair (0.46 against 0.33% per mV), so its 40 um2 devices give 0.40% each where the plan's hand estimate, with a weight of 1, gave 0.29%. The I1 and I2 mirrors give 0.36% each and the comparator's bias diode, a single 1/4 um unit that sets every current of the comparator and so its delay, 0.17%. The second stage's trip point, which the comparator gained with its second stage, gives only 0.094% (its nfet 0.038% and its load 0.085%), so it does not explain the rise from 0.71% at bb76248 to 0.92%. The trace was not run on the comparator of bb76248, whose load diode sat on the V_C side, so the rise is not traced to a device.

The fix of L1 adds no device in the path of the period, and the trace above ran with it. A larger load pair (the plan's 170 um2 would take the load's 0.40% to 0.19%) and a bias diode of four units would bring f_sigma to about 0.71% (the same sum with those two terms scaled by the root of the area), which is for the search and a later issue.

## Modes

`make check-modes` runs the block's schematic at three corners through the cases of the plan's modes table: ST_UP given twice, held high for 10 us, given while running and never given, and C1 and C2 precharged to VDD and each flip-flop state at the start, each followed by one ST_UP pulse. The corners are tt, ff_hot and fs at 100 C and 1.1 V with typical passives, where the start-up race of design review L1 showed. A case passes when, after its last pulse, four whole periods from the fourth rise on agree within 1% and lie within 1% of the normal case at the same corner. While ST_UP is held high, or given while running, CLK must stay below 0.1 VDD and must not rise, and in the pulse given while running the mirror gate PB must not fall by more than 10 mV from its value just before the pulse, so that the pulse leaves the bias alone. After the last pulse of every case the first rise must come between 0.3 and 0.7 of a period, the modes table's "about one half period", measured against case 1's period at the corner, and in case 1 against its own. With ST_UP never given, no period may be printed. In case 1 the core's reset must end after RST falls, and over the first eight openings of the flip-flop's master the slave must open between every two of them (the core guide, Start-up and the dead state).

The figures of this section were taken before the composite resistor's rebuild, at code 128 of the earlier switch array. The check runs in CI on the present netlists, and its log gives the present figures.

Case 8 forces the dead state from 40 to 42 us while the block runs: bench switches pull VC to VDD, the master to one side and the slave to the other, and the comparator's output falls by itself. It passes only if the block gives four whole periods after the switches open, without a new pulse. The dead state has no way out but a pulse, so case 8 fails at all three corners and is a listed miss, printed on every run. The core guide shows why the block cannot reach it after a pulse, and that it can before the first one (design review L3). With the rebuilt composite resistor, cases 1, 6 and both of 7 at fs, 100 C and 1.1 V are listed misses as well: the first rise after the pulse comes 0.73 of a period after it, outside the check's 0.3 to 0.7, while the switch gates on VGA settle (design review Q7).

| Case | tt, 27 C, 1.2 V | ff_hot, 100 C, 1.8 V | fs, 100 C, 1.1 V |
|---|---|---|---|
| one pulse (reference) | pass, 7.7998 us, first rise 0.510 of a period | pass, 6.3052 us, first rise 0.519 | pass, 7.9270 us, first rise 0.651 |
| given twice | pass, first rise 0.614 | pass, first rise 0.594 | pass, first rise 0.544 |
| held high for 10 us | pass, CLK at most 0.1 mV while high, first rise 0.615 | pass, CLK at most 0.1 mV, first rise 0.595 | pass, CLK at most 0.1 mV, first rise 0.545 |
| given while running | pass, first rise 0.556, PB fell 2.1 mV | pass, first rise 0.574, PB fell 2.7 mV | pass, first rise 0.567, PB fell 2.5 mV |
| never given | pass, no CLK rise, the bias at rest | pass, no CLK rise, the bias started from leakage | pass, no CLK rise, the bias started from leakage |
| C1 and C2 precharged to VDD | pass, first rise 0.510 | pass, first rise 0.518 | pass, first rise 0.651 |
| flip-flop Q high at the start | pass, first rise 0.510 | pass, first rise 0.519 | pass, first rise 0.651 |
| flip-flop Q low at the start | pass, first rise 0.510 | pass, first rise 0.519 | pass, first rise 0.652 |
| dead state forced, Q high | listed miss, no CLK rise after the release | listed miss | listed miss |
| dead state forced, Q low | listed miss, no CLK rise after the release | listed miss | listed miss |

These are from `make check-modes` with the ready latch and the 1/1 um clamp of L1, the comparator whose diode sits on the V_R side, C3 at 4.75 pF and the benches' setting of design review C6. The first rise is given as a share of the period. The flip-flop cases pull the master latch to the state and the slave to its inverse until just before the pulse. After a start from rest the first rise comes 0.51 of a period after the pulse at tt and 0.52 at ff_hot, against 0.489 and 0.509 before the fix, and 0.65 at fs, 100 C and 1.1 V, where the core's reset lasts 1.5 us beyond RST. Before the fix the same check failed 7 of 10 cases at fs, 100 C and 1.1 V (the core guide). After a pulse given while the bias runs, or a second pulse, the first rise comes 0.54 to 0.62 of a period later. After a reset Q is low, so C2 charges first, not C1 as the modes table says.

## Simulator settings

Every transient bench of the core and the block uses Gear integration, reltol = 1e-4 and a 20 ns step limit, whose period agrees within 0.01% with a 1 ns, reltol = 1e-5 run at tt, ss_cold and ff_hot: -0.002%, +0.002% and -0.001% (`make solver-sweep` for tt and ff_hot, a probe of the period deck for ss_cold). The setting before, trtol = 1, reltol = 3e-4 and a 100 ns step limit, was 0.064 to 0.073% off at tt and ss_cold with the comparator of design review K1, whose first stage slews for about 100 ns after each crossing (design review C6). A period run at tt took 42 s of CPU with eight runs at a time (`make solver-sweep`), against 188 s with the six-NAND flip-flop and a 1 ns step limit. The flip-flop's state nodes carry gate capacitors, so that the simulator sees a latch that flips (design review C4), and the core guide gives the sweep of settings.

## Layout

| Cell | Size (um) | Area (um2) | DRC | LVS |
|---|---|---:|---|---|
| pdro_bias | 91.38 x 76.87 | 7,033 | clean | 72 devices and 12 ports match |
| pdro_vreg | 30.27 x 3.40 | 110 | clean | 5 devices and 3 ports match |
| pdro_startup | 143.21 x 16.50 | 2,368 | clean | 41 devices and 9 ports match |

The areas are sign-off's, from `signoff run signoff/pdro.toml`. In pdro_bias every pfet sits in one n-well with an n+ ring to VDD, with extra n-tap strips between the mirror rows so that no diffusion is further than 15 um from a tap, and the nfets and R_B sit in a p+ ring to VSS.

## Known limits

- The block has no layout yet, so the rows of the specification are judged on the schematic only and stay pending.
- With its laid-out cells the block fails the f_supply row at ff, 27 C (ff_hot's models and passives), where f at 1.8 V lies 1.085% below f at 1.2 V at code 252, the code with the least drift over -20 to 100 C there. The extracted comparator's delay grows with the supply. The figure comes from the probe deck with extracted cells named under Figures on the schematic.
- The comparator's first stage runs at 1.32 uA instead of the plan's 1.6 uA.
- ST_UP must be high for at least 2 us. At ss_cold the kick and the booster take about 1.7 us, and a 1 us pulse there gave a first rise 0.09 us after the pulse and a first period of 19.6 us before the block ran at its normal period (a probe before the fixes of design review M1 and M2).
- The first rise after a start from rest was probed at ss_cold and at sf, -20 C and 1.1 V, but the modes check runs only at tt, ff_hot and fs, 100 C, 1.1 V. The start-up grid starts every kit section at -20 and 100 C and 1.1 V, outside CI, without judging the first rise.
- The forced dead state of the core has no way out but a pulse on ST_UP. The ready latch keeps it out of reach, with a margin of 2.63 us at ff_hot (the core guide), but no circuit leaves it by itself, and case 8 of the modes check is a listed miss at every corner.
- The start-up bench gives 20.1 to 61.2 us over the corners, the longest at ss_cold, where the switch gates on VGA settle slowly (design review Q7). The start-up time runs from the end of the ST_UP pulse to the first period after which every period lies within 1% of the settled one.
- The restart after a pulse while running was probed at ten crossings of corner, temperature and supply (design review B7), but the modes check runs only at tt, ff_hot and fs, 100 C, 1.1 V.
- The review of the bias cell found the VGA feed too weakly PTAT for the start-size switch array, a 6% sigma of I_B, and the feed's cascode out of saturation at 1.1 V (design review F1 to F3).
- The reference branch adds 0.25 uA that the plan's budget did not hold.
- At ff_hot the block draws 8.88 uA, of which about 3.9 uA is outside the listed branches. In the core most of it is the off leakage of the flip-flop's 0.35 um lvt pfets, which longer devices would cut only at a cost in t_delay at ss_cold (design review K5).
- 2 t_delay is 4.8% of the period at ss_cold and 5.0% at sf, above the plan's 4.5%, since the comparator's second stage rises on 0.1 uA inside t_delay (design review V1).
- With ngspice's default reltol and trtol and a 10 ns step limit the block's period at tt is +0.024% from the reference, outside the 0.02% that the benches' setting keeps (`make solver-sweep`).
- The headroom margins of pdro_bias come from a probe deck of the cell that is not kept as a bench.

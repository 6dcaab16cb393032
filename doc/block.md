# The PDRO block

pdro is the whole frequency reference: the bias cell pdro_bias gives I1 into the composite resistor pdro_rcomp, whose top is V_R, and I2 into the oscillator core pdro_core, which charges C1 or C2 from it and compares the ramp V_C with V_R. The PSA gate regulator pdro_vreg turns one PTAT mirror branch into the switch gate voltage VG, and pdro_startup starts the bias and resets the core while ST_UP is high. The block exists in schematic. pdro_bias, pdro_vreg and pdro_startup are laid out and pass DRC and LVS, and the block's own layout comes later, so every figure below is from the schematic.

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

The mirror units are placed common-centroid in four rows, one per stack position, with the columns in the order dummy, I1, I2, reference, I2, I1, VGA, spare, dummy. I1 and I2 share their centroid on the reference column. M1 sits in the middle of the eight M2 units.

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

pdro_vreg is the diode-connected nfet_01v8_lvt 0.42/17 um, fed with the VGA branch. VG is about 0.75 V at tt and 27 C.

pdro_startup does three things while ST_UP is high: it starts the bias core if it is at rest, it brings the mirror gate PB to its operating point, and it holds the core in reset.

The kick is decided when ST_UP rises. Four 2.5/1 um pfets on PBC copy about four times the bias core's current onto a node X, against a sink of four 0.42/20 um nfets in series that conduct only while ST_UP is high (0.15 to 1.3 uA over the corners, temperatures and supplies in a DC probe). With the bias at rest the sink pulls X low, and the latch sets the kick enable K. K turns on pfets that lift the core's nfet gate NB (two standard-threshold 5/0.6 um devices) and the nfet cascode gate NC (a 0.42/2 um lvt device) from VDD, and a 0.42/2 um nfet that pulls the pfet cascode gate PC down. The NB pfets are standard-threshold devices because an lvt pfet, off with its drain on NB, leaked 2.8 nA into NB at fs, 100 C and 1.8 V, which raised I_B by 1.5% and the period by 0.11% (design review M2). Once the core's own current, seen on PBC, lifts X, the nfet XLX clears K, so the kick ends as soon as the bias runs instead of overdriving it for the whole pulse (design review B5). With the bias running when ST_UP rises, X stays near VDD and K stays at VSS, so a pulse given while the block runs leaves the bias alone. The set pfets of the latch are 1/1 um, so that they beat the keeper where the lvt pfet is slowest, at sf, -20 C and 1.1 V (design review S1).

The mirror gate PB drives about 14 pF of mirror gates (an estimate from their area), and the reference branch alone, at I_B, would take tens of microseconds to pull it down from VDD. So while ST_UP is high and the kick is over, a mirror sense compares a 2/9 um pfet on PB, about 1.2 times as dense as a mirror unit at its current (1.13 to 1.24 times over the five corners from -20 to 100 C in a DC probe), with an nfet copy of I_B built like M1 (four 2.5/4 um units). While the copy wins, node D is low, a three-input NOR of D, ST_UP's inverse and K raises E, and the 0.42/8 um booster XQB pulls PB down. Once the mirror carries about its current, D rises and the booster stops, a little short of the operating point, which the reference branch then closes. While ST_UP is low, a 0.42/1 um pfet holds D at VDD and an nfet in series with the copy cuts it off, so when a pulse comes while the bias runs, D starts high and stays high, since the sense wins by those 13 to 24%, and the booster stays off (design review M1).

Probe decks of the whole block with one 2 us pulse from rest, as in the modes check (not kept in the repository), gave these on the netlist of this guide: at ss_cold the kick lasted about 0.8 us and the booster stopped about 0.1 us before the pulse ended, with PB 21 mV below its operating point; the first CLK rise came 0.48 of a period after the pulse at ss_cold and 0.54 at sf, -20 C and 1.1 V. At tt and ff_hot the modes check gives the first rise (see Modes). In the probes that chose the sizes, NB and NC lifted by 4 um long lvt pfets did not start the bias within the pulse at ss_cold and at sf, -20 C and 1.1 V (design review B5).

ST_UP also drives RST of the core through two inverters. While RST is high the core's reset clamp, a 0.42/4 um nfet, holds VC at VSS, so that the comparator's tail does not follow VC to VDD and pull V_R down at the release (design review B7). Once ST_UP is low the sink, the kick and the mirror sense are off and E sits at VSS, and the cell draws only leakage.

ST_UP must be high for at least 2 us, which the benches use. At ss_cold the kick and the booster together take about 1.7 us. With a 1 us pulse, a probe of the block before the fixes of design review M1 and M2, whose kick was weaker, gave a first rise 0.09 us after the pulse and a first period of 19.6 us at ss_cold, and a first rise 0.54 of a period after it at tt. The block then ran at its normal period, but its first periods are not valid. While the kick acts, the block draws much more than its running current (design review F8, found on the earlier kick).

## Figures on the schematic

Every bench ramps VDD from 0 V in 5 us, holds ST_UP high from 6 to 8.01 us and drives D[7:0] at the default code of design/pdro.sizing.toml (128). A bench runs on until it has the edges that its figures need, and prints no figure from fewer than 4 whole periods (6 in the start-up window). The period and current benches take the four periods between the 4th and 8th CLK rise after ST_UP falls, because the first three still settle the bias and V_R, and the period bench prints them only when each is within 1% of the first. In runs of the block to 150 us at tt, ss_cold and ff_hot (probe decks of the period bench with a fixed stop, not kept in the repository), the mean of periods 4 to 7 was within 0.002% of periods 9 to 14 with C3 at 1.58 pF. With C3 at 4.75 pF, V_R settles through R C3 of about 2.8 us, and in a probe of the period bench measured from the 12th to the 16th rise instead (with the comparator's 8.5/2 um input units) f moved by at most 0.014% (ff_hot) against rises 4 to 8. The start-up bench judges its start-up against six whole periods from 100 us on, the start-up row's limit, and runs to about 150 us. In 320 us runs of the start-up deck at the same three corners, the mean period of that window was within 4 ppm of six periods from 250 us on, where the window began before.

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

## Modes

`make check-modes` runs the block's schematic at tt and ff_hot through the cases of the plan's modes table: ST_UP given twice, held high for 10 us, given while running and never given, and C1 and C2 precharged to VDD and each flip-flop state at the start, each followed by one ST_UP pulse. A case passes when, after its last pulse, four whole periods from the fourth rise on agree within 1% and lie within 1% of the normal case at the same corner. While ST_UP is held high, or given while running, CLK must stay below 0.1 VDD and must not rise, and in the pulse given while running the mirror gate PB must not fall by more than 10 mV from its value just before the pulse, so that the pulse leaves the bias alone. After the last pulse of every case the first rise must come between 0.3 and 0.7 of a period, the modes table's "about one half period", measured against case 1's period at the corner, and in case 1 against its own. With ST_UP never given, no period may be printed.

| Case | tt, 27 C, 1.2 V | ff_hot, 100 C, 1.8 V |
|---|---|---|
| one pulse (reference) | pass, 7.7984 us, first rise 0.489 of a period | pass, 6.3037 us, first rise 0.509 of a period |
| given twice | pass, first rise 0.608 of a period | pass, first rise 0.588 of a period |
| held high for 10 us | pass, CLK at most 0.1 mV while high, first rise 0.608 of a period | pass, CLK at most 1 mV, first rise 0.589 of a period |
| given while running | pass, first rise 0.550 of a period after the pulse, PB fell 2.1 mV in it | pass, first rise 0.568 of a period, PB fell 2.7 mV |
| never given | pass, no CLK rise, the bias at rest | pass, no CLK rise, the bias started from leakage |
| C1 and C2 precharged to VDD | pass, first rise 0.489 of a period | pass, first rise 0.509 of a period |
| flip-flop Q high at the start | pass, first rise 0.489 of a period | pass, first rise 0.509 of a period |
| flip-flop Q low at the start | pass, first rise 0.489 of a period | pass, first rise 0.509 of a period |

These are from `make check-modes` with the comparator whose diode sits on the V_R side, C3 at 4.75 pF and the benches' setting of design review C6. The flip-flop cases pull the master latch to the state and the slave to its inverse until just before the pulse. After a start from rest the kick ends once the bias runs and the booster brings the mirror gate near its operating point within the pulse, so the first rise comes 0.49 of a period after the pulse at tt and 0.51 at ff_hot, where the modes table asks about one half (0.40 and 0.48 with C3 at 1.58 pF, whose V_R settled sooner). After a pulse given while the bias runs, or a second pulse, the first rise comes 0.55 to 0.61 of a period later, against 0.50 to 0.53 with C3 at 1.58 pF. No run separated the cause, and every case stays inside the check's 0.3 to 0.7. The modes check runs at tt and ff_hot only; probes of the block add ss_cold and sf, -20 C and 1.1 V with one pulse (see Regulator and start-up). After a reset Q is low, so C2 charges first, not C1 as the modes table says.

## Simulator settings

Every transient bench of the core and the block uses Gear integration, reltol = 1e-4 and a 20 ns step limit, whose period agrees within 0.01% with a 1 ns, reltol = 1e-5 run at tt, ss_cold and ff_hot: -0.002%, +0.002% and -0.001% (`make solver-sweep` for tt and ff_hot, a probe of the period deck for ss_cold). The setting before, trtol = 1, reltol = 3e-4 and a 100 ns step limit, was 0.064 to 0.073% off at tt and ss_cold with the comparator of design review K1, whose first stage slews for about 100 ns after each crossing (design review C6). A period run at tt took 42 s of CPU with eight runs at a time (`make solver-sweep`), against 188 s with the six-NAND flip-flop and a 1 ns step limit. The flip-flop's state nodes carry gate capacitors, so that the simulator sees a latch that flips (design review C4), and the core guide gives the sweep of settings.

## Layout

| Cell | Size (um) | Area (um2) | DRC | LVS |
|---|---|---:|---|---|
| pdro_bias | 91.38 x 76.17 | 6,969 | clean | 71 devices and 11 ports match |
| pdro_vreg | 18.71 x 1.82 | 38 | clean | 1 device and 2 ports match |
| pdro_startup | 143.21 x 16.50 | 2,368 | clean | 41 devices and 9 ports match |

The areas are sign-off's, from `signoff run signoff/pdro.toml`. In pdro_bias every pfet sits in one n-well with an n+ ring to VDD, with extra n-tap strips between the mirror rows so that no diffusion is further than 15 um from a tap, and the nfets and R_B sit in a p+ ring to VSS.

## Known limits

- The block has no layout yet, so the rows of the specification are judged on the schematic only and stay pending.
- The comparator's first stage runs at 1.32 uA instead of the plan's 1.6 uA.
- ST_UP must be high for at least 2 us. At ss_cold the kick and the booster take about 1.7 us, and a 1 us pulse there gave a first rise 0.09 us after the pulse and a first period of 19.6 us before the block ran at its normal period (a probe before the fixes of design review M1 and M2).
- The first rise after a start from rest was probed at ss_cold and at sf, -20 C and 1.1 V, but the modes check runs only at tt and ff_hot.
- After a start from rest V_R settles through R C3 of about 2.8 us, so the start-up time is 12.4 to 20.2 us over the corners (design review K1 and M3).
- The restart after a pulse while running was probed at ten crossings of corner, temperature and supply (design review B7), but the modes check runs only at tt and ff_hot.
- The review of the bias cell found the VGA feed too weakly PTAT for the start-size switch array, a 6% sigma of I_B, and the feed's cascode out of saturation at 1.1 V (design review F1 to F3).
- The reference branch adds 0.25 uA that the plan's budget did not hold.
- At ff_hot the block draws 8.88 uA, of which about 3.9 uA is outside the listed branches. In the core most of it is the off leakage of the flip-flop's 0.35 um lvt pfets, which longer devices would cut only at a cost in t_delay at ss_cold (design review K5).
- 2 t_delay is 4.8% of the period at ss_cold and 5.0% at sf, above the plan's 4.5%, since the comparator's second stage rises on 0.1 uA inside t_delay (design review V1).
- With ngspice's default reltol and trtol and a 10 ns step limit the block's period at tt is +0.024% from the reference, outside the 0.02% that the benches' setting keeps (`make solver-sweep`).
- The headroom margins of pdro_bias come from a probe deck of the cell that is not kept as a bench.
- The trim structure is still the start sizes, so no code cancels the TC of R (see the composite resistor's guide).

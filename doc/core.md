# Oscillator core

pdro_core turns I1, I2 and the composite resistor into a clock. I2 enters at VC and charges C1 through S1 or C2 through S2, while S3 or S4 discharges the other capacitor. V_R = I1 R sits on VR, filtered by C3. When VC rises past VR, the comparator's output falls hard, the flip-flop toggles and the capacitors swap. Each half period is then C V_R / I2 + t_delay, and the whole period is T = (I1/I2)(C1 + C2) R + 2 t_delay, as in equation (2) of the reference brief (Section II, Circuit Implementation).

## Ports

| Port | Direction | Function |
|---|---|---|
| VC | input | I2 enters here, the node of the capacitor being charged |
| VR | input | V_R, the top of the composite resistor, where I1 enters |
| IB | input | comparator bias diode, the bias cell draws 0.1 uA from it |
| RST | input | active high, resets the flip-flop, opens S1 and S2 and closes S3 and S4 |
| CLK | output | the clock, buffered from the flip-flop output |
| VDD | supply | 1.1 to 1.8 V |
| VSS | ground | |

## Cells

pdro_core holds two laid-out cells, pdro_comp and pdro_ff, with the switches S1 to S4, the capacitors and the output buffer. The capacitors and the placement of the whole core wait for the block's layout.

| Cell | Contents | Layout |
|---|---|---|
| pdro_comp | PMOS input pair (pfet_01v8_lvt, 10 units of 8.5/2 um each, 170 um2) in its own n-well at the tail, NMOS mirror load (10 units of 2/2 um each, 40 um2), a 1.6 uA tail and a second stage of an nfet (2/1 um) against a 0.1 uA pfet | 50.5 x 42.8 um, DRC and LVS clean |
| pdro_ff | two-phase toggle flip-flop, a master and a slave latch that two thresholds on the comparator output open in turn, with reset, a 2/2 um gate capacitor on each latch's state node, and three-input NORs for the switch phases | 62.04 x 16.31 um, DRC and LVS clean |

The comparator's output falls hard when VC crosses VR, because the second-stage nfet is much stronger than its 0.1 uA load. After the swap the output rises slowly on the 0.1 uA load, which is after the capacitors have swapped and so does not set the period.

The flip-flop toggles once for each fall and return of the comparator output. Its master latch M opens only while the output is well below mid-rail (LO high, from a gate with two 0.42/1 um pull-ups against a 2/0.15 um nfet) and takes TB, the inverse of the slave. Its slave latch T opens only while the output is near VDD (HI high, from a 2/0.35 um pfet against a 0.42/8 um nfet) and takes Q. A DC sweep of the two input gates (a probe deck, not kept in the repository) puts the thresholds at least 0.14 V apart at every corner from -20 to 100 C and 1.1 to 1.8 V (0.14 V at ss, -20 C and 1.1 V), so the latches are never open together. At a crossing the output falls through the slave's threshold, which closes the slave, and then through the master's, which opens the master, and Q toggles. On the slow return the master closes first and the slave copies Q. Each latch is a weak keeper (0.42/4 um devices) that a transmission gate from a driven node overwrites, so no node of the state floats between series devices, and RST pulls both latches low through nfets and holds the master closed. Each state node, M and T, also carries a 2/2 um nfet gate capacitor, whose gate charge moves by 24 fC from 0 to 1.1 V and 27 fC from 0 to 1.2 V, more than ngspice's charge tolerance of 10 fC, so that the simulator's truncation-error control sees a latch that flips (design review C4). This replaced a six-NAND flip-flop behind a Schmitt trigger, whose latches the simulator could flip within one step near the end of a clock pulse (design review C2).

S1 and S2 (2/0.35 um) are closed by PH1 and PH2. Each phase is a three-input NOR of the flip-flop output, RST and the other phase, with weak pull-ups (0.42/1 um) and strong pull-downs (0.84/0.15 um), so that a phase rises only after the other has fallen. S3 and S4 (0.42/1 um) are driven from the inverted phases. C1 and C2 are four 28 x 28 um units of cap_mim_m3_1 each (6.34 pF), and C3 is one unit (1.58 pF).

## Comparator currents

From a DC operating point at tt, 27 C and 1.2 V with 0.1 uA drawn from IB and both inputs at 0.30 V, each tail unit carries 0.0998 uA, so the first stage takes 1.60 uA, and the second stage takes 0.103 uA. The comparator draws 1.80 uA from VDD with its reference.

The design review (D6) asks that the tail keep 0.1 V above its saturation voltage at ss, -20 C and 1.1 V. The comp_headroom bench holds both inputs at a PTAT V_R (0.30 V at 27 C) with the bias PTAT too, and prints the tail's voltage and how much the comparator's supply current falls when VDD drops by 0.1 V. A tail with 0.1 V of margin loses only its channel-length modulation there, and the row comp_tail_margin of signoff/pdro.toml allows at most 5%. At ss_cold on the schematic (`signoff sim signoff/pdro.toml comp_headroom --schematic --corner ss_cold`) the tail keeps 0.281 V and the current falls by 2.7%. A DC run of the same point at ss_cold that read the tail device's own saturation voltage (0.106 V) gave a margin of 0.174 V. That probe cannot run in sign-off, where the extracted devices are renamed, and the 5% limit was set from the schematic's 2.7% without a run that forces the tail into triode.

The mirror load is 40 um2 per device in weak inversion, not the plan's 170 um2. Two faults set it. At 170 um2 and W/L = 1 the load's gate capacitance put the mirror's pole near 4 MHz, and t_delay at the crossing of a 79 mV/us ramp was 270 ns. With a smaller load in strong inversion (0.46/9.2 um units) the delay fell to about 100 ns, but the load's gate voltage then rose to the input pair's source voltage when VC starts a ramp at 0 V, the pair had no voltage left across it, and at fs the comparator reported VC above VR after the reset, so the core never started. In weak inversion the load's gate sits about 0.2 V lower, the output is right at VC = 0 V at every corner, and t_delay at the crossing is 93 to 114 ns over tt, ss at -20 C, fs and ff at 100 C (a run of the comparator alone on that ramp).

The weak-inversion load has the input pair's gm/Id, so its threshold mismatch counts in full in the offset. With the kit's coefficients the offset sigma is sqrt(2) x sqrt((10.89 mV um)^2 / 170 um2 + (5.456 mV um)^2 / 40 um2), about 1.7 mV, or 0.57% of f at V_R = 0.30 V against the plan's 0.44%. The f_mismatch and f_sigma rows will judge it once the block is built.

## Core bench

benches/core_period.sp runs pdro_core with bench current sources of 0.5 uA for I1 and I2, pdro_rcomp at code 128 as R (its gate from a diode-connected 0.42/17 um nfet at a PTAT 0.25 uA), and a 0.1 uA sink on IB. VDD ramps from 0 V in 5 us, RST is high from 6 to 8 us, and the figures come from the CLK edges and switch gates of four whole periods after the first one. The bench prints no figure when an edge or a crossing is missing or the four periods differ by more than 1% in all. It uses Gear integration with trtol = 1, reltol = 3e-4 and a 100 ns step limit, like the block's benches (see Solver settings).

These figures are from `signoff sim signoff/pdro.toml core_period --schematic` at the five sign-off corners, and with `--corner tt --at vdd=1.1,1.8` for the two other tt rows, on the schematic. The old columns are the two-phase flip-flop without the state capacitors of design review C4, with reltol = 1e-4, from the previous version of this guide.

| Corner | VDD (V) | f old (kHz) | f new (kHz) | Period new (us) | Duty cycle new (%) | t_delay old (ns) | t_delay new (ns) | Phase gap new (ns) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt, 27 C | 1.1 | 124.78 | 124.72 | 8.0177 | 49.99 | 155.6 | 157.5 | 3.75 |
| tt, 27 C | 1.2 | 124.54 | 124.50 | 8.0322 | 49.99 | 155.2 | 156.5 | 3.10 |
| tt, 27 C | 1.8 | 124.18 | 124.16 | 8.0542 | 50.00 | 158.4 | 158.9 | 1.50 |
| ss_cold, -20 C | 1.1 | 104.21 | 104.11 | 9.6054 | 49.94 | 159.9 | 164.7 | 5.54 |
| ff_hot, 100 C | 1.8 | 149.67 | 149.63 | 6.6830 | 50.00 | 221.5 | 222.4 | 1.31 |
| sf, 27 C | 1.2 | 124.42 | 124.38 | 8.0401 | 49.98 | 158.0 | 159.3 | 4.39 |
| fs, 27 C | 1.2 | 125.33 | 125.27 | 7.9827 | 50.00 | 170.3 | 172.0 | 2.36 |

At tt and 1.2 V, 2 t_delay is 313 ns, 3.9% of the period, inside the plan's 4.5%, against 256 ns with the six-NAND flip-flop, since the master opens only once the comparator output is well below mid-rail. The state capacitors, with the benches' setting of reltol = 3e-4 (see Solver settings), add 0.5 to 4.8 ns to t_delay, the most at ss_cold, where the logic is slowest. At ff_hot the bench's fixed 0.1 uA comparator bias gives 2 t_delay of 6.7% of the period. In the block, whose comparator bias follows the PTAT I_B, it is 4.5% there (doc/block.md). From 1.1 to 1.8 V, t_delay moves by 1.4 ns and f by -0.45%, against -0.33% with the six-NAND flip-flop. The phase gap is the time from the falling phase crossing VDD/2 to the rising one crossing it, so S1 and S2 are never on together.

The ss_cold and ff_hot rows use the kit's high and low resistor and capacitor corners, so f moves by -16% and +20% against tt. That spread is for the trim and the search to handle, and f_nominal is stated at tt only.

## Crossings

`make crossings` runs the core bench, as it stands, at seven crossings of corner, temperature and supply that the sign-off corners do not cover, with the kit's own sections (hh and ll are typical transistors with the high or low resistor and capacitor sets). It is not part of CI, and a case that prints no figure fails it unless it is a listed miss; it has none. The bench runs until it has the six CLK rises after the reset that its figures need, so a slow case such as hh, 100 C and 1.1 V (a 10.6 us period) gives its figures, where the earlier fixed stop at 65 us gave none. From `make crossings` on the schematic:

| Case | f (kHz) | Period (us) | Duty cycle (%) | t_delay (ns) | 2 t_delay / period (%) | Phase gap (ns) |
|---|---:|---:|---:|---:|---:|---:|
| tt, 27 C, 1.2 V | 124.50 | 8.0322 | 49.99 | 156.5 | 3.90 | 3.10 |
| ss, -20 C, 1.1 V | 131.44 | 7.6079 | 49.93 | 159.8 | 4.20 | 5.55 |
| ff, 100 C, 1.1 V | 116.12 | 8.6117 | 50.00 | 172.4 | 4.00 | 2.71 |
| ff, -20 C, 1.8 V | 122.98 | 8.1311 | 50.00 | 144.7 | 3.56 | 1.15 |
| ss, 100 C, 1.8 V | 122.52 | 8.1623 | 50.00 | 181.1 | 4.44 | 1.96 |
| hh, 100 C, 1.1 V | 94.61 | 10.5702 | 50.00 | 176.7 | 3.34 | 3.37 |
| ll, -20 C, 1.1 V | 166.82 | 5.9946 | 49.97 | 144.3 | 4.81 | 3.88 |

2 t_delay is largest at ll, -20 C and 1.1 V (4.81%), where the low capacitor set shortens the period, and the phase gap is at least 1.15 ns (ff, -20 C, 1.8 V), so S1 and S2 are never on together. The bench does not yet print the comparator's kick of V_R at the decision.

## Solver settings

`make solver-sweep` runs the block's period bench at tt and ff_hot and the core bench at ff, -20 C and 1.8 V (a crossing outside the sign-off corners, with the kit's typical passives) at the settings of the simulation cost review, and prints each frequency against a reference with a 1 ns step limit, trtol = 1 and reltol = 1e-5. It is not part of CI. With the six-NAND flip-flop, four of the ten settings lost a period or toggled twice at tt, and at 10 to 100 ns with trtol = 1 and reltol = 1e-4 the block failed at tt or ff_hot (design review C2). The two-phase flip-flop without state capacitors still failed with reltol and trtol both at their defaults, in all three cases (design review C4). With the state capacitors every run gives a frequency. From `make solver-sweep` on the schematic, with eight runs at a time on an 8-core machine:

| Case | Setting | Step limit (ns) | Options | f (kHz) | From reference | CPU (s) |
|---|---|---:|---|---:|---:|---:|
| block tt | reference | 1 | method=gear trtol=1 reltol=1e-5 klu | 123.967 | +0.000% | 266 |
| block tt | tight | 1 | method=gear trtol=1 reltol=1e-4 klu | 123.964 | -0.002% | 233 |
| block tt | tight | 2 | method=gear trtol=1 reltol=1e-4 klu | 123.966 | -0.001% | 130 |
| block tt | tight | 5 | method=gear trtol=1 reltol=1e-4 klu | 123.971 | +0.003% | 89 |
| block tt | tight | 10 | method=gear trtol=1 reltol=1e-4 klu | 123.971 | +0.003% | 83 |
| block tt | tight | 20 | method=gear trtol=1 reltol=1e-4 klu | 123.969 | +0.002% | 65 |
| block tt | tight | 50 | method=gear trtol=1 reltol=1e-4 klu | 123.970 | +0.002% | 62 |
| block tt | reltol only | 20 | method=gear reltol=1e-4 klu | 123.978 | +0.009% | 46 |
| block tt | reltol only | 10 | method=gear reltol=1e-4 klu | 123.979 | +0.010% | 58 |
| block tt | trtol only | 10 | method=gear trtol=1 klu | 123.980 | +0.010% | 42 |
| block tt | defaults | 10 | method=gear klu | 123.997 | +0.024% | 34 |
| block tt | tight | 100 | method=gear trtol=1 reltol=1e-4 klu | 123.969 | +0.002% | 41 |
| block tt | benches | 100 | method=gear trtol=1 reltol=3e-4 klu | 123.979 | +0.010% | 34 |
| block ff_hot | reference | 1 | method=gear trtol=1 reltol=1e-5 klu | 151.725 | +0.000% | 207 |
| block ff_hot | tight | 1 | method=gear trtol=1 reltol=1e-4 klu | 151.715 | -0.007% | 158 |
| block ff_hot | tight | 2 | method=gear trtol=1 reltol=1e-4 klu | 151.720 | -0.003% | 103 |
| block ff_hot | tight | 5 | method=gear trtol=1 reltol=1e-4 klu | 151.722 | -0.002% | 62 |
| block ff_hot | tight | 10 | method=gear trtol=1 reltol=1e-4 klu | 151.716 | -0.006% | 52 |
| block ff_hot | tight | 20 | method=gear trtol=1 reltol=1e-4 klu | 151.706 | -0.013% | 49 |
| block ff_hot | tight | 50 | method=gear trtol=1 reltol=1e-4 klu | 151.712 | -0.009% | 46 |
| block ff_hot | reltol only | 20 | method=gear reltol=1e-4 klu | 151.708 | -0.011% | 33 |
| block ff_hot | reltol only | 10 | method=gear reltol=1e-4 klu | 151.720 | -0.003% | 44 |
| block ff_hot | trtol only | 10 | method=gear trtol=1 klu | 151.719 | -0.004% | 29 |
| block ff_hot | defaults | 10 | method=gear klu | 151.726 | +0.001% | 24 |
| block ff_hot | tight | 100 | method=gear trtol=1 reltol=1e-4 klu | 151.716 | -0.006% | 38 |
| block ff_hot | benches | 100 | method=gear trtol=1 reltol=3e-4 klu | 151.724 | -0.001% | 28 |
| core ff, -20 C, 1.8 V | reference | 1 | method=gear trtol=1 reltol=1e-5 klu | 122.986 | +0.000% | 157 |
| core ff, -20 C, 1.8 V | tight | 1 | method=gear trtol=1 reltol=1e-4 klu | 122.984 | -0.002% | 140 |
| core ff, -20 C, 1.8 V | tight | 2 | method=gear trtol=1 reltol=1e-4 klu | 122.985 | -0.001% | 80 |
| core ff, -20 C, 1.8 V | tight | 5 | method=gear trtol=1 reltol=1e-4 klu | 122.988 | +0.002% | 52 |
| core ff, -20 C, 1.8 V | tight | 10 | method=gear trtol=1 reltol=1e-4 klu | 122.987 | +0.001% | 43 |
| core ff, -20 C, 1.8 V | tight | 20 | method=gear trtol=1 reltol=1e-4 klu | 122.985 | -0.001% | 36 |
| core ff, -20 C, 1.8 V | tight | 50 | method=gear trtol=1 reltol=1e-4 klu | 122.985 | -0.001% | 34 |
| core ff, -20 C, 1.8 V | reltol only | 20 | method=gear reltol=1e-4 klu | 122.990 | +0.003% | 27 |
| core ff, -20 C, 1.8 V | reltol only | 10 | method=gear reltol=1e-4 klu | 122.992 | +0.005% | 29 |
| core ff, -20 C, 1.8 V | trtol only | 10 | method=gear trtol=1 klu | 122.992 | +0.005% | 28 |
| core ff, -20 C, 1.8 V | defaults | 10 | method=gear klu | 123.005 | +0.015% | 21 |
| core ff, -20 C, 1.8 V | tight | 100 | method=gear trtol=1 reltol=1e-4 klu | 122.982 | -0.003% | 30 |
| core ff, -20 C, 1.8 V | benches | 100 | method=gear trtol=1 reltol=3e-4 klu | 122.985 | -0.001% | 23 |

Every setting gives the period within 0.024% of the reference, and every setting with trtol = 1 or reltol = 1e-4 within 0.013%. The benches use trtol = 1, reltol = 3e-4 and a 100 ns step limit (the last row of each case). It is the cheapest setting tried that keeps the period within 0.02% of the reference at tt, ss_cold and ff_hot: +0.010% at tt and -0.001% at ff_hot here, and +0.010% at ss_cold in a probe of the same deck against its own 1 ns, reltol = 1e-5 run (not kept in the repository). In the same probes trtol = 1 alone and reltol = 1e-4 alone, each at 100 ns, were about a third cheaper but gave +0.024% and +0.022% at ff_hot, and trtol = 1 alone at 10 ns gave +0.021% at ss_cold. The tight setting at 100 ns was the benches' before. Most of a run's time steps fall within a few hundred nanoseconds of each crossing, where the logic switches, and on the ramps the step limit sets the step, so a longer step limit saves little.

## Decomposition check

`make check-decomposition` measures each term of the period on the schematic at tt, 27 C and 1.2 V: C1 and C2 from the netlist by the kit's capacitor equation, R between VR and VSS at 0.5 uA by a DC run, t_delay and the period from the core bench. It passes when the simulated period is within 5% of (C1 + C2) R + 2 t_delay. The same command runs the core again with C1 at +5% and C2 at -5%, and passes when f stays within 0.2% and the duty cycle within 1% of C1 / (C1 + C2).

From `make check-decomposition` on the start sizes, with the regulator at 0.25 uA, the two-phase flip-flop with its state capacitors and the benches' setting:

| Term | Value |
|---|---:|
| C1 | 6.3394 pF |
| C2 | 6.3394 pF |
| R at code 128 | 591.68 kOhm |
| t_delay | 156.5 ns |
| (C1 + C2) R + 2 t_delay | 7.8149 us |
| simulated period | 8.0322 us (+2.78%) |
| 2 t_delay as a share of the period | 3.90% |
| f with C1 at +5% and C2 at -5% | 124.506 kHz against 124.498 kHz (+0.006%) |
| duty cycle with C1 at +5% and C2 at -5% | 52.37% against 52.50% from C1 / (C1 + C2) |

The 2.78% left over (2.80% with the six-NAND flip-flop) was not broken down further. The capacitance of VC itself, the switches and the comparator offset at the ramp are the terms left out of the sum.


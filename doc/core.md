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
| pdro_ff | two-phase toggle flip-flop, a master and a slave latch that two thresholds on the comparator output open in turn, with reset, and three-input NORs for the switch phases | 56.42 x 16.31 um, DRC and LVS clean |

The comparator's output falls hard when VC crosses VR, because the second-stage nfet is much stronger than its 0.1 uA load. After the swap the output rises slowly on the 0.1 uA load, which is after the capacitors have swapped and so does not set the period.

The flip-flop toggles once for each fall and return of the comparator output. Its master latch M opens only while the output is well below mid-rail (LO high, from a gate with two 0.42/1 um pull-ups against a 2/0.15 um nfet) and takes TB, the inverse of the slave. Its slave latch T opens only while the output is near VDD (HI high, from a 2/0.35 um pfet against a 0.42/8 um nfet) and takes Q. A DC sweep of the two input gates (a probe deck, not kept in the repository) puts the thresholds at least 0.14 V apart at every corner from -20 to 100 C and 1.1 to 1.8 V (0.14 V at ss, -20 C and 1.1 V), so the latches are never open together. At a crossing the output falls through the slave's threshold, which closes the slave, and then through the master's, which opens the master, and Q toggles. On the slow return the master closes first and the slave copies Q. Each latch is a weak keeper (0.42/4 um devices) that a transmission gate from a driven node overwrites, so no node of the state floats between series devices, and RST pulls both latches low through nfets and holds the master closed. This replaced a six-NAND flip-flop behind a Schmitt trigger, whose latches the simulator could flip within one step near the end of a clock pulse (design review C2).

S1 and S2 (2/0.35 um) are closed by PH1 and PH2. Each phase is a three-input NOR of the flip-flop output, RST and the other phase, with weak pull-ups (0.42/1 um) and strong pull-downs (0.84/0.15 um), so that a phase rises only after the other has fallen. S3 and S4 (0.42/1 um) are driven from the inverted phases. C1 and C2 are four 28 x 28 um units of cap_mim_m3_1 each (6.34 pF), and C3 is one unit (1.58 pF).

## Comparator currents

From a DC operating point at tt, 27 C and 1.2 V with 0.1 uA drawn from IB and both inputs at 0.30 V, each tail unit carries 0.0998 uA, so the first stage takes 1.60 uA, and the second stage takes 0.103 uA. The comparator draws 1.80 uA from VDD with its reference.

The design review (D6) asks that the tail keep 0.1 V above its saturation voltage at ss, -20 C and 1.1 V. The comp_headroom bench holds both inputs at a PTAT V_R (0.30 V at 27 C) with the bias PTAT too, and prints the tail's voltage and how much the comparator's supply current falls when VDD drops by 0.1 V. A tail with 0.1 V of margin loses only its channel-length modulation there, and the row comp_tail_margin of signoff/pdro.toml allows at most 5%. At ss_cold on the schematic (`signoff sim signoff/pdro.toml comp_headroom --schematic --corner ss_cold`) the tail keeps 0.281 V and the current falls by 2.7%. A DC run of the same point at ss_cold that read the tail device's own saturation voltage (0.106 V) gave a margin of 0.174 V. That probe cannot run in sign-off, where the extracted devices are renamed, and the 5% limit was set from the schematic's 2.7% without a run that forces the tail into triode.

The mirror load is 40 um2 per device in weak inversion, not the plan's 170 um2. Two faults set it. At 170 um2 and W/L = 1 the load's gate capacitance put the mirror's pole near 4 MHz, and t_delay at the crossing of a 79 mV/us ramp was 270 ns. With a smaller load in strong inversion (0.46/9.2 um units) the delay fell to about 100 ns, but the load's gate voltage then rose to the input pair's source voltage when VC starts a ramp at 0 V, the pair had no voltage left across it, and at fs the comparator reported VC above VR after the reset, so the core never started. In weak inversion the load's gate sits about 0.2 V lower, the output is right at VC = 0 V at every corner, and t_delay at the crossing is 93 to 114 ns over tt, ss at -20 C, fs and ff at 100 C (a run of the comparator alone on that ramp).

The weak-inversion load has the input pair's gm/Id, so its threshold mismatch counts in full in the offset. With the kit's coefficients the offset sigma is sqrt(2) x sqrt((10.89 mV um)^2 / 170 um2 + (5.456 mV um)^2 / 40 um2), about 1.7 mV, or 0.57% of f at V_R = 0.30 V against the plan's 0.44%. The f_mismatch and f_sigma rows will judge it once the block is built.

## Core bench

benches/core_period.sp runs pdro_core with bench current sources of 0.5 uA for I1 and I2, pdro_rcomp at code 128 as R (its gate from a diode-connected 0.42/17 um nfet at a PTAT 0.25 uA), and a 0.1 uA sink on IB. VDD ramps from 0 V in 5 us, RST is high from 6 to 8 us, and the figures come from the CLK edges and switch gates of four whole periods after the first one. A measurement that finds too few edges, or four periods that differ by more than 1%, prints no figure. The bench uses Gear integration with trtol = 1, reltol = 1e-4 and a 100 ns step limit, like the block's benches (see Solver settings).

These figures are from `signoff sim signoff/pdro.toml core_period --schematic` at the five sign-off corners, and with `--corner tt --at vdd=1.1,1.8` for the two other tt rows, on the schematic.

| Corner | VDD (V) | f (kHz) | Period (us) | Duty cycle (%) | t_delay (ns) | Phase gap (ns) |
|---|---:|---:|---:|---:|---:|---:|
| tt, 27 C | 1.1 | 124.78 | 8.0144 | 50.00 | 155.6 | 3.70 |
| tt, 27 C | 1.2 | 124.54 | 8.0293 | 50.00 | 155.2 | 3.05 |
| tt, 27 C | 1.8 | 124.18 | 8.0527 | 50.00 | 158.4 | 1.50 |
| ss_cold, -20 C | 1.1 | 104.21 | 9.5963 | 49.98 | 159.9 | 5.51 |
| ff_hot, 100 C | 1.8 | 149.67 | 6.6812 | 50.00 | 221.5 | 1.31 |
| sf, 27 C | 1.2 | 124.42 | 8.0372 | 50.00 | 158.0 | 4.36 |
| fs, 27 C | 1.2 | 125.33 | 7.9789 | 50.00 | 170.3 | 2.33 |

At tt and 1.2 V, 2 t_delay is 310 ns, 3.9% of the period, inside the plan's 4.5%, against 256 ns with the earlier flip-flop, since the master opens only once the comparator output is well below mid-rail. At ff_hot the bench's fixed 0.1 uA comparator bias gives 2 t_delay of 6.6% of the period. In the block, whose comparator bias follows the PTAT I_B, it is 4.5% there (doc/block.md). From 1.1 to 1.8 V, t_delay moves by 2.8 ns and f by -0.48%, against -0.33% with the earlier flip-flop. The phase gap is the time from the falling phase crossing VDD/2 to the rising one crossing it, so S1 and S2 are never on together.

The ss_cold and ff_hot rows use the kit's high and low resistor and capacitor corners, so f moves by -16% and +20% against tt. That spread is for the trim and the search to handle, and f_nominal is stated at tt only.

## Solver settings

The flip-flop's nodes hold about 1 fC, far below ngspice's charge tolerance of 10 fC, so the truncation error never shortens the time step at a logic edge and the step limit alone sets the step there. `make solver-sweep` runs the block's period bench at tt and ff_hot and the core bench at ff, -20 C and 1.8 V (a crossing outside the sign-off corners, with the kit's typical passives) at the settings of the simulation cost review, and prints each frequency against a reference with a 1 ns step limit, trtol = 1 and reltol = 1e-5. It is not part of CI. With the earlier six-NAND flip-flop, four of the ten settings lost a period or toggled twice at tt, and at 10 to 100 ns with trtol = 1 and reltol = 1e-4 the block failed at tt or ff_hot (design review C2). With the two-phase flip-flop, from `make solver-sweep` on the schematic:

| Case | Setting | Step limit (ns) | Options | f (kHz) | From reference | CPU (s) |
|---|---|---:|---|---:|---:|---:|
| block tt | reference | 1 | method=gear trtol=1 reltol=1e-5 klu | 124.021 | +0.000% | 241 |
| block tt | tight | 1 | method=gear trtol=1 reltol=1e-4 klu | 124.017 | -0.003% | 208 |
| block tt | tight | 2 | method=gear trtol=1 reltol=1e-4 klu | 124.019 | -0.002% | 128 |
| block tt | tight | 5 | method=gear trtol=1 reltol=1e-4 klu | 124.024 | +0.002% | 72 |
| block tt | tight | 10 | method=gear trtol=1 reltol=1e-4 klu | 124.024 | +0.002% | 60 |
| block tt | tight | 20 | method=gear trtol=1 reltol=1e-4 klu | 124.022 | +0.001% | 54 |
| block tt | tight | 50 | method=gear trtol=1 reltol=1e-4 klu | 124.023 | +0.002% | 48 |
| block tt | reltol only | 20 | method=gear reltol=1e-4 klu | 124.030 | +0.007% | 42 |
| block tt | reltol only | 10 | method=gear reltol=1e-4 klu | 124.031 | +0.008% | 44 |
| block tt | trtol only | 10 | method=gear trtol=1 klu | 124.031 | +0.008% | 39 |
| block tt | defaults | 10 | method=gear klu | none: period: fewer than four whole periods or crossings after start-up, so no figure is printed |  | 144 |
| block tt | benches | 100 | method=gear trtol=1 reltol=1e-4 klu | 124.021 | +0.000% | 45 |
| block ff_hot | reference | 1 | method=gear trtol=1 reltol=1e-5 klu | 151.753 | +0.000% | 235 |
| block ff_hot | tight | 1 | method=gear trtol=1 reltol=1e-4 klu | 151.744 | -0.006% | 221 |
| block ff_hot | tight | 2 | method=gear trtol=1 reltol=1e-4 klu | 151.749 | -0.003% | 111 |
| block ff_hot | tight | 5 | method=gear trtol=1 reltol=1e-4 klu | 151.751 | -0.001% | 61 |
| block ff_hot | tight | 10 | method=gear trtol=1 reltol=1e-4 klu | 151.745 | -0.005% | 48 |
| block ff_hot | tight | 20 | method=gear trtol=1 reltol=1e-4 klu | 151.735 | -0.012% | 50 |
| block ff_hot | tight | 50 | method=gear trtol=1 reltol=1e-4 klu | 151.738 | -0.010% | 42 |
| block ff_hot | reltol only | 20 | method=gear reltol=1e-4 klu | 151.736 | -0.011% | 37 |
| block ff_hot | reltol only | 10 | method=gear reltol=1e-4 klu | 151.747 | -0.004% | 47 |
| block ff_hot | trtol only | 10 | method=gear trtol=1 klu | 151.748 | -0.003% | 37 |
| block ff_hot | defaults | 10 | method=gear klu | none: period: a period differs by 0.775983 of the first, so no figure is printed |  | 25 |
| block ff_hot | benches | 100 | method=gear trtol=1 reltol=1e-4 klu | 151.744 | -0.006% | 42 |
| core ff, -20 C, 1.8 V | reference | 1 | method=gear trtol=1 reltol=1e-5 klu | 123.004 | +0.000% | 170 |
| core ff, -20 C, 1.8 V | tight | 1 | method=gear trtol=1 reltol=1e-4 klu | 123.002 | -0.002% | 131 |
| core ff, -20 C, 1.8 V | tight | 2 | method=gear trtol=1 reltol=1e-4 klu | 123.003 | -0.001% | 86 |
| core ff, -20 C, 1.8 V | tight | 5 | method=gear trtol=1 reltol=1e-4 klu | 123.006 | +0.002% | 55 |
| core ff, -20 C, 1.8 V | tight | 10 | method=gear trtol=1 reltol=1e-4 klu | 123.006 | +0.002% | 44 |
| core ff, -20 C, 1.8 V | tight | 20 | method=gear trtol=1 reltol=1e-4 klu | 123.003 | -0.001% | 37 |
| core ff, -20 C, 1.8 V | tight | 50 | method=gear trtol=1 reltol=1e-4 klu | 123.003 | -0.001% | 42 |
| core ff, -20 C, 1.8 V | reltol only | 20 | method=gear reltol=1e-4 klu | 123.009 | +0.004% | 28 |
| core ff, -20 C, 1.8 V | reltol only | 10 | method=gear reltol=1e-4 klu | 123.009 | +0.004% | 36 |
| core ff, -20 C, 1.8 V | trtol only | 10 | method=gear trtol=1 klu | 123.010 | +0.005% | 29 |
| core ff, -20 C, 1.8 V | defaults | 10 | method=gear klu | none: the four periods differ by  of the first, so no figure is printed |  | 17 |
| core ff, -20 C, 1.8 V | benches | 100 | method=gear trtol=1 reltol=1e-4 klu | 123.000 | -0.003% | 30 |

Every setting with trtol = 1 or reltol = 1e-4 gives the period within 0.012% of the reference. With both at their defaults a latch can still land wrong within one step, and these three runs are listed misses of the sweep. The benches use trtol = 1, reltol = 1e-4 and a 100 ns step limit, the cheapest setting that kept the period within 0.02% of the reference: 0.000% at tt and -0.006% at ff_hot in the sweep, and +0.004% at ss_cold in a probe of the same deck that is not kept. A period run at tt takes about 45 s of CPU against 188 s at the earlier 1 ns.

## Decomposition check

`make check-decomposition` measures each term of the period on the schematic at tt, 27 C and 1.2 V: C1 and C2 from the netlist by the kit's capacitor equation, R between VR and VSS at 0.5 uA by a DC run, t_delay and the period from the core bench. It passes when the simulated period is within 5% of (C1 + C2) R + 2 t_delay. The same command runs the core again with C1 at +5% and C2 at -5%, and passes when f stays within 0.2% and the duty cycle within 1% of C1 / (C1 + C2).

From `make check-decomposition` on the start sizes, with the regulator at 0.25 uA, the two-phase flip-flop and a 100 ns step limit:

| Term | Value |
|---|---:|
| C1 | 6.3394 pF |
| C2 | 6.3394 pF |
| R at code 128 | 591.68 kOhm |
| t_delay | 155.2 ns |
| (C1 + C2) R + 2 t_delay | 7.8122 us |
| simulated period | 8.0293 us (+2.78%) |
| 2 t_delay as a share of the period | 3.87% |
| f with C1 at +5% and C2 at -5% | 124.549 kHz against 124.543 kHz (+0.005%) |
| duty cycle with C1 at +5% and C2 at -5% | 52.38% against 52.50% from C1 / (C1 + C2) |

The 2.78% left over (2.80% with the earlier flip-flop) was not broken down further. The capacitance of VC itself, the switches and the comparator offset at the ramp are the terms left out of the sum.


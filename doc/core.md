# Oscillator core

pdro_core turns I1, I2 and the composite resistor into a clock. I2 enters at VC and charges C1 through S1 or C2 through S2, while S3 or S4 discharges the other capacitor. V_R = I1 R sits on VR, filtered by C3. When VC rises past VR, the comparator's output falls hard, the flip-flop toggles and the capacitors swap. Each half period is then C V_R / I2 + t_delay, and the whole period is T = (I1/I2)(C1 + C2) R + 2 t_delay, as in equation (2) of the reference brief (Section II, Circuit Implementation).

## Ports

| Port | Direction | Function |
|---|---|---|
| VC | input | I2 enters here, the node of the capacitor being charged |
| VR | input | V_R, the top of the composite resistor, where I1 enters |
| IB | input | comparator bias diode, the bias cell draws 0.1 uA from it |
| RST | input | active high, resets the core: the flip-flop is reset, S1 and S2 open, S3 and S4 close and the clamp holds VC at VSS. The reset lasts until the comparator reports VC below V_R after RST falls (see Start-up and the dead state) |
| CLK | output | the clock, buffered from the flip-flop output |
| VDD | supply | 1.1 to 1.8 V |
| VSS | ground | |

## Cells

pdro_core holds two laid-out cells, pdro_comp and pdro_ff, with the switches S1 to S4, the capacitors, the ready latch that ends the reset, the reset clamp on VC and the output buffer. The capacitors and the placement of the whole core wait for the block's layout.

| Cell | Contents | Layout |
|---|---|---|
| pdro_comp | PMOS input pair (pfet_01v8_lvt, 10 units of 5.67/3 um each, 170 um2) in its own n-well at the tail, NMOS mirror load with its diode on the V_R side (10 units of 2/2 um each, 40 um2), a 1.6 uA tail, a second stage of one load unit against a 0.1 uA pfet, an output stage of an nfet (0.84/0.5 um) against a 0.1 uA pfet, and a dummy at each end of every matched row | 77.97 x 41.33 um, DRC and LVS clean |
| pdro_ff | two-phase toggle flip-flop, a master and a slave latch that two thresholds on the comparator output open in turn, with reset, a 2/2 um gate capacitor on each latch's state node, and three-input NORs for the switch phases | 62.04 x 16.31 um, DRC and LVS clean |

The comparator's load mirror has its diode on the V_R side. While VC is below VR, the VC device of the pair can carry only what the mirror sinks, so the first stage's output N2 rises to the tail and that device runs in triode at half the tail current. The tail then stays at V_R plus one source-gate voltage and does not follow VC, so the pair's well and gates no longer kick VR at each swap (design review K1). At the crossing N2 falls to the level of the diode node N1. The second stage, one load unit against 0.1 uA where each diode unit carries 0.08 uA, lets its output N3 rise with N2 about 9 mV above N1, and the output stage's nfet pulls the output down hard. After the swap N2 rises again, N3 falls and the output rises slowly on its 0.1 uA load, which is after the capacitors have swapped and so does not set the period.

The comparator's input row holds ten drain-sharing pairs between two dummies in the order P N N P P N N P P N, so that one end of the row is INP and the other INN. The load rows and the bias rows also have a dummy at each end (design review K4).

The flip-flop toggles once for each fall and return of the comparator output. Its master latch M opens only while the output is well below mid-rail (LO high, from a gate with two 0.42/1 um pull-ups against a 2/0.15 um nfet) and takes TB, the inverse of the slave. Its slave latch T opens only while the output is near VDD (HI high, from a 2/0.35 um pfet against a 0.42/8 um nfet) and takes Q. A DC sweep of the two input gates (a probe deck, not kept in the repository) puts the thresholds at least 0.14 V apart at every corner from -20 to 100 C and 1.1 to 1.8 V (0.14 V at ss, -20 C and 1.1 V), so the latches are never open together. At a crossing the output falls through the slave's threshold, which closes the slave, and then through the master's, which opens the master, and Q toggles. On the slow return the master closes first and the slave copies Q. Each latch is a weak keeper (0.42/4 um devices) that a transmission gate from a driven node overwrites, so no node of the state floats between series devices, and RST pulls both latches low through nfets and holds the master closed. Each state node, M and T, also carries a 2/2 um nfet gate capacitor, whose gate charge moves by 24 fC from 0 to 1.1 V and 27 fC from 0 to 1.2 V, more than ngspice's charge tolerance of 10 fC, so that the simulator's truncation-error control sees a latch that flips (design review C4). This replaced a six-NAND flip-flop behind a Schmitt trigger, whose latches the simulator could flip within one step near the end of a clock pulse (design review C2).

S1 and S2 (2/0.35 um) are closed by PH1 and PH2. Each phase is a three-input NOR of the flip-flop output, RST and the other phase, with weak pull-ups (0.42/1 um) and strong pull-downs (0.84/0.15 um), so that a phase rises only after the other has fallen. S3 and S4 (0.42/1 um) are driven from the inverted phases. C1 and C2 are four 28 x 28 um units of cap_mim_m3_1 each (6.34 pF), and C3 is three units (4.75 pF), so that R C3 is about 2.8 us at tt. The output buffer's pfets are 1 um long, because at 0.35 um their off leakage was 0.49 uA at ff, 100 C and 1.1 V (design review K5).

## Start-up and the dead state

The core has one dead state. VC sits above V_R, the comparator's output is low, and the slave latch holds the inverse of Q. The master is then open but takes TB, which equals Q, so Q never toggles, no capacitor is swapped, and I2 pulls VC to the rail. Nothing but a pulse on ST_UP leaves this state. The modes check forces it at tt, ff_hot and fs, 100 C, 1.1 V (case 8 below), and the core stays there at all three, so the design must keep it out of reach once ST_UP has been pulsed.

The flip-flop holds the slave against Q only between a toggle, when the comparator's output falls at a crossing, and the slave's next opening, when the output has risen past HI after the swap. The dead state is therefore reached only when a crossing comes before the slave has opened. Two things prevent it.

- The reset ends in a known state. RST resets both latches, so T equals Q, and the ready latch holds the core's reset RSTC, with VC clamped at VSS, until the comparator's output has risen above the ready detector's threshold. That threshold lies above the master's, so the master is closed when the reset ends, and the first ramp starts with T equal to Q. The reset therefore ends only once the comparator works at the V_R that it has.
- After each swap VC restarts near 0 V, and the comparator's output must rise past HI before VC reaches V_R again. The shortest ramps are the first ones after a reset, because V_R is still rising on C3, so that is the worst case.

Before the first pulse the state can be reached. At 100 C the bias starts by itself while VDD ramps, the ready latch powers up ready, so the core is not held in reset, and the core can fall into the dead state as VDD rises (design review L3). The plan's modes table leaves the core undefined until ST_UP is pulsed once VDD is up, and that pulse clears the state like any other. Case 5 of the modes check (ST_UP never given) names the state in which its run ends. With a 5 us ramp it ended in the dead state at ff_hot and at fs, 100 C, 1.1 V, and at rest with the bias off at tt (`make check-modes`). The system must therefore pulse ST_UP after every power-up. A watchdog that resets the core when the comparator's output stays low for longer than a period would remove this last dead end, and is not built.

The ready latch is a NOR pair, RDY = NOR(RST, WAIT) and WAIT = NOR(RHI, RDY), with RSTC the inverse of RDY. RHI comes from a skewed inverter on the comparator's output (a 0.84/0.35 um pfet against a 0.42/2 um nfet) and a second inverter. WAIT carries a 2/2 um nfet gate capacitor, so that the latch powers up ready and a block whose ST_UP never comes behaves as it did without the latch. The clamp on VC is 1/1 um. At 0.42/4 um its drop at 0.5 uA put VC 44 mV above C2's 0 V at fs, 100 C and 1.1 V, and the step on VC when S2 closed at the end of the reset kicked the input pair's tail through its gate capacitance and flipped the comparator back while V_R was still 0.17 V. At 1/1 um the drop is 5 mV. Off, it leaks 29 pA at ff and 100 C with 0.45 V across it, against 5 pA at 0.42/4 um (a DC probe, not kept in the repository), which is 0.006% of I2.

Before the fix the block stopped at fs, 100 C and 1.1 V. Its comparator's first stage has no headroom until V_R reaches about 0.17 V, because the tail sits only V_R plus one source-gate voltage above ground while the load diode needs 0.38 V, so its output sat low through the whole reset. When RST fell at 8.01 us the master took that low output as a crossing and Q toggled. The output then rose only to 0.92 V, below HI's threshold of 1.03 V at that corner, before the first ramp crossed V_R near 11 us, so the slave never opened and the core stopped with VC at the rail. With the fix the reset ends 1.49 us after RST, and the first rise comes 0.65 of a period after the pulse.

The thresholds of the three gates on the comparator's output, from a DC sweep of pdro_ff beside the ready detector (a probe deck, not kept in the repository), in V:

| Section, temperature, VDD | Master opens below | Ready above | Slave opens above |
|---|---:|---:|---:|
| tt, 27 C, 1.2 V | 0.520 | 0.755 | 0.884 |
| ff, 100 C, 1.8 V | 0.495 | 1.233 | 1.578 |
| fs, 100 C, 1.1 V | 0.550 | 0.870 | 1.031 |
| ss, -20 C, 1.1 V | 0.499 | 0.613 | 0.682 |
| sf, -20 C, 1.1 V | 0.405 | 0.549 | 0.630 |
| ff, -20 C, 1.1 V | 0.496 | 0.701 | 0.806 |
| fs, -20 C, 1.8 V | 0.701 | 1.175 | 1.427 |

The ready threshold lies 0.11 to 0.74 V above the master's, so the reset never ends with the master open.

`make check-modes` measures the margin after a start from rest (case 1): the time from RST's fall to the end of the core's reset, and over the first eight master openings after the pulse, the least time from a slave opening to the next master opening. Every pair of openings had a slave opening between them.

| Corner | Core's reset ends after RST (us) | Least slave margin (us) | As a share of the period |
|---|---:|---:|---:|
| tt, 27 C, 1.2 V | 0.001 | 3.559 | 0.456 |
| ff_hot, 100 C, 1.8 V | 0.000 | 2.631 | 0.417 |
| fs, 100 C, 1.1 V | 1.492 | 3.239 | 0.409 |

Case 1's deck of the check, run at five more crossings by a probe script (not kept in the repository), with the kit's typical passives except ll:

| Section, temperature, VDD | Core's reset ends after RST (us) | Least slave margin (us) | As a share of the period | First rise (share of the period) |
|---|---:|---:|---:|---:|
| ll, -20 C, 1.1 V | 0.001 | 2.527 | 0.435 | 0.422 |
| sf, -20 C, 1.1 V | 0.001 | 3.319 | 0.429 | 0.381 |
| ss, -20 C, 1.1 V | 0.001 | 3.206 | 0.430 | 0.371 |
| fs, -20 C, 1.8 V | 0.000 | 3.115 | 0.411 | 0.643 |
| ff, 100 C, 1.1 V | 0.001 | 3.419 | 0.412 | 0.412 |

The least margin is 2.53 us at ll, -20 C and 1.1 V, where the period is shortest (5.81 us), and 2.63 us at ff_hot among the check's corners. At ff_hot the half period is 3.15 us, so the slave opens within about 0.5 us of the master's opening, and the comparator could return about six times slower before a crossing overtook it. The same check run once on the core before the fix (the netlists of 7372d38, with RST named RSTC in a probe copy so that the measurements find the node) failed 7 of the 10 cases at fs, 100 C and 1.1 V: case 1, the precharged capacitors and both forced Q states gave one CLK rise 0.008 us after the pulse and then stopped, and the cases with a second pulse ran only after it. The forced dead state failed there as it does now.

The start-up grid of the block (`make startup-grid`, the block guide) starts every kit section at -20 and 100 C at 1.1 V, but it does not measure the margin. The margin is measured at the three corners of the modes check only.

## Comparator currents

From a DC operating point at tt, 27 C and 1.2 V with 0.1 uA drawn from IB and both inputs at 0.30 V (a probe deck, not kept in the repository), each tail unit carries 0.0996 uA, so the first stage takes 1.59 uA, the second stage 0.093 uA and the output stage 0.103 uA. The comparator draws 1.89 uA from VDD with its reference. The tail sits at 0.723 V and N1 at 0.408 V, so the pair has 0.315 V across it. In the running block the second stage conducts during the ramp and the output stage only between the crossing and the swap, so they average 0.085 and 0.009 uA at tt (current_split bench).

The design review (D6) asks that the tail keep 0.1 V above its saturation voltage at ss, -20 C and 1.1 V. The comp_headroom bench holds both inputs at a PTAT V_R (0.30 V at 27 C) with the bias PTAT too, and prints the tail's voltage and how much the comparator's supply current falls when VDD drops by 0.1 V. A tail with 0.1 V of margin loses only its channel-length modulation there, and the row comp_tail_margin of signoff/pdro.toml allows at most 5%. At ss_cold on the schematic (`signoff sim signoff/pdro.toml comp_headroom --schematic`) the tail keeps 0.257 V and the current falls by 3.9%, against 0.281 V and 2.7% with the 8.5/2 um input units that the pair had before design review V2. A DC run of the same point at ss_cold with the old input units that read the tail device's own saturation voltage (0.106 V) gave a margin of 0.174 V. That probe cannot run in sign-off, where the extracted devices are renamed, and the 5% limit was set from the schematic's 2.7% without a run that forces the tail into triode.

The mirror load is 40 um2 per device in weak inversion, not the plan's 170 um2. Two faults set it, both found when the diode was still on the VC side. At 170 um2 and W/L = 1 the load's gate capacitance put the mirror's pole near 4 MHz, and t_delay at the crossing of a 79 mV/us ramp was 270 ns. With a smaller load in strong inversion (0.46/9.2 um units) the delay fell to about 100 ns, but the load's gate voltage then rose to the input pair's source voltage when VC starts a ramp at 0 V, the pair had no voltage left across it, and at fs the comparator reported VC above VR after the reset, so the core never started. In weak inversion the load's gate sits about 0.2 V lower, and the output was right at VC = 0 V at every corner. With the diode on the V_R side the diode carries half the tail from the start, and its low gate voltage keeps the pair out of triode at the balance point. At fs and 100 C the pair's margin is the thinnest, which the 3 um long input units widen (design review V2).

The weak-inversion load has the input pair's gm/Id, so its threshold mismatch counts in full in the offset. With the kit's coefficients the offset sigma is sqrt(2) x sqrt((10.89 mV um)^2 / 170 um2 + (5.456 mV um)^2 / 40 um2), about 1.7 mV, or 0.57% of f at V_R = 0.30 V against the plan's 0.44%. The f_mismatch and f_sigma rows will judge it once the block is built.

## Core bench

benches/core_period.sp runs pdro_core with bench current sources of 0.5 uA for I1 and I2, pdro_rcomp at code 128 as R (its gate from a diode-connected 0.42/17 um nfet at a PTAT 0.25 uA), and a 0.1 uA sink on IB. VDD ramps from 0 V in 5 us, RST is high from 6 to 8 us, and the figures come from four whole periods that start after 40 us, ten time constants R C3 at the slowest crossing. The bench prints no figure when an edge or a crossing is missing or the four periods differ by more than 1% in all. It uses Gear integration with reltol = 1e-4 and a 20 ns step limit, like the block's benches (see Solver settings).

Besides f, the duty cycle, t_delay (from VC crossing VR to the next switch gate rising) and the phase gap, the bench prints the kick: V_R at the four decisions against V_R's mean over the four periods, in %. The mean is I1 R, since the average current into C3 is zero. The row core_vr_kick of signoff/pdro.toml holds it within ±0.5% at every corner. For the decomposition check it also prints the steering switch's drop at the decision, the capacitor's voltage where its ramp starts, the mean capacitance that I2 sees over the ramp, and the comparator's share of t_delay.

These figures are from `signoff sim signoff/pdro.toml core_period --schematic` at the five sign-off corners, and with `--corner tt --at vdd=1.1,1.8` for the two other tt rows, on the schematic. The old columns are the comparator with its diode on the VC side, one C3 unit, the bench's earlier window and its earlier solver setting, from the previous version of this guide.

| Corner | VDD (V) | f old (kHz) | f new (kHz) | Period new (us) | Duty cycle new (%) | t_delay old (ns) | t_delay new (ns) | Phase gap new (ns) | Kick new (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt, 27 C | 1.1 | 124.72 | 129.01 | 7.7511 | 50.00 | 157.5 | 151.0 | 3.67 | 0.089 |
| tt, 27 C | 1.2 | 124.50 | 128.84 | 7.7616 | 50.00 | 156.5 | 149.1 | 3.03 | 0.089 |
| tt, 27 C | 1.8 | 124.16 | 128.74 | 7.7674 | 50.01 | 158.9 | 144.1 | 1.45 | 0.088 |
| ss_cold, -20 C | 1.1 | 104.11 | 106.80 | 9.3637 | 49.96 | 164.7 | 181.1 | 5.50 | 0.086 |
| ff_hot, 100 C | 1.8 | 149.63 | 159.26 | 6.2793 | 50.01 | 222.4 | 100.8 | 1.29 | 0.091 |
| sf, 27 C | 1.2 | 124.38 | 127.94 | 7.8160 | 50.01 | 159.3 | 176.4 | 4.34 | 0.110 |
| fs, 27 C | 1.2 | 125.27 | 130.43 | 7.6668 | 50.00 | 172.0 | 102.3 | 2.32 | 0.066 |

f rose by 3.5% at tt, as V_R at the decision lost its 3.4% kick. At tt and 1.2 V, 2 t_delay is 298 ns, 3.8% of the period, inside the plan's 4.5%, and the comparator takes 141 ns of each t_delay from the crossing to its output's fall. From 1.1 to 1.8 V, t_delay moves by 6.9 ns and f by -0.21%, against 1.4 ns and -0.45% with the old comparator, whose kick moved with the supply. The phase gap is the time from the falling phase crossing VDD/2 to the rising one crossing it, so S1 and S2 are never on together.

The ss_cold and ff_hot rows use the kit's high and low resistor and capacitor corners, so f moves by -17% and +24% against tt. That spread is for the trim and the search to handle, and f_nominal is stated at tt only.

## Period decomposition

`make check-decomposition` runs pdro_rcomp alone at code 128 in a DC run for R, and the core bench at tt with C1 and C2 as drawn and with C1 at +5% and C2 at -5%. It checks that the period is within 5% of (C1 + C2) R + 2 t_delay, that the mismatched capacitors move f by at most 0.2% and the duty cycle to within 1% of C1 / (C1 + C2), and it breaks the period's distance from (C1 + C2) R + 2 t_delay into measured terms. Each term is the change in the period when the ramp's model takes one more of the bench's figures: the mean V_R against I1 R from the DC run, the kick, the switch's drop at the decision, the ramp's start above 0 V, and the capacitance on the ramp with any leakage, from the ramp's mean slope from 5% of the way to the decision. The terms must leave less than 1% of the period unexplained. The comparator's offset sits in t_delay, which runs from VC crossing VR. C1 and C2 come from the netlist by the kit's capacitor equation, R between VR and VSS at 0.5 uA from the DC run, and the rest from the core bench. From `make check-decomposition` on the schematic, C1 and C2 are 6.3394 pF each, R at code 128 is 591.68 kOhm, t_delay is 149.1 ns, the period is 7.7616 us against 7.8000 us for (C1 + C2) R + 2 t_delay, and with C1 at +5% and C2 at -5% f is 128.844 kHz against 128.840 kHz and the duty cycle 52.43% against 52.50%. The terms:

| Term | Share of the period (%) |
|---|---:|
| period less (C1 + C2) R + 2 t_delay | -0.495 |
| mean V_R against I1 R of the DC run | +0.000 |
| V_R at the decision against its mean (the kick) | +0.086 |
| drop across the steering switch at the decision | -0.352 |
| ramp start above 0 V, the charge VC's node shares at the swap | -9.540 |
| capacitance on the ramp and leakage, from its slope | +9.310 |
| left unexplained | +0.001 |

The two large terms are one effect. The ramp sees 7.02 pF where C1 is 6.34 pF, about 0.68 pF more, mostly the input pair's gate in triode. That node holds about 0.30 V at the swap and shares its charge with the discharged capacitor, which by hand gives 0.68 x 0.30 / 7.02 = 29 mV against the 29.2 mV start that the bench measures. The charge that I2 brings to the node in one ramp comes back at the start of the next, so the two terms nearly cancel. Because the capacitance is taken from the ramp's own slope, the unexplained rest is small by construction, and its worth is the split into named terms. With the old comparator the check left +2.78% that it could not name.

## Crossings

`make crossings` runs the core bench, as it stands, at seven crossings of corner, temperature and supply that the sign-off corners do not cover, with the kit's own sections (hh and ll are typical transistors with the high or low resistor and capacitor sets). It is not part of CI, and a case that prints no figure fails it unless it is a listed miss; it has none. The bench runs until it has the six CLK rises after 40 us that its figures need, so a slow case such as hh, 100 C and 1.1 V (a 10.2 us period) gives its figures, where the earlier fixed stop at 65 us gave none. From `make crossings` on the schematic, with the ready latch of design review L1:

| Case | f (kHz) | Period (us) | Duty cycle (%) | t_delay (ns) | 2 t_delay / period (%) | Phase gap (ns) | Kick (%) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt, 27 C, 1.2 V | 128.82 | 7.7628 | 50.00 | 149.8 | 3.86 | 3.03 | +0.089 |
| ss, -20 C, 1.1 V | 135.24 | 7.3945 | 49.95 | 172.5 | 4.67 | 5.49 | +0.102 |
| ff, 100 C, 1.1 V | 120.68 | 8.2866 | 50.01 | 121.8 | 2.94 | 2.66 | +0.077 |
| ff, -20 C, 1.8 V | 127.33 | 7.8539 | 50.00 | 135.7 | 3.46 | 1.11 | +0.087 |
| ss, 100 C, 1.8 V | 127.46 | 7.8456 | 50.01 | 152.8 | 3.89 | 1.90 | +0.089 |
| hh, 100 C, 1.1 V | 97.77 | 10.2285 | 50.01 | 156.1 | 3.05 | 3.32 | +0.070 |
| ll, -20 C, 1.1 V | 172.78 | 5.7877 | 49.99 | 144.3 | 4.99 | 3.83 | +0.115 |

2 t_delay is largest at ll, -20 C and 1.1 V (4.99%), where the low capacitor set shortens the period, and the phase gap is at least 1.11 ns (ff, -20 C, 1.8 V), so S1 and S2 are never on together. The kick stays between 0.070 and 0.115%, where the old comparator gave 2.8 to 3.8% at these cases.

## Solver settings

`make solver-sweep` runs the block's period bench at tt and ff_hot and the core bench at ff, -20 C and 1.8 V (a crossing outside the sign-off corners, with the kit's typical passives) at the settings of the simulation cost review, and prints each frequency against a reference with a 1 ns step limit, trtol = 1 and reltol = 1e-5. It is not part of CI. With the six-NAND flip-flop, four of the ten settings lost a period or toggled twice at tt, and at 10 to 100 ns with trtol = 1 and reltol = 1e-4 the block failed at tt or ff_hot (design review C2). The two-phase flip-flop without state capacitors still failed with reltol and trtol both at their defaults, in all three cases (design review C4). With the state capacitors every run gives a frequency. From `make solver-sweep` on the schematic, with eight runs at a time on an 8-core machine:

| Case | Setting | Step limit (ns) | Options | f (kHz) | From reference | CPU (s) |
|---|---|---:|---|---:|---:|---:|
| block tt | reference | 1 | method=gear trtol=1 reltol=1e-5 klu | 128.236 | +0.000% | 234 |
| block tt | tight | 1 | method=gear trtol=1 reltol=1e-4 klu | 128.228 | -0.006% | 197 |
| block tt | tight | 2 | method=gear trtol=1 reltol=1e-4 klu | 128.233 | -0.002% | 120 |
| block tt | tight | 5 | method=gear trtol=1 reltol=1e-4 klu | 128.228 | -0.006% | 73 |
| block tt | tight | 10 | method=gear trtol=1 reltol=1e-4 klu | 128.223 | -0.010% | 51 |
| block tt | tight | 20 | method=gear trtol=1 reltol=1e-4 klu | 128.209 | -0.021% | 55 |
| block tt | tight | 50 | method=gear trtol=1 reltol=1e-4 klu | 128.183 | -0.041% | 51 |
| block tt | benches | 20 | method=gear reltol=1e-4 klu | 128.233 | -0.002% | 42 |
| block tt | reltol only | 10 | method=gear reltol=1e-4 klu | 128.226 | -0.008% | 48 |
| block tt | trtol only | 10 | method=gear trtol=1 klu | 128.222 | -0.011% | 41 |
| block tt | defaults | 10 | method=gear klu | 128.255 | +0.015% | 39 |
| block tt | before | 100 | method=gear trtol=1 reltol=3e-4 klu | 128.142 | -0.073% | 41 |
| block ff_hot | reference | 1 | method=gear trtol=1 reltol=1e-5 klu | 158.639 | +0.000% | 174 |
| block ff_hot | tight | 1 | method=gear trtol=1 reltol=1e-4 klu | 158.630 | -0.006% | 159 |
| block ff_hot | tight | 2 | method=gear trtol=1 reltol=1e-4 klu | 158.635 | -0.003% | 85 |
| block ff_hot | tight | 5 | method=gear trtol=1 reltol=1e-4 klu | 158.626 | -0.008% | 52 |
| block ff_hot | tight | 10 | method=gear trtol=1 reltol=1e-4 klu | 158.621 | -0.011% | 43 |
| block ff_hot | tight | 20 | method=gear trtol=1 reltol=1e-4 klu | 158.604 | -0.022% | 37 |
| block ff_hot | tight | 50 | method=gear trtol=1 reltol=1e-4 klu | 158.596 | -0.027% | 38 |
| block ff_hot | benches | 20 | method=gear reltol=1e-4 klu | 158.638 | -0.001% | 27 |
| block ff_hot | reltol only | 10 | method=gear reltol=1e-4 klu | 158.625 | -0.009% | 32 |
| block ff_hot | trtol only | 10 | method=gear trtol=1 klu | 158.619 | -0.013% | 30 |
| block ff_hot | defaults | 10 | method=gear klu | 158.652 | +0.008% | 24 |
| block ff_hot | before | 100 | method=gear trtol=1 reltol=3e-4 klu | 158.613 | -0.016% | 27 |
| core ff, -20 C, 1.8 V | reference | 1 | method=gear trtol=1 reltol=1e-5 klu | 127.357 | +0.000% | 209 |
| core ff, -20 C, 1.8 V | tight | 1 | method=gear trtol=1 reltol=1e-4 klu | 127.356 | -0.001% | 186 |
| core ff, -20 C, 1.8 V | tight | 2 | method=gear trtol=1 reltol=1e-4 klu | 127.355 | -0.002% | 114 |
| core ff, -20 C, 1.8 V | tight | 5 | method=gear trtol=1 reltol=1e-4 klu | 127.348 | -0.007% | 61 |
| core ff, -20 C, 1.8 V | tight | 10 | method=gear trtol=1 reltol=1e-4 klu | 127.342 | -0.012% | 50 |
| core ff, -20 C, 1.8 V | tight | 20 | method=gear trtol=1 reltol=1e-4 klu | 127.323 | -0.027% | 44 |
| core ff, -20 C, 1.8 V | tight | 50 | method=gear trtol=1 reltol=1e-4 klu | 127.290 | -0.053% | 46 |
| core ff, -20 C, 1.8 V | benches | 20 | method=gear reltol=1e-4 klu | 127.346 | -0.009% | 33 |
| core ff, -20 C, 1.8 V | reltol only | 10 | method=gear reltol=1e-4 klu | 127.343 | -0.011% | 48 |
| core ff, -20 C, 1.8 V | trtol only | 10 | method=gear trtol=1 klu | 127.341 | -0.013% | 40 |
| core ff, -20 C, 1.8 V | defaults | 10 | method=gear klu | 127.362 | +0.004% | 36 |
| core ff, -20 C, 1.8 V | before | 100 | method=gear trtol=1 reltol=3e-4 klu | 127.234 | -0.097% | 39 |

Every setting gives a frequency. The benches use Gear with reltol = 1e-4 and a 20 ns step limit, trtol at its default (the rows named benches, one of the review's ten settings): -0.002% at tt, -0.001% at ff_hot and -0.009% at the core case here, and +0.002% at ss_cold in a probe of the same deck against its own 1 ns, reltol = 1e-5 run (not kept in the repository). The setting before (trtol = 1, reltol = 3e-4, 100 ns) was chosen with the comparator whose diode sat on the VC side. With the comparator of design review K1 it is -0.073% off at tt, -0.097% at the core case and -0.064% at ss_cold, since the first stage now slews N2 for about 100 ns after each crossing and steps above 20 ns lose that edge (design review C6). The new setting costs about what the old one did, and trtol = 1 with reltol = 1e-4 at 20 ns is both slower and further off (-0.021 to -0.027%).

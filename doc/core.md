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
| pdro_ff | Schmitt trigger on the comparator output, an edge-triggered flip-flop of six NAND gates with reset, and three-input NORs for the switch phases | 59.8 x 14.3 um, DRC and LVS clean |

The comparator's output falls hard when VC crosses VR, because the second-stage nfet is much stronger than its 0.1 uA load, and the flip-flop is clocked by that edge. After the swap the output rises slowly on the 0.1 uA load, which is after the capacitors have swapped and so does not set the period. The Schmitt trigger keeps a slow or shallow comparator edge from clocking the flip-flop twice. Two slow inverters in the toggle feedback hold D past the clock edge. They were added after a run of the flip-flop alone at 1.8 V toggled twice, before the tighter truncation error described below was found, so that run may have shown a simulator fault rather than a circuit one, and they were kept for their hold margin.

S1 and S2 (2/0.35 um) are closed by PH1 and PH2. Each phase is a three-input NOR of the flip-flop output, RST and the other phase, with weak pull-ups (0.42/1 um) and strong pull-downs (0.84/0.15 um), so that a phase rises only after the other has fallen. S3 and S4 (0.42/1 um) are driven from the inverted phases. C1 and C2 are four 28 x 28 um units of cap_mim_m3_1 each (6.34 pF), and C3 is one unit (1.58 pF).

## Comparator currents

From a DC operating point at tt, 27 C and 1.2 V with 0.1 uA drawn from IB and both inputs at 0.30 V, each tail unit carries 0.0998 uA, so the first stage takes 1.60 uA, and the second stage takes 0.103 uA. The comparator draws 1.80 uA from VDD with its reference.

The design review (D6) asks that the tail keep 0.1 V above its saturation voltage at ss, -20 C and 1.1 V. The comp_headroom bench holds both inputs at a PTAT V_R (0.30 V at 27 C) with the bias PTAT too, and prints the tail's voltage and how much the comparator's supply current falls when VDD drops by 0.1 V. A tail with 0.1 V of margin loses only its channel-length modulation there, and the row comp_tail_margin of signoff/pdro.toml allows at most 5%. At ss_cold on the schematic (`signoff sim signoff/pdro.toml comp_headroom --schematic --corner ss_cold`) the tail keeps 0.281 V and the current falls by 2.7%. A DC run of the same point at ss_cold that read the tail device's own saturation voltage (0.106 V) gave a margin of 0.174 V. That probe cannot run in sign-off, where the extracted devices are renamed, and the 5% limit was set from the schematic's 2.7% without a run that forces the tail into triode.

The mirror load is 40 um2 per device in weak inversion, not the plan's 170 um2. Two faults set it. At 170 um2 and W/L = 1 the load's gate capacitance put the mirror's pole near 4 MHz, and t_delay at the crossing of a 79 mV/us ramp was 270 ns. With a smaller load in strong inversion (0.46/9.2 um units) the delay fell to about 100 ns, but the load's gate voltage then rose to the input pair's source voltage when VC starts a ramp at 0 V, the pair had no voltage left across it, and at fs the comparator reported VC above VR after the reset, so the core never started. In weak inversion the load's gate sits about 0.2 V lower, the output is right at VC = 0 V at every corner, and t_delay at the crossing is 93 to 114 ns over tt, ss at -20 C, fs and ff at 100 C (a run of the comparator alone on that ramp).

The weak-inversion load has the input pair's gm/Id, so its threshold mismatch counts in full in the offset. With the kit's coefficients the offset sigma is sqrt(2) x sqrt((10.89 mV um)^2 / 170 um2 + (5.456 mV um)^2 / 40 um2), about 1.7 mV, or 0.57% of f at V_R = 0.30 V against the plan's 0.44%. The f_mismatch and f_sigma rows will judge it once the block is built.

## Core bench

benches/core_period.sp runs pdro_core with bench current sources of 0.5 uA for I1 and I2, pdro_rcomp at code 128 as R (its gate from a diode-connected 0.42/17 um nfet at a PTAT 0.25 uA), and a 0.1 uA sink on IB. VDD ramps from 0 V in 5 us, RST is high from 6 to 8 us, and the figures come from the CLK edges and switch gates of four whole periods after the first one. A measurement that finds too few edges, or four periods that differ by more than 1%, prints no figure. The bench uses Gear integration, a 1 ns step limit, trtol = 1 and reltol = 1e-4, because with larger steps ngspice was seen to leave the flip-flop in states that the circuit does not reach.

These figures are from `signoff sim signoff/pdro.toml core_period --schematic` at each corner named, with `--at` setting the supply and temperature of each row, on the schematic.

| Corner | VDD (V) | f (kHz) | Period (us) | Duty cycle (%) | t_delay (ns) | Phase gap (ns) |
|---|---:|---:|---:|---:|---:|---:|
| tt, 27 C | 1.1 | 125.61 | 7.9612 | 50.01 | 129.1 | 4.27 |
| tt, 27 C | 1.2 | 125.39 | 7.9750 | 50.01 | 128.1 | 3.52 |
| tt, 27 C | 1.8 | 125.19 | 7.9880 | 50.01 | 125.7 | 1.74 |
| ss_cold at 27 C | 1.2 | 102.21 | 9.7836 | 50.01 | 136.0 | 4.69 |
| ff_hot at 27 C | 1.2 | 159.71 | 6.2615 | 50.01 | 118.2 | 2.79 |
| sf, 27 C | 1.2 | 125.27 | 7.9828 | 50.01 | 130.7 | 4.72 |
| fs, 27 C | 1.2 | 127.38 | 7.8507 | 50.01 | 106.7 | 2.85 |

At tt and 1.2 V, 2 t_delay is 256 ns, 3.2% of the period, inside the plan's 4.5%. From 1.1 to 1.8 V, t_delay moves by 3.4 ns and f by -0.33%. The phase gap is the time from the falling phase crossing VDD/2 to the rising one crossing it, so S1 and S2 are never on together.

The ss_cold and ff_hot rows use the kit's high and low resistor and capacitor corners, so f moves by -18.5% and +27.4% against tt at 1.2 V. That spread is for the trim and the search to handle, and f_nominal is stated at tt only.

With ngspice's default truncation error (trtol = 7) the same circuit toggled twice at one crossing at ff_hot, and nodes of the flip-flop swung 0.3 V outside the rails, which no CMOS gate can drive. With trtol = 1 the run is clean and tt moves by only 0.01 kHz, so the bench keeps trtol = 1. Once the regulator ran at 0.25 uA, the default reltol let one 1 ns step land the flip-flop's latch at mid-rail near 31.55 us at tt and 1.2 V, and it toggled twice, so the bench also keeps reltol = 1e-4 (design review B2). The table above is from runs with both settings. A run whose four periods differ by more than 1% still prints no figure.

## Decomposition check

`make check-decomposition` measures each term of the period on the schematic at tt, 27 C and 1.2 V: C1 and C2 from the netlist by the kit's capacitor equation, R between VR and VSS at 0.5 uA by a DC run, t_delay and the period from the core bench. It passes when the simulated period is within 5% of (C1 + C2) R + 2 t_delay. The same command runs the core again with C1 at +5% and C2 at -5%, and passes when f stays within 0.2% and the duty cycle within 1% of C1 / (C1 + C2).

From `make check-decomposition` on the start sizes, with the regulator at 0.25 uA:

| Term | Value |
|---|---:|
| C1 | 6.3394 pF |
| C2 | 6.3394 pF |
| R at code 128 | 591.68 kOhm |
| t_delay | 128.1 ns |
| (C1 + C2) R + 2 t_delay | 7.7580 us |
| simulated period | 7.9750 us (+2.80%) |
| 2 t_delay as a share of the period | 3.21% |
| f with C1 at +5% and C2 at -5% | 125.398 kHz against 125.391 kHz (+0.006%) |
| duty cycle with C1 at +5% and C2 at -5% | 52.39% against 52.50% from C1 / (C1 + C2) |

The 2.80% left over was not broken down further. The capacitance of VC itself, the switches and the comparator offset at the ramp are the terms left out of the sum.


Design review
=============

The findings R1 to R12 come from the design review of the PDRO plan, which was written before design work began. Each row below gives the failing case in short, its severity, the fix that the plan took, and the test or run that covers it. Where that test does not exist yet, the row names the pending row in signoff/pending that stands for it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bias core has a running DC solution in which the open charging capacitor sits far above V_R, so the flip-flop never toggles, and ST_UP cannot clear it.
     - high
     - ST_UP resets the flip-flop and discharges both capacitors. Every bench ramps VDD and then pulses ST_UP.
     - `make check-modes` at tt and ff_hot (ST_UP given twice, held high for 10 us, given while running and never given, and C1 and C2 precharged to VDD and each flip-flop state at the start, each followed by one pulse), and the startup bench at every corner.
   * - R2
     - A planted tc2 sign flip is missed if the composite check fits with the same patched code or reads the committed characterisation.
     - high
     - The fault's check re-characterises at tt and fits the direct sweep with its own code. An undecided tc2 fails.
     - `make check-composite` and the fault tc2_sign_flip in signoff/pdro.toml, which signoff's faults check lists as caught. A unit test applies the patch to a copy and runs the check beside a clean copy.
   * - R3
     - A bench passes on a stopped oscillator through an empty window, a dropped measure, a wrapped code or a zero error.
     - high
     - Figures only from at least 4 whole periods, failed measures print nothing, codes are clamped, f is printed at every corner.
     - The block's period, current and startup benches print a figure only from 4 whole periods (6 in the start-up window), print none from a failed measure, and clamp the code. tests/test_benches.py runs each on a stand-in that is stopped, that stops early or whose periods differ by just over 1%, and with codes 300 and -5. The f_corners row prints f at every corner. The tempco bench is not written yet (elk:bench:tempco).
   * - R4
     - The slow comparator edge moves 2 t_delay by 0.78% of the period over the supply, and an N = 2 core amplifies mirror error.
     - medium
     - The flip-flop is clocked by the hard edge, the core is cascoded with N = 8, and the search evaluates 1.1, 1.2 and 1.8 V.
     - The core bench on the schematic at tt: t_delay moves by 3.1 ns and f by -0.34% from 1.1 to 1.8 V. The block's supply bench is not built yet (elk:bench:supply, pdro:spec:f_supply).
   * - R5
     - CI does not fit in 60 minutes on 2 cores with the planned benches and faults.
     - high
     - Short tempco form of at most 22 transients per corner, faults run only their own check, and the budget is rewritten from a timed run.
     - CI on pdro_rcomp alone so far. doc/ci_budget.md is not written yet (elk:bench:tempco).
   * - R6
     - A weak-inversion 20/2 um mirror gives about 7% sigma of I1/I2, so the 40-sample row fails almost surely.
     - high
     - Mirrors in strong inversion with at least 480 um2 each, and a Pelgrom estimate as a search constraint.
     - Not built yet (elk:bench:mismatch_mc, pdro:spec:f_mismatch).
   * - R7
     - No mismatch budget, and the sum of sources came to about 1.7% against the 1% stretch row.
     - medium
     - Mismatch budget of about 0.8% with two parallel resistor strings, 500 um2 mirrors and 170 um2 comparator devices.
     - Not built yet (pdro:spec:f_sigma). pdro_rcomp has the two strings.
   * - R8
     - A 10% step of C1 alone moves f by 4.7%, so the mismatch check fails a correct design.
     - medium
     - C1 at +5% with C2 at -5%.
     - `make check-decomposition` runs the core with C1 at +5% and C2 at -5% (f moved by +0.006% and the duty cycle was 52.39% against 52.50%). The block's mismatch check is not built yet (elk:check:mismatch).
   * - R9
     - A weak-inversion regulator diode makes R_ON follow R_B, so the PSA trims only 13 to 27 ppm/K, and an ideal gate source overstates the TC of R_ON.
     - medium
     - Regulator diode in strong inversion, R_ON characterised at I1 with a PTAT-fed regulator, trim range as a search constraint.
     - `make characterise` feeds the regulator diode (0.42/17 um) from a PTAT current and holds the switch drain current at I1. The unit switch's R_ON TC was -1,049 to -2,963 ppm/K over the corners, with the diode at 0.62 to 0.70 V. The bias cell is not built yet (elk:part:bias).
   * - R10
     - A 1.2 uA first stage makes 2 t_delay 3 to 4.5% of the period, not 2%.
     - medium
     - A 4.5% budget with a 1.6 uA first stage, and a trim range that covers 50 to 75 ppm/K.
     - `make check-decomposition`, where 2 t_delay is 3.2% of the period at tt with a 1.6 uA first stage. The trim range is not built yet (elk:part:search).
   * - R11
     - The search simulated 256 codes at every temperature and corner as separate operating points.
     - medium
     - The DC run measures the conductance of each of the nine switches, and codes follow by summation.
     - `make characterise` simulates each switch's conductance at eight drain voltages and solves each code by summation. At codes 1, 128 and 255 it agreed with a direct simulation within 0.01% at every corner and temperature, and the command fails beyond 1%.
   * - R12
     - Leakage at 100 C can lift a floating capacitor above V_R before ST_UP, which is the dead state of R1.
     - medium
     - Covered by the reset on ST_UP.
     - `make check-modes` at ff_hot, in its cases with ST_UP never given and with C1 and C2 precharged to VDD before the pulse.

Findings on the design
----------------------

These cases were found after the plan was taken up. D1 and D2 come from a second reading of the plan and from simulation of pdro_rcomp. D3 to D10 come from a fresh review of the plan and of the change to the composite resistor, which was given only the specification table, the plan, the cell guide, the cell's template and sizes, and the kit's models. Its decks ran one cell at one corner at a time and were not kept in the repository, so their figures are quoted here as the review gave them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The plan's main body of res_xhigh_po_0p35 carries a model-card TC of about -2,470 ppm/K that ngspice does not apply. A temperature bench would pass on a resistor that in silicon moves f by about 13% from 27 to 100 C. In pdro_rcomp at tt and code 255 the composite moved by -0.64 ppm/K with the xhigh_po body, against +529 ppm/K with a res_high_po body.
     - high
     - The main and series sections are res_high_po_0p35, whose TC ngspice applies. Cancelling its +529 ppm/K with short switches was the proposed route, but D5 shows that it fails near threshold, so how to cancel it is open and f_temperature stays pending.
     - Row rcomp_body_tc of signoff/pdro.toml (at least 300 ppm/K at every corner), and pdro:spec:f_temperature.
   * - D2
     - With the start sizes a unit switch is about 37 kOhm at VG = 0.66 V and 0.5 uA (the schematic resistance table at tt, codes 0 and 255), so R_ON is at most about 6% of R (code 0) and falls as 1/(1 + code). Cancelling +529 ppm/K needs a share of about 20%, so no code trims the TC to zero.
     - high
     - None yet. The unit's resistance must rise by about two orders of magnitude, which is the search's job, with the trim range as its constraint.
     - pdro:spec:f_temperature and elk:part:search.
   * - D3
     - Both inverters of each gate driver ran from VG, so their off devices leaked into the regulator's diode. With VG from the plan's diode at fs, 27 C and code 0, R was 5.06 MOhm at 1.1 V against 0.64 MOhm at 1.8 V, and at fs, 100 C the drivers took 141 nA of the regulator's 156 nA. The rcomp_vg bench, with VG held at 0.7 V, found 1.5 uA at fs, 100 C, 1.1 V and code 0.
     - high
     - The first inverter runs from VDD, so the off pfet of the second inverter sees VDD - VG on its gate, and every driver device is 1 um long. The sign-off run gives at most 0.17 nA.
     - Rows rcomp_vg_load_code0 and rcomp_vg_load_code255 (at most 1 nA at -20 and 100 C, 1.1 and 1.8 V, every corner).
   * - D4
     - R_ON follows 1/(1 + code) from a g_0 of one unit. A 20% share at code 128 needs a 15.5 MOhm unit, which gives V_R of 8 V at code 0 and above 0.45 V for every code below about 36. A simulation with VG lowered to 0.339 V gave V_R above 0.5 V for every code below about 100.
     - high
     - Not applied in the start sizes, whose largest share is 6%. The search must choose g_0 so that R_ON spans about 2:1 over the codes. Rows that bound V_R at codes 0 and 255 fail any sizing that breaks the headroom.
     - Rows rcomp_vr_code0 (pending at 0.455 V against 0.45 V) and rcomp_vr_code255, and elk:part:search.
   * - D5
     - An emulation outside the block's operating point: a probe deck set VG to 0.339 V, far below the 0.62 to 0.70 V that the regulator gives the switch array. A switch that carries 20% of V_R then runs in weak inversion, drops about 2.3 V_T near its saturation current and acts as a current source: R at code 128 moved 5% per mV of VG, f moved 63% from 27 to -20 C, and 40 mismatch samples gave a sigma of f of 2.7% with 6 samples above 143 kHz from R alone. This shows only a subthreshold switch. It does not show how the regulator-fed switch behaves, and no pending reason rests on it.
     - low
     - None needed on this evidence. The row's first form said that near-threshold switches fail and the f_temperature row rested on it; both now say what the emulation showed. What limits the present trim structure is shown by its own runs (Composite resistor with programmable switch array, Known limits of the start values; Composite resistor TC check, Result): identical units in parallel trim only 44.5 to 60 ppm/K over the codes.
     - The rcomp_tc bench prints the TC at codes 0 and 255 at every corner; the rebuild of pdro_rcomp is elk:part:search in signoff/pending.
   * - D6
     - The comparator tail keeps about 0.2 V at ss, -20 C and 1.1 V only for a 34/5 input device. A 13/13 device of the same 170 um2 leaves 0.06 V, so the tail is in triode and t_delay follows VDD.
     - medium
     - The input pair's shape is to be chosen with the tail's V_SD at ss_cold and 1.1 V at least 0.1 V above its own saturation voltage, as a search constraint.
     - Row comp_tail_margin of signoff/pdro.toml, which allows the comparator's current to fall by at most 5% with 0.1 V less supply. The input pair is 10 units of 8.5/2 um (170 um2), and at ss_cold the schematic's tail keeps 0.174 V above its saturation voltage.
   * - D7
     - A 500 um2 mirror device at 0.2 to 0.3 V of overdrive needs W/L of about 10/50 um, and ngspice finds no pfet_01v8_lvt model beyond L = 20 um.
     - low
     - Each mirror device is a series stack of devices no longer than 20 um, and the netlist writer refuses a longer lvt device.
     - pdro_bias, whose mirror units are four 7/9 um pfets in series, and a test of the netlist writer at 20 and 20.01 um.
   * - D8
     - Slewing 0.35 V into 20 to 40 fF at 1.6 uA takes 4 to 9 ns, not the plan's 100 to 150 ns, which matches the 0.1 uA second stage or the input overdrive on the ramp instead. This was reasoned only.
     - low
     - t_delay is to be taken from the core bench and the decomposition check, not from the slew estimate.
     - `make check-decomposition`, where 2 t_delay is 3.2% of the period at tt with a 1.6 uA first stage. The trim range is not built yet (elk:part:search).
   * - D9
     - Smaller points. The xhigh_po card TC moves a whole xhigh_po resistor by -16.6% from 27 to 100 C (f by +19.9%), where the 13% of the cell guide is for the plan's composite, whose body is about 78% of R. The cell guide's count of squares ignored that two parallel strings need four times the squares of one. Corners with non-nominal resistors and capacitors exist in no kit section. Worst cases do not always fall at the corner that the name suggests.
     - low
     - The cell guide now states the 13% for the composite and gives the string resistance. signoff builds each corner from the kit's parameter files (the ss_cold run includes the ss transistors with the high resistor and capacitor sets), so the third point does not apply. Every bench of the cell runs at every corner.
     - The cell guide, and every corner of the sign-off run.
   * - D10
     - With near-threshold units a unit's conductance has a sigma of about 33%, so in 5 of 12 mismatch samples R rose from code 127 to 128. The bisection for the best code assumes a monotonic code.
     - medium
     - None yet. The trim structure of D5 must also keep the code monotonic under mismatch (for example thermometer-coded upper bits), and the search is to check the neighbours of the code that it finds.
     - elk:part:search and elk:bench:tempco.

Findings on the block in schematic
----------------------------------

These cases were found while the bias cell, the regulator feed and the start-up circuit were designed and the block was first run as a whole. The figures come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A strong-inversion pfet diode in the bias core, as the plan implied by mirroring I1 and I2 from the core's pfet gate, sits on the R_B side of the beta multiplier. At ss, -20 C and 1.1 V its V_SG at 0.5 uA and an overdrive of about 0.25 V is 0.93 V (a probe deck of one 10/50 um stack), which leaves 0.17 V for M2, its cascode and the 54 mV across R_B.
     - high
     - The core's pfets run in moderate inversion on their own gate, and an nfet copy of I_B feeds a separate strong-inversion reference unit that drives the mirror set. The branch adds 0.25 uA to the budget.
     - The current_split bench at tt (3.74 uA in all), and the period, current and start-up benches at every corner on the schematic (doc/block.md).
   * - B2
     - With ngspice's default reltol and a 1 ns step limit, one step across the switching of the flip-flop's Schmitt trigger left all four latch nodes at mid-rail and the flip-flop toggled twice at one crossing: the core bench at tt, 27 C and 1.2 V near 31.55 us once the regulator ran at 0.25 uA, and the block at ff_hot near 212 us, where the start-up figure read 214 us instead of 11.4 us. The flip-flop alone, driven with the comparator's waveform, toggled once at step limits of 1, 0.2 and 0.05 ns, so this is the simulator, not a hold hazard.
     - high
     - Every transient bench of the core and the block runs with reltol = 1e-4 as well as Gear, trtol = 1 and a 1 ns step limit. The periods agreed with a 0.5 ns step limit within 0.004% at tt. A step limit of 2 ns with newtrunc still failed at ff_hot. Since the two-phase flip-flop of C2 the benches keep trtol = 1 and reltol = 1e-4 with a 100 ns step limit.
     - The core bench, `make check-decomposition`, and the block's benches at every corner. The question of a real hold hazard at fast corners stays with the core repairs.
   * - B3
     - I_B is 0.251 uA at tt and 27 C against 0.209 uA from equation (9), 20% above it, because M1 and M2 run near an inversion coefficient of 0.2 and not in weak inversion.
     - low
     - R_B is sized from the simulation, and the guide states the difference. Wider M1 and M2 units would move I_B towards equation (9) at the cost of area.
     - The current_split bench at -20, 27 and 100 C (doc/block.md).
   * - B4
     - The comparator's bias sink, 0.4 of M1 by width, gives 0.082 uA instead of 0.1 uA, so the first stage runs at 1.32 uA instead of the plan's 1.6 uA. 2 t_delay is 3.6% of the period at tt, still inside the plan's 4.5%.
     - low
     - None yet. The sink's width is to be set from simulation with the comparator's repairs.
     - The current_split bench at tt, and the period bench's t_delay at every corner.
   * - B5
     - While ST_UP is high the kick nfets pull PBC and PC close to VSS, so every mirror is overdriven: at ff_hot NB rose to 0.548 V against 0.331 V when running, V_R climbed to 1.66 V and I2 stayed far above 0.5 uA for about 0.4 us after the pulse, and the reference gate PB, whose 14 pF of mirror gates its diode drives, was pulled from 1.21 V to 0.15 V and came back with a time constant of about 4 us. With ST_UP given while running at ff_hot, the first CLK rise came 0.120 of a period after the pulse, where the check asks 0.3 to 0.7 for the modes table's "about one half period". After every pulse the first rise came at 0.26 to 0.33 of a period at tt and 0.11 to 0.13 at ff_hot, and C2, not C1, charges first, since the reset leaves Q low.
     - medium
     - pdro_startup decides the kick when ST_UP rises: four 2.5/1 um pfets on PBC, about four times the core's current, against a sink of four 0.42/20 um nfets that ST_UP turns on (0.15 to 1.3 uA over the corners in a DC probe), and a latch with 0.42/16 um keepers holds the kick enable. A pulse given while the bias runs leaves it alone. In a first fix the kick pulled PBC and PC for the whole pulse, and after a start from rest the first rise came at 0.315 to 0.319 of a period at tt and 0.137 to 0.166 at ff_hot, because the reference gate PB, pulled to 0.23 V at tt and 0.33 V at ff_hot, came back with a time constant of about 4 us. Now the kick lifts NB and NC through pfets from VDD (NB through two standard-threshold 5/0.6 um devices, M2) and pulls PC down, and the nfet XLX clears the enable once the core's own current lifts X, so the kick ends as soon as the bias runs. A mirror sense (a 2/9 um pfet on PB against an nfet copy of I_B) then drives a 0.42/8 um booster that pulls PB down to about its operating point while ST_UP is high. With the fixes of M1 and M2, `make check-modes` gives the first rise at 0.405 to 0.509 of a period at tt and 0.483 to 0.526 at ff_hot in the pulsed cases, and all 16 runs pass. At tt a start from rest gives the low end, since the kick overshoots NB and the booster then pulls PB a little past its operating point. Two earlier forms failed in probes of the modes deck: a kick that stopped once the copy beat the sink held PBC where the two met, NB rose only to 0.03 V in the pulse at tt, and the bias had not started 150 us after it (NB 0.12 V against 0.39 V); a latch without keepers let the leakage of its set pfet charge the enable to 0.57 V in the pulse at ff_hot. In probes of the new form, the NB and NC pfets 4 um long did not start the bias within a 2 us pulse at ss_cold and at sf, -20 C and 1.1 V, and nfet followers in their place lifted NB only to about 0.46 V at ss_cold, where the first rise came 1.07 periods after the pulse. A mirror sense of four series 7/9 um devices, like a mirror unit, with a 0.42/1 um booster, let the booster pull PB 0.33 V past its operating point at tt, since the sense's inner nodes had to charge before D could rise. C2 still charges first.
     - `make check-modes` at tt and ff_hot, all 16 runs.
   * - B6
     - With ST_UP never given, the bias stays at rest at tt but starts by itself from leakage at ff_hot (NB 0.331 V by about 27 us). CLK then rises once and the core settles in the dead state of R1 (V_C at the rail, V_R at 0.364 V), which the modes table allows.
     - low
     - None needed, because the system must give ST_UP once VDD is up, and the cases with one pulse after C1 and C2 were precharged to VDD recover at both corners.
     - `make check-modes` (never given, and precharged, at tt and ff_hot).
   * - B7
     - With the kick of B5 no longer lifting V_R in the pulse, ST_UP given while running at ff, -20 C and 1.8 V stopped the core (the modes deck's case 4 run at that crossing as a probe, which the check's corners do not cover). In the reset S1 and S2 are open, so I2 lifted VC to VDD and the comparator's tail followed it. At the release the tail fell by about 1.3 V and pulled V_R to -0.2 V through the input pair, while VC began at 0 V, so VC stayed above V_R as both rose, the comparator saw no crossing and C2 charged to the rail, the dead state of R1. At tt and ff_hot the same release pulled V_R to 0.10 and -0.14 V, and the first rise came at 0.41 and 0.33 of a period.
     - high
     - pdro_core has a reset clamp, a 0.42/4 um nfet from VC to VSS on RST, so that VC and the tail sit at their level of the start of a half period while the core is reset. The same probe then gave the first rise after a pulse while running at 0.506 to 0.526 of a period in ten cases: tt, ss_cold, ff_hot, sf and fs at their corners, and ff and fs and sf at -20 C and 1.8 V, tt at 1.8 V and ss at 100 C and 1.1 V. The probe's script is not kept in the repository.
     - `make check-modes` at tt and ff_hot (given while running and given twice). The other crossings are not in a kept check.

Findings on simulation cost
---------------------------

These cases were found at the review of the block in schematic, from a clean-clone CI run and the period bench run at ten solver settings, and then traced in probe decks of the core and the block at tt and ff_hot and at ff, -20 C and 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CI took 3,028 s on 8 cores and 298 CPU-minutes with less than half of the plan's runs, so on 2 cores it would take at least 150 minutes. One period run at tt cost 188 s of CPU.
     - high
     - The benches run with a 100 ns step limit instead of 1 ns (C2), and CI's cost is kept as CPU time in doc/ci_budget.md.
     - doc/ci_budget.md, from a timed clean-clone run.
   * - C2
     - The period bench at tt lost a period or toggled twice at 4 of 10 solver settings, and the same deck at ff_hot and the core bench at ff, -20 C and 1.8 V failed at other ones. In every failure traced, one latch of the flip-flop changed state within one time step while its inputs held still: in the six-NAND flip-flop the master latch flipped while CK was high, a few nanoseconds before the slow return of the comparator output would end the clock pulse, so the pulse was taken for a second edge. The flip-flop's nodes hold about 1 fC, far below ngspice's charge tolerance of 10 fC, so the truncation error never shortens the step at a logic edge, and when a step of several nanoseconds crosses the high-gain part of an inverter fed by a slow edge, the state that the latch keeps is left to Newton's iterations. An edge-triggered flip-flop clocked from a slow edge depends on the order of events inside that step. In probes, longer logic devices (1 um), 50 fF on the comparator output, a tighter charge tolerance and a master-slave flip-flop of clocked inverters each removed some of the failures but not all. The clocked inverters' inner nodes float whenever both of their devices are off, and 2 fF on those nodes alone made that flip-flop toggle once in a probe where it had failed, which points at the same cause.
     - high
     - pdro_ff is a two-phase toggle: the master latch opens only while the comparator output is well below mid-rail and takes the inverted slave, and the slave opens only while the output is near VDD and takes Q. The two thresholds are at least 0.14 V apart at every corner from -20 to 100 C and 1.1 to 1.8 V (a DC sweep of the two input gates), so the latches are never open together, the state moves once per fall and return of the comparator output however slowly it returns, and no Schmitt trigger sits on the slow edge. Each latch is a weak keeper that a transmission gate from a driven node overwrites, so no node of the state floats between series devices. It has 42 devices against 64. 2 t_delay rose from 3.6% to 4.3% of the period at tt, since the master opens at a lower threshold. With Gear, trtol = 1 and reltol = 1e-4 the block's period at tt, ss_cold and ff_hot agreed within 0.012% with a 1 ns, reltol = 1e-5 run at every step limit from 10 to 100 ns, where the old flip-flop failed at 10, 20, 50 and 100 ns at tt or ff_hot. The benches now use a 100 ns step limit. With reltol and trtol both left at their defaults a latch could still land wrong (C4).
     - `make solver-sweep` (outside CI), whose table is in doc/core.md, `make check-modes`, and the period, current and startup benches in sign-off.
   * - C3
     - pdro_rcomp holds 350 of the block's 600 device instances, and the stacked switch array of the trim structure has a bit of 512 units in series, so each block transient would cost several times more.
     - medium
     - The block has a budget of 690 device instances (doc/ci_budget.md, Device instances). A probe of the period deck with each switch unit split into stacks of two and four devices cost 1.65 and 3.41 times as much at 840 and 1,352 instances, about as the count to the power 1.4, and the plan fits 220 CPU-minutes only if a block transient costs at most 1.33 times today's. The trim structure's stacks are therefore to be drawn as few long devices as the kit's bins allow (nfet_01v8_lvt has bins to L = 100 um at W = 0.42 um), with their TC checked against the stack by the trim structure's work.
     - The unit test that holds the schematic to the budget (604 instances today), and elk:part:search in signoff/pending for the trim structure.
   * - C4
     - With Gear at ngspice's default reltol and trtol and a 10 ns step limit, the two-phase flip-flop of C2 still lost its toggle: the block at tt stopped after its second CLK rise, a period at ff_hot differed by 78% from the first, and the core at ff, -20 C and 1.8 V gave no CLK edge after the reset (the three listed misses of `make solver-sweep`). A probe of the tt run with the latch nodes saved showed one step of about 10 ns in which the comparator output fell from 0.54 V to 0.01 V: within it the slave closed, the master opened, and the slave's state node T fell from 1.2 V to 0 V with its transmission gate off, so the master took the old state back and Q did not toggle. T and M held about 3 fC, below ngspice's charge tolerance of 10 fC. At the end of a step long against the node's own time constant the latch's equations have two solutions, Newton's iterations picked one, and the truncation-error control did not see the jump.
     - medium
     - Each state node, M and T, carries an nfet_01v8_lvt gate capacitor of 2/2 um, whose gate charge moves by 27 fC from 0 to 1.2 V and by 24 fC from 0 to 1.1 V (operating points of the device alone at tt), so that a flip of the node is a charge step that the truncation-error control sees. In probes of the same tt run, 20 fF ideal capacitors on M and T, or a charge tolerance of 1e-16, each gave the period back; with the gate capacitors the block gave a period at the defaults at tt, ss_cold and ff_hot, and the core at ff, -20 C and 1.8 V gave 123.005 kHz against 123.004 kHz at the reference setting. The capacitors add about 2 ns to t_delay, move f at tt by -0.04%, and take the cell from 930 to 1,023 um2. They also raise the charge that a disturbance must bring to flip a latch.
     - `make solver-sweep` (outside CI), whose table is in doc/core.md, and DRC and LVS of pdro_ff in sign-off.
   * - C5
     - The decomposition check ran the core bench through the project's runner, which asks ngspice for a raw file, and in batch mode ngspice then ran the bench's .tran card a second time after the control section: two "Initial Transient Solution" blocks in one log. The check cost 101 s of CPU for two core runs of about 22 s each. It came to light once the core bench stopped on its edges, since the second run then printed "time: no such node" at every step.
     - low
     - The check turns the bench's .tran card into a tran command in place of its run line, as the modes check's decks already start their analysis, and fails on a bench without exactly one .tran card and one run line. The check now takes 45 s of CPU.
     - The decomposition check's deck tests, and `make check-decomposition` in CI.
   * - C6
     - With the comparator of K1, the benches' setting (Gear, trtol = 1, reltol = 3e-4, a 100 ns step limit) put the period 0.073% off the 1 ns, reltol = 1e-5 reference at tt, 0.016% at ff_hot and 0.097% at the core's ff, -20 C and 1.8 V (`make solver-sweep`), and 0.064% at ss_cold in a probe of the same deck. Steps above 20 ns lose accuracy with the new comparator (0.04 to 0.06% at 50 and 100 ns with reltol = 1e-4), whose first stage now slews N2 through about 100 ns after each crossing.
     - medium
     - The benches and the modes check use Gear with reltol = 1e-4 and a 20 ns step limit (trtol at its default), which in the same runs gave -0.002% at tt, -0.001% at ff_hot, -0.009% at the core case and +0.002% at ss_cold, at about the CPU time of the old setting (47, 34, 44 and 43 s against 55, 36, 37 and 49 s).
     - `make solver-sweep` (outside CI), whose table is in doc/core.md.

Findings on the oscillator core at its crossings
------------------------------------------------

These cases come from the core bench run at crossings of corner, temperature and supply outside the sign-off corners, with its deck unchanged behind a corner section, a temperature and a supply of their own. K1 and K5 were then traced with probe decks of the core at the same crossings and at the sign-off corners (not kept in the repository), and K4 in the comparator's layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The comparator's input pair sits in an n-well at its tail. With the load mirror's diode on the V_C side, the V_C device carried the whole tail current during the ramp, so the tail followed V_C and jumped about 0.22 V at each swap, and the V_R device's gate took a displacement current over the whole half period. With C3 at 1.58 pF, V_R at the decision sat 2.34 to 3.76% above its mean over the five corners and seven crossings (3.42% at tt), moved about 0.65% with temperature at ff, and depended on R and so on the trim code. It explained most of the +2.78% that the decomposition check left over.
     - high
     - The load mirror's diode is on the V_R side. While V_C is below V_R the V_C device can carry only what the mirror sinks, so N2 rises to the tail, that device runs in triode at half the tail current, and the tail stays at V_R plus one source-gate voltage. N2 now falls at the crossing, so a second stage (one load unit against a 0.1 uA pfet) inverts it before the output stage, whose nfet still pulls the output down hard. In probes of the core bench from 50 us the kick was 0.06 to 0.19% at 1.58 pF, 0.05 to 0.10% at 4.7 pF and 0.03 to 0.06% at 9.4 pF. C3 is 3 units (4.7 pF), not the plan's 10 pF: the kick is a fifth of the 0.5% row, it moves 0.016% from -20 to 100 C at tt (within the temperature budget's 0.05%), R C3 of about 2.8 us lets V_R settle before the block benches' windows (in a probe with the 8.5/2 um input units, rises 4 to 8 of the period bench were within 0.014% of rises 12 to 16 at every corner), and it takes three fewer 28 x 28 um units (about 2,350 um2) than 9.4 pF. The core bench now measures from 40 us, ten of the slowest R C3 after the reset. The comparator still reads V_C below V_R after the reset at every corner (the start-up bench and the crossings). Start-up takes 12.4 to 20.2 us instead of 4.7 to 11.4 us. The decomposition check breaks the period into measured terms (doc/core.md, Period decomposition).
     - The row core_vr_kick of signoff/pdro.toml (0.066 to 0.110% over the corners), the kick column of `make crossings` (0.070 to 0.115%), the core bench's kick tests, `make check-decomposition`, and the review rows V1 to V3.
   * - K2
     - At ff, -20 C and 1.8 V the core bench with the six-NAND flip-flop, at Gear, trtol = 1 and a 1 ns step, had one period of 1.90 us among periods of 8.07 us, so it printed no figure: a latch of the flip-flop flipped within one 0.2 ns step with its inputs unchanged. In a clean run the comparator output fell only to 0.66 V at 1.8 V and came back about 0.5 V within 20 ns, so the clock was a pulse of about 28 ns.
     - high
     - The two-phase flip-flop of C2 takes no clock pulse: its master opens only while the comparator output is well below mid-rail and its slave only while it is near VDD, so a short or shallow fall moves the state once or not at all, and the state capacitors of C4 let the simulator see a latch that flips. The core bench gives 122.985 kHz there, within 0.001% of a 1 ns, reltol = 1e-5 run (`make solver-sweep`).
     - `make crossings` and `make solver-sweep` (doc/core.md, Crossings and Solver settings).
   * - K3
     - The core bench stopped at 65 us and needs six CLK rises after 8.5 us, so at hh, 100 C and 1.1 V, with a 10.5 us period, it printed nothing, and a temperature bench at the slow resistor corner and 100 C would meet the same.
     - medium
     - The bench runs in 2 us steps until the sixth CLK rise after the reset, at most 600 us, and still prints no figure from fewer than four whole periods, a missing edge or a missing crossing. The block's period, current and start-up benches already stop on their edges.
     - `make crossings` (94.61 kHz at hh, 100 C and 1.1 V) and the core bench's stand-in tests.
   * - K4
     - The comparator's 20 input units stood in one row with INP at both ends, and neither the input row nor the load rows had dummies, so stress and well-proximity effects at the row ends fell on INP only, a systematic offset outside the 1.7 mV mismatch estimate (each mV is 0.33% of f at V_R = 0.30 V).
     - medium
     - Every matched row has a dummy at each end (the input row's in the tail's well with all terminals on TAIL, the load rows' on VSS, the bias rows' on VDD), and the dummies are in the schematic. The input row holds ten drain-sharing pairs between its dummies in the order P N N P P N N P P N, so one end is INP and the other INN. Ten pairs cannot have equal centroids with unlike ends, since their positions add up to 45, so the centroids are a fifth of a pair (916 nm at the old unit size) apart, the least possible, and both sides have the same sum of squared distances from the middle. The load rows keep their dummies' shared sources, so their diode and mirror centroids are also a fifth of a pair apart in x, where the old D M M D rows were exact. The cell grew from 2,160 to 3,225 um2, also for the second stage and the longer input units of V2.
     - DRC and LVS of pdro_comp in sign-off, and the layout tests of the row ends.
   * - K5
     - The core's static supply current was about 5.8 uA at ff, 100 C and 1.1 V against 2.8 uA at tt and 1.2 V. A probe of the core bench that averaged every device's current from VDD over four periods gave 5.19 uA there, 1.0 uA of it the bench's I1 and I2 and 1.83 uA the comparator's tail, diode and second stage. About 2.3 uA was the off leakage of the 0.35 um lvt pfets of the flip-flop and the output buffer: the flip-flop's arming pfet (2/0.35 um) 605 nA, its latch and output inverters 182 to 308 nA each, the discharge drivers 159 nA each, and the buffer 160 and 326 nA.
     - low
     - The buffer's pfets are 1 um long (outside the timing path), which took the core from 5.19 to 4.71 uA at ff, 100 C and 1.1 V and from 7.49 to 6.79 uA at ff_hot, with f and t_delay unchanged to four digits. Longer logic devices elsewhere were not cheap: logic nfets at 0.3 um changed nothing (5.18 uA), all logic pfets at 0.5 um gave 3.21 uA but stopped the core at ss, -20 C and 1.1 V and at ss_cold, and with the transmission gates kept at 0.35 um the core ran everywhere at 3.42 uA but t_delay at ss_cold rose by 20 ns (2 t_delay +0.44% of the period). No row is stated there, and the datasheet is to print the figure.
     - The probe alone. The current_split bench gives the comparator's branches at the block corners.

Review of the comparator arranged against the kick
--------------------------------------------------

One fresh reviewer had only the core repairs issue's part on the kick, the specification's rows and corners, the plan, and the change of K1 (with input units of 8.5/2 um and C3 of 4.7 pF) with its netlists. It ran probe decks of the core and the block on kit devices, and DC runs of the comparator alone with an ideal 0.1 uA bias and V_R at 0.3 V, which show only the comparator. Its decks were not kept in the repository, so their figures are quoted as the review gave them. It also checked, without a failing case: the kick over temperature at tt (0.082, 0.074 and 0.066% at -20, 27 and 100 C), over supply (0.0736 to 0.0741% from 1.1 to 1.8 V), t_delay over supply (6.8 ns, within the ±0.25% share), the output staying high for every V_R from 0 to 0.45 V with V_C at 0 V at 45 DC points, V_R's settling before the period bench's window, and no stuck output in any transient.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The second stage's node N3 rises on 0.1 uA before the output falls, so a slow edge now sits inside t_delay, where the plan keeps the slow edge after the swap. At tt in the core bench, N2 met N1 94 ns after the crossing, N3 reached 0.4 V at 120 ns and the output crossed VDD/2 at 133 ns. In the block period bench 2 t_delay was 4.67% of the period at ss_cold and 4.84% at sf (4.41 and 4.37% with the old comparator and the same C3), above the plan's 4.5%, and from -20 to 100 C at 1.2 V 2 t_delay moved 76 ns at ss and 52 ns at sf against 22 and 19 ns. The part left after the trim's linear correction was 0.03 to 0.04% of the period against 0.02%.
     - medium
     - None taken. The reviewer proposed 0.3 to 0.4 uA on N3. In probes of the core bench a 0.3 uA load with a second-stage device sized to trip at the load diode's current density (7.5/2 um) raised t_delay by 77 to 103 ns at ss, sf and tt, since its gate loads N2, and a 10/2 um device on a wider load did worse. The first stage, not N3, sets most of t_delay. With the input units of V2, the core bench's 2 t_delay at 1.2 V moves 0.10% of the period from -20 to 100 C at ss and 0.04% at sf, and in the block 2 t_delay is 3.0 to 5.0% of the period over the corners, still above the plan's 4.5% at ss_cold (4.8%) and sf (5.0%) (doc/block.md).
     - pdro:spec:f_temperature and elk:bench:tempco in signoff/pending, which will judge the drift once the tempco bench runs.
   * - V2
     - The second stage trips with N2 about 9 mV above N1, since each load unit carries 0.08 uA and the second stage's load 0.1 uA. While the first stage has gain that is harmless, but at fs and 100 C the tail sat at 0.430 V and N1 at 0.384 V, so the input pair had 46 mV across it, ran in triode, and the first stage's gain fell to about 1.6. In a DC run of the comparator alone the trip was about 11 mV below V_R there (0.67 mV with the old comparator), and in the core bench at fs and 1.2 V t_delay was 108.0, 90.5 and 29.6 ns at -20, 27 and 100 C, a bow of 0.35% of the period in 2 t_delay against the budget's 0.05% line. The mismatch of the single second-stage device reaches the input the same way there.
     - medium
     - The input units are 5.67/3 um instead of 8.5/2 um, the same 170 um2 a side, so the pair's source-gate voltage is higher and the pair keeps more voltage against the load diode. In probes of the core bench at fs and 1.2 V t_delay is then 115.4, 102.5 and 74.2 ns, a bow of 0.084%. Units 4 um long gave 0.048%, but then the tail lost 5.6% of its current with 0.1 V less supply at ss_cold, over the comp_tail_margin row's 5%. At 3 um it loses 3.9%. A second-stage device matched to the load's current density (2.5/2 um) made fs at 100 C slow instead (152.6 ns) and was not taken. The bow is still above the 0.05% line, and the DC trip sweep that the reviewer proposed as a check is not written.
     - comp_tail_margin in sign-off, and pdro:spec:f_temperature and elk:bench:tempco in signoff/pending.
   * - V3
     - A copy of the core bench that the reviewer started at 50 us printed a duty cycle of -50% at ss and fs, -20 C, because the bench took the second CLK fall after its start time, which comes before the second rise when the first edge after it is a fall. The bench's own start time hid it at the sign-off corners.
     - low
     - The bench takes each fall after its rise, and each switch phase after the one before it, from the first PH1 rise after the start.
     - The core bench's stand-in test whose first edge after 40 us is a fall.

Review of the bias cell, regulator feed and start-up
----------------------------------------------------

One fresh reviewer had only the specification table and the plan with the change above (the separate reference of B1), read the rendered netlists, and worked cases with probe decks on kit devices at the block's own operating point, except where a row says that a feed was emulated. Its decks were not kept in the repository, so their figures are quoted as the review gave them. It also checked, without a failing case: I1 and I2 headroom at 1.1 V at every corner from -20 to 100 C (at least 115 mV of margin in the stacks and 181 mV in the cascodes), I1/I2 against the supply (within 14 ppm), the sigma of I1/I2 over 160 samples (0.43% against the plan's 0.41%), the start-up of the bias in 30 corner, temperature and supply cases and from 36 random initial states, no second non-zero operating point, and the kick nfets' leakage at 100 C.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - I_B, and with it the VGA feed, is PTAT less the TC of R_B and less steep still from the moderate inversion of M1 and M2: at tt it is -8.1% and +14.7% from 27 C at -20 and 100 C, where an ideal PTAT source gives -15.7% and +24.3%. VG then rises only 37 mV from -20 to 100 C instead of 65 mV, and the span of the switch array, R(code 0) less R(code 255) in the block, has a TC of +420 ppm/K at tt (-137 to +775 over the corners) where the ideal PTAT feed of the characterisation gives -693 ppm/K. With the start-size array no code can then cancel the body's TC, so f_temperature cannot be met as the array stands.
     - high
     - None yet in the cells. The characterisation, the composite check and the search must take the VGA feed from pdro_bias instead of an ideal PTAT source, and the trim structure of the composite resistor is to be rebuilt and sized for that feed. Wider M1 and M2 alone were not enough in the reviewer's what-if (+258 ppm/K at tt).
     - pdro:spec:f_temperature and elk:part:search, whose reasons name this row.
   * - F2
     - 160 mismatch samples of the bias cell at tt, 27 C and 1.2 V gave a sigma of 6.2% for I_B, 7.3% for the VGA feed and 12.0 mV for VG. The core's 10/4 um pfets (40 um2) carry most of it, since the mirror set copies M1's current, which moves 1.5 times a pfet mirror error. With the plan's sensitivity of R to VG (-0.05 to -0.10% per mV) that is 0.6 to 1.2% of f, against the budget's 0.25%. With the start-size array R's sigma is only 0.086%, so it does not show yet.
     - medium
     - None yet. Larger core devices (the reviewer's what-if with 30/12 um pfets and 20/8 um nfets gave 1.9% and 4.5 mV at the same I_B with positive headroom) are to be chosen with the rebuilt trim structure, and the Pelgrom estimate of the search is to carry this path.
     - elk:part:search and the f_sigma row, once the mismatch bench runs the block (elk:bench:mismatch_mc).
   * - F3
     - The VGA feed's cascode is out of saturation at 1.1 V in 12 of 15 corner and temperature cases (worst at fs, 100 C), because only 0.28 to 0.40 V is left between VDD and VG. At 27 C, VG moves 0.9 to 1.7 mV over 1.1 to 1.8 V, which is 0.05 to 0.17% of f with the plan's sensitivity against a share of 0.05%. In the present block R moves at most 0.03%.
     - medium
     - None yet. The regulator's level and the feed's headroom are to be set with the rebuilt trim structure, whose VGA diode and current change.
     - pdro:spec:f_supply, once the supply bench runs (elk:bench:supply).
   * - F4
     - The comparator's bias is 82 nA at tt, and 65 to 113 nA over the corners at 1.1 V, instead of 0.1 uA. The reviewer put it down to the narrow-width effect of the 4 um sink, which the cascode gate branches (140 and 109 nA instead of 125 nA) show too. The same as B4.
     - low
     - As B4.
     - As B4.
   * - F5
     - With ST_UP low, the off pfet of the reset buffer's second inverter, 0.42/0.35 um, leaked 2.4 nA at tt, 140 nA at fs, 27 C and 0.72 uA at fs, 100 C, 1.8 V, so pdro_startup did draw static current.
     - low
     - The buffer's four devices are 1 um long. A DC run of the cell with ST_UP low then gave 7 pA at tt, 0.52 nA at fs, 27 C and 11 nA at fs, 100 C, 1.8 V.
     - pdro_startup's netlist and layout (DRC and LVS in the sign-off run). The DC run was a probe deck, not a bench.
   * - F6
     - A short ST_UP pulse does not start the bias: 150 ns failed and 200 ns worked at ss, -20 C and 1.1 V, and 50 ns failed at tt. The plan states no minimum width.
     - low
     - The guides state that ST_UP must be high for at least 1 us, and since the start-up of B5 with its mirror booster (M3) at least 2 us. The benches use 2 us.
     - The block guide and the README's port table.
   * - F7
     - The core's pfet cascode on the R_B side is out of saturation when hot, whatever the supply (-118 mV at tt, 100 C, -280 mV at fs, 100 C), so the drains of the two core pfets differ by up to 0.29 V and I_B's temperature behaviour depends on that margin (up to 3% in a what-if that moved its gate).
     - low
     - None yet. The core's cascode gate is shared with the strong-inversion mirror set. A gate of its own is to be weighed with F1 and F2.
     - The current_split bench's I_B over temperature.
   * - F8
     - The supply current during the ST_UP pulse peaks at 39.5 to 323 uA over the corners (ff_hot highest), which no budget holds, and the sizing file's vg_v of 0.66 V, which the composite resistor's benches hold VG at, is below the 0.755 V that the block gives at tt.
     - low
     - The block guide states the pulse current. The composite resistor's benches keep their fixed VG until the composite is rebuilt, and the README's resistance table says which VG it is at.
     - The block guide.

Review of the start-up circuit
------------------------------

One fresh reviewer had only the requirements of pdro_startup, the plan's modes table, the operating range and the rendered netlists of the block with the latched kick of B5 and the clamp of B7. It ran probe decks of two kinds: the bias, regulator and start-up cells alone, with I1 and I2 drawn into ideal 0.3 V sources and the comparator branch into VDD (emulated loads, which show only the start-up of the bias itself), and the whole block with the benches' stimulus. Its decks were not kept in the repository, so their figures are quoted as the review gave them. It also ran, without a failing case: a start from rest with one 2 us pulse in 90 cases (5 corners, 3 passive sets, -20, 27 and 100 C, 1.1 and 1.8 V) but those of S1, a pulse while the bias runs in the same 90 cases (the kick enable at most 22 mV, I_B within 1.3%), ST_UP high while VDD ramps in 5 and in 100 us, a pulse that rises during the ramp, and a 20 ns glitch while the bias runs. The smallest ratio of the sense copy to the sink, with X held at VDD/2 in a copy of the pair, was 1.29 at sf, high passive set, -20 C and 1.8 V, and 3.4 to 7.9 at the sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At sf, -20 C and 1.1 V the bias did not start: the whole block gave no CLK rise in 60 us with NB at 5.4 mV, with all three passive sets. X went low, but the set pfets XLA and XLB, 0.42/1 um in series, lost to the keeper XHN where the lvt pfet is slowest, and the kick enable sat at 0.36 to 0.43 V without flipping the latch, drawing 1.25 uA while ST_UP was high. A longer pulse did not help. At 1.1 V it started from -18 C up, and at 1.12 V at -20 C.
     - high
     - XLA and XLB are 1/1 um. The reviewer's 90-case grid of the bias cells then started everywhere, with the enable set in 0.27 us at sf, -20 C and 1.1 V, and a pulse while running still left the enable at 24 mV or less. With the same netlist the shortest pulse that starts the bias is 0.5 us at sf, 1.1 V and -10, -15 and -20 C and at ss_cold, and 0.3 us at tt (the reviewer's pulse-width decks rerun on the fixed cell), so the 1 us minimum of F6 keeps a margin of 2.
     - The startup bench at every corner, and `signoff sim signoff/pdro.toml startup --schematic --corner sf --at temp=-20 --at vdd=1.1` on the whole block (doc/block.md).
   * - S2
     - After a start from rest the first CLK rise comes early and the first periods are short: 0.32 of a period at tt, 0.17 at ff_hot, where the first periods are 4.82, 6.27 and 6.48 us against 6.52 us. During the kick the comparator's bias is 1.15 uA against 82 nA and takes about 1.5 us to recover. The same as the part of B5 that is still open.
     - medium
     - As B5: the kick now ends once the core's current lifts X, and a booster brings PB to about its operating point while ST_UP is high. The reviewer's second suggestion, holding RST for about 2 us after the kick, was not taken, since the modes table asks the first edge about one half period after ST_UP falls.
     - `make check-modes` at tt and ff_hot.
   * - S3
     - With ST_UP low and the bias running the cell draws about 15 nA at fs, 100 C and 1.8 V: 11 nA of off-state leakage through the reset buffer's second inverter and 4 nA through XLA, XLB and XLR. At ff, low passive set, 100 C and 1.8 V it is 5.4 nA, at tt 25 pA and at ss_cold 8 pA. The same leakage as F5.
     - low
     - None. The guide says that the cell draws only leakage once ST_UP is low, and the current bench counts it in I_DD.
     - The current bench at tt and current_split at every corner.

Review of the start-up with the mirror booster
----------------------------------------------

One fresh reviewer had only the requirements of pdro_startup, the plan's modes table, the operating range and the rendered netlists of the block with the kick that ends once the bias runs and the mirror booster of B5, before the fixes of M1 and M2. It ran probe decks of the whole block at code 128 on kit devices: one pulse from rest and a pulse while running at the five sign-off corners and at sf and ss, -20 C and 1.1 V, a pulse held for 10 us at tt, leakage probes at fs and ff, 100 C and 1.8 V, and a probe of the mirror sense's margin with a source in series with the gate of XQS (an emulation of a threshold offset, which shows only the margin). Its ss_cold and ff_hot runs used the kit's high and low passive sets, and its other -20 C and 100 C runs the typical ones. Its decks were not kept in the repository, so their figures are quoted as the review gave them. It also ran, without a failing case: the first rise after a start from rest at 0.485 to 0.551 of a period in the seven cases, C1 and C2 below 1 uV at the end of every pulse, CLK at most 1 mV during every pulse, E held low and the booster leaking at most 3.2 pA with ST_UP low, no kick during the supply ramp with ST_UP low, and XKC's 2.7 nA into NC at fs, 100 C and 1.8 V with no effect on I_B that it could measure. It did not run a Monte Carlo of the mismatch, pulses shorter than 2 us, codes other than 128, or layout parasitics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The booster fired at every rising edge of ST_UP, also while the bias ran: with ST_UP low, XQE was off and the copy held D at 0 V, so E rose with ST_UP before the sense could lift D. With a 2 us pulse at 50 us while the block ran, XQB drew 2.6 uA at tt and 8 uA at ff_hot for 0.15 and 0.08 us, PB fell 45 and 107 mV, I_B rose 15.8% and 15.5%, and I1 was still 18.1% and 29.8% high when ST_UP fell and 1.3% and 2.6% high 8 us later. The first rise came at 0.497 and 0.506 of a period, and the first period was 0.36% and 0.69% short, so the modes check, which judges only the first rise, passed.
     - medium
     - XQP, a 0.42/1 um pfet, holds D at VDD while ST_UP is low, and XQG, an nfet in series with the copy, cuts the copy off then, so a pulse that comes while the bias runs finds D high and the booster off. `make check-modes` now also reads how far PB falls in the pulse given while running, against a limit of 10 mV: 2.1 mV at tt and 2.7 mV at ff_hot. The same deck of case 4 run once on the netlist before the fix gave 49.8 mV at tt, against the reviewer's 45 mV from its own deck.
     - `make check-modes` (case 4 at tt and ff_hot, with the PB limit) and its tests of the limit, a case just past it and a missing or garbled figure.
   * - M2
     - XKB, an lvt pfet 0.42/2 um off with its drain on NB, leaked 2.82 nA into NB at fs, 100 C and 1.8 V. I_B rose from 298.96 to 303.32 nA (+1.46%), I1, I2 and V_R by the same, VG by 3.0 mV, and the period from 8.15700 to 8.16632 us (+0.11%). At ff, 100 C and 1.8 V with typical passives the leak was 1.12 nA and I_B rose 0.62%. The reviewer's reference had the start-up cell's kick replaced by an ideal 2 uA into NB from 6 to 7 us, an emulation outside the block used only to compare the steady state.
     - medium
     - XKB is now two standard-threshold pfet_01v8 devices of 5/0.6 um, about as strong as the lvt device at sf, -20 C and 1.1 V in a DC probe (two times 0.68 uA against 1.29 uA, drain at 0.45 V). In a DC probe at fs and ff, 100 C and 1.8 V, the two leak 3 pA into NB. A series pfet on ST_UP, which the reviewer suggested, was not taken, since a stack of two lvt pfets leaked as much as one in the same probe.
     - The current_split bench at every corner: with the fix, I1 at ff_hot fell from 0.6723 to 0.6688 uA (-0.51%), against the reviewer's +0.62% of I_B at ff, 100 C and 1.8 V with typical passives; at tt it did not move (0.5027 uA). No kept check reads the leakage itself.
   * - M3
     - At ss_cold a 2 us pulse ends before the start-up does: the kick lasted from 6.2 to 7.3 us, E was still high when ST_UP fell, and I1 was 67.6% below its final value then, 18.2% below at 10 us and 3.1% below at 15 us. The first rise still came at 0.546 of a period and the first period was 0.49% long. After a start from rest at tt and ff_hot, I1 was 24.9% and 25.5% above its final value when ST_UP fell, and the first period was 0.54% and 0.60% short.
     - low
     - None. With the stronger NB kick of M2, a probe of the block at ss_cold gave a kick of about 0.8 us, a booster that stopped about 0.1 us before the pulse ended with PB 21 mV below its operating point, and the first rise at 0.48 of a period. At tt the same stronger kick overshoots NB further, and `make check-modes` gives the first rise after a start from rest at 0.405 of a period, against 0.486 before the fix of M2, so the first half period there is shorter than the reviewer saw. The guide asks at least 2 us of ST_UP and states the first-period errors. The start-up bench counts from the falling edge to the first period after which all are within 1%.
     - `make check-modes` (the first rise) and the startup bench at every corner.
   * - M4
     - The mirror sense needs a threshold offset of XQS against the copy of 75.4 mV at tt and 62.0 mV at ss_cold before D falls while the bias runs, and more than 80 mV at ff_hot and at fs, 100 C and 1.8 V. This is the reviewer's emulation with a source in series with XQS's gate, set against a hand estimate of 3 to 4 mV for one sigma of the whole sense from the kit's mismatch constant, not a Monte Carlo.
     - low
     - None needed on these figures. A Monte Carlo of the block is still to come.
     - elk:bench:mismatch_mc in signoff/pending.

Liveness after the reset
------------------------

Found by running the block's period bench, unchanged but for the kit's fs section, 100 C and 1.1 V, at code 128 on the netlists of 7372d38, and by the f_sigma row of a clean-clone CI run of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At fs, 100 C and 1.1 V the block stops after its first CLK rise: the period bench prints no figure. The comparator's first stage has no headroom until V_R reaches about 0.17 V, so its output sits low through the reset. When RST falls at 8.01 us the master takes that as a crossing and Q toggles, the output then rises only to 0.92 V, below the slave's threshold of 1.03 V there, before the first ramp crosses V_R near 11 us, and the core stops with VC at the rail. A second pulse or a 100 us supply ramp starts it. The reset of R1 clears the dead state but did not keep the first ramp out of it.
     - high
     - A ready latch in pdro_core holds the core's reset, with VC clamped, after RST falls until the comparator's output has risen above a threshold that lies above the master's, so the reset ends with T equal to Q and the master closed. The VC clamp is 1/1 um instead of 0.42/4 um, so that its drop no longer steps VC at the release and flips the comparator while V_R is low. The reset then ends 1.49 us after RST at that corner and the first rise comes 0.65 of a period after the pulse. The dead state itself, forced, has no way out but a pulse: the core guide shows that it cannot be reached after a pulse (before the first pulse it can, L3), with a least margin of 2.63 us from a slave opening to the next master opening (ff_hot) after a start from rest.
     - `make check-modes` at tt, ff_hot and fs, 100 C, 1.1 V (every case, the core's reset and the slave's margin in case 1, and the dead state forced with each Q as listed misses). Run once on the netlists of 7372d38 (RST named RSTC in a probe copy), 7 of the 10 cases at fs, 100 C, 1.1 V failed. `make startup-grid` (outside CI) starts all nine kit sections at -20 and 100 C and 1.1 V.
   * - L2
     - f_sigma rose from 0.71% (40 samples, bb76248) to 0.92% (7372d38) of the stretch row's 1% when the comparator gained its second stage.
     - medium
     - None in this change. `make sigma-trace` traces the 0.918% to threshold mismatch, 0.879% in all: the comparator's load pair 0.40% each (its weak-inversion devices count 1.4 times the input pair per mV), the input pair 0.27% each, the I1 and I2 mirrors 0.36% each, the comparator's bias diode 0.17%, and the second stage's trip point only 0.094%. The fix of L1 puts no device in the path of the period. A larger load pair and bias diode would bring it to about 0.71%, for the search.
     - The f_sigma row (40 samples in CI): 0.9179% after the fix against 0.9184% before (`signoff sim signoff/pdro.toml period --schematic --samples 40 --corner tt`). `make sigma-trace` (outside CI), whose input-pair slope agrees with 1/V_R within 4%.

Review of the ready latch
-------------------------

One fresh reviewer had only the start-up race issue, the plan, the core guide's part on the start-up and the dead state, and the cells and sizes of the fix, without this document or the history. It ran probe decks of the block on kit devices, most of them written by the project's own deck builders with only the stimulus changed, and DC sweeps of the flip-flop beside the ready detector. Its decks were not kept in the repository, so their figures are quoted as the review gave them. It also ran, without a failing case: the three gate thresholds on the comparator's output (master below ready below slave at 81 points of nine kit sections, three temperatures and three supplies, least gap 0.110 V, and at least 0.073 V over 100 mismatch draws each of ss_mm at -20 C and fs_mm at 100 C, 1.1 V), starts at fs 60 and 80 C and 1.1 V, fs 100 C and 1.15 V, hh and sf 100 C and 1.1 V (least slave margin 3.16 to 4.76 us), four mismatch seeds at fs_mm, 100 C, 1.1 V (3.16 to 3.27 us), a 20 ns supply ramp, supply steps between 1.1 and 1.8 V and 2 us dips to 0.9 V while running, and t_delay and the kick with and without the detector's load (0.7 ns more, kick 0.115% either way). It did not run f_sigma, the start-up grid, the extracted netlists or dips longer than 2 us.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L3
     - The dead state is reached before the first pulse. At 100 C the bias starts by itself while VDD ramps, and with a 100 us ramp at fs, 100 C and 1.1 or 1.8 V and at ff_hot, and with the modes check's 5 us ramp without a pulse at fs, 100 C, 1.1 V and ff_hot, the core ended with VC at the rail, the comparator low, Q high and the slave low. At tt, 27 C and ss, -20 C the bias stayed off until the pulse. The pulse cleared the state in every case, but the core guide and the modes check's listed misses said that the state could not be reached, and case 5 passed without saying where it ended.
     - medium
     - The core guide and the listed misses now say that the state cannot be reached after a pulse and can be before it, which the plan's modes table allows (the core is undefined until ST_UP is pulsed once VDD is up). Case 5 of the modes check prints whether its run ends in the dead state. No circuit change: a watchdog that resets the core when the comparator's output stays low for longer than a period would remove the dead end, and is not built.
     - `make check-modes`, case 5 at tt, ff_hot and fs, 100 C, 1.1 V (ends in the dead state at ff_hot and fs, at rest at tt), and the forced dead state of case 8 as listed misses.
   * - L4
     - The ready detector's 0.84/0.35 um lvt pfet leaks at ff, 100 C and 1.8 V. The current bench at ff_hot gave 11.20 uA with the fix against 8.88 uA with the detector, the ready latch and the RSTC inverter taken out of a copy, and the detector's pfet averaged 1,229 nA, about half of it off-state leakage (519 nA with the comparator's output at VDD). At tt the same parts cost 0.08 uA (3.926 against 3.847 uA). This repeats K5.
     - low
     - None in this change: the current row is stated at tt only, where the block keeps 5 uA. A longer detector pfet, or a detector that turns off once RDY is set, would remove it, with the ready threshold checked again at every section.
     - The idd row at tt. ff_hot has no current row.
   * - L5
     - Two figures predate the fix: the README's 3.85 uA at tt (the fixed block gives 3.926 uA) and the crossings table's row at ll, -20 C, 1.1 V (143.6 ns and 172.81 kHz, against 144.34 ns and 172.779 kHz with the detector's load).
     - low
     - The README and the core guide's crossings table are taken again from runs of the fixed block.
     - `signoff sim signoff/pdro.toml current --schematic --samples 0 --corner tt` and `make crossings`.

Findings on the trim structure
------------------------------

S6 and T1 carry the ids that the plan's own review gave them. U1 to U3 were found while the composite resistor was rebuilt on S6's structure, in DC probe decks of its elements on kit devices (every resistor and switch a kit device, ideal PTAT sources for I1 and the two regulator feeds, the regulators' diodes from the kit). The probe decks were not kept in the repository, so their figures are quoted as they ran. The rebuilt cell's figures come from the benches named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S6
     - A res_high_po body and one switch array cannot meet the temperature row. Both R_ON of a switch with a negative TC and res_high_po bow upwards over temperature in this kit's models, so cancelling the first-order TC leaves a bow. In the plan's study no sizing of 1,584 switch and regulator pairs did better than 1.57% from the 27 C value with a constant I1, or 0.79% with a PTAT I1. The landed cell, with identical units in parallel, trimmed only about 60 ppm/K over its whole code range.
     - high
     - pdro_rcomp is rebuilt as three elements: the body, a PSA of series stacks of one unit spanning about 3:1 in conductance, and a correction device in weak inversion on its own gate regulator VGB, which carries the negative TC (U4) and bends R down at the hot end. The best code of every corner leaves R within 0.032% (ss_cold) to 0.325% (sf) of its 27 C value.
     - Row rcomp_best_dev (at most 0.5% at every corner, `signoff sim signoff/pdro.toml rcomp_best --schematic`, and the extracted netlist in sign-off). `make best-code` (outside CI) compares the bench's code at tt with every code.
   * - T1
     - The composite TC check predicted R from two elements, the body in series with the switch at the full I1. With the correction device the switch carries only part of I1, and the correction device's equivalent resistance has a TC of about -21,000 to -33,000 ppm/K. In the plan's probe at code 0 the prediction gave -270 against -912 ppm/K measured at tt, ratios of 2.4 to 11.3 at ss, ff and sf with a constant test current, and the opposite sign at every corner with a PTAT one, so the check would fail a correct design and could no longer show that the tc2 fault changes its verdict.
     - high
     - The check fits the correction device as a third element (V_X / I_c at the check code's 27 C node voltage), fits the switch at its own share of the current, and predicts the body in series with the switch and the correction in parallel, at codes 0, 255 and the default code.
     - `make check-composite` and the fault tc2_sign_flip in signoff/pdro.toml.
   * - U1
     - The plan's unit (0.42/1 um, g0 a stack of 4, bit 0 a stack of 512) needs 1,028 switch units, which breaks the block's budget of 690 device instances (C3). One long device per unit of the stacks does not behave like the stack. With one 0.42/4 um device as the unit (256 units), the best code at ss and fs fell below code 0 (0.72% and 0.84% left at code 0). With 0.42/6 um and the plan's 4 x 2/0.15 um correction the best codes were 34 to 146, but R bowed downwards: 0.40% at tt, 0.56% at ss and 0.63% at fs. Two or three correction devices left the same bow (0.39 to 0.58%), so the short correction device bends too hard for the long unit. The plan's own stacks, run in the same probe at tt, gave code 73 and 0.187%, with R 586.81, 585.80 and 586.90 kOhm at -20, 27 and 100 C, which reproduces the plan's study.
     - medium
     - The unit became 0.42/6 um (256 units, g0 one unit, bit k a stack of 128/2^k) and the correction device 4 x 2/0.25 um, with ideal PTAT feeds. In the probe the correction length moved the worst deviation at tt, ss and fs from 0.40 to 0.63% (0.15 um) to 0.10 to 0.26% (0.20 um), 0.02 to 0.12% (0.25 um) and 0.17 to 0.31% (0.30 um). Q1 then moved both, to 0.42/7 um and 2/0.35 um, for the bias cell's own currents, and Q6 to sixteen correction devices. The longer device also sits further from the weak-inversion model's minimum length.
     - Row rcomp_best_dev at every corner. R and its first-order TC were monotonic in the code at all 256 codes at tt, ss, ff, sf, fs, ss_cold and ff_hot in the probe, by summation of the element currents.
   * - U2
     - With the plan's body (two strings of 24 segments of 40 um) and the new PSA, V_R at code 0 and 100 C reached 0.474 V at ss_cold (high resistor set) in the probe, above the 0.45 V of row rcomp_vr_code0.
     - medium
     - Two strings of 22 segments. With the sizes of Q1 and Q6 the best codes are 72 to 79 at every corner.
     - Rows rcomp_vr_code0 and rcomp_vr_code255: 0.419 V and 0.358 V at ss_cold, 100 C with the final sizes (`signoff sim signoff/pdro.toml rcomp_vr --schematic`).
   * - U3
     - The plan feeds the VGB diode (2/2 um) with a PTAT 62.5 nA, a quarter of a mirror unit of the bias cell, which its array of equal units cannot give without a narrower device that breaks the common-centroid pattern.
     - low
     - The spare column of the mirror array, kept for this feed, becomes a whole unit with its cascode, into 2/2 um diodes in parallel (four at first, sixteen after Q6). The feed costs 0.19 uA more than the plan's: I_DD at tt rose from 3.93 to 4.18 uA against the 5 uA row.
     - Row idd on the block (`signoff sim signoff/pdro.toml current --schematic --samples 0 --corner tt`).
   * - U4
     - The plan takes the negative TC from R_ON of the switches in moderate inversion. In the rebuilt cell R_ON rises with temperature: g0 at 1 mV gave +686 to +757 ppm/K over the corners (`make characterise`), and at their share of 0.5 uA at tt the switches gave +555 ppm/K at code 0 and +692 ppm/K at code 255 (`make check-composite`). Equation (8) with the switches as the negative element then has no solution, and a guide that explains the trim by R_ON's TC is wrong.
     - medium
     - The negative TC comes from the correction device, whose V_X / I_c has a TC of about -13,000 ppm/K at tt. The code sets the switches' share of I1 and so the shunt's TC, from about -2,080 ppm/K at code 0 to -1,020 ppm/K at code 255 (the composite check guide). The composite check prints equation (8) for the body against the switches and against the shunt, and the cell guide explains the trim by the shunt.
     - `make check-composite` (element TCs and both forms of equation (8) at codes 0, 255 and the best tt code).

Review of the rebuilt composite resistor
----------------------------------------

One fresh reviewer had only the composite resistor issue, the plan, and the cells, sizes, benches and rows of the rebuild as it stood with the 0.42/6 um unit, the 4 x 2/0.25 um correction device and ideal PTAT feeds in the cell's benches, without this document, the cell guide or the history. It ran the cell's benches through `signoff sim` at the five sign-off corners (every row passed) and its own decks that sweep every code from -20 to 100 C in 1 C steps, fed either as the benches feed the cell or by the bias cell's own currents, replayed or from pdro_bias itself. Its decks were not kept in the repository, so their figures are quoted as the review gave them. It did not run layout, extraction, the composite check, the tc2 fault, mismatch with the bias cell or at corners other than tt, or switching transients.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With the bias cell's own currents the best code left R 0.63% from its 27 C value at fs (code 4) and 0.54% at ss (code 9), above the 0.5% of row rcomp_best_dev. I_B is ln 8 V_T / R_B with R_B of res_high_po, so I1 and the gate feeds rise less than PTAT: at tt I1 was 1.095 times the bench's PTAT source at -20 C and 0.928 times it at 100 C. The bow was symmetric, so no code could remove it, and at fs code 0 left almost no trim range. The cell's benches fed ideal PTAT sources and showed only themselves.
     - high
     - rcomp_best takes I1 and both gate feeds from pdro_bias (with pdro_startup, ST_UP low), as in the block, and prints no figure when I1 falls below 0.3 uA at any point. The unit became 0.42/7 um and the correction device 2/0.35 um, found in DC probes of the elements fed by the bias cell: 0.42/6 um with 0.25 um left 0.43% at tt and 0.63% at fs, 0.30 um 0.15% and 0.38%, 0.35 um 0.07% and 0.22%, and 0.42/7 um with 0.35 um moved the best codes from about 25 to about 45, away from code 0. With the final sizes the bench gives 0.078% (ss_cold) to 0.448% (sf). rcomp_vr keeps its ideal PTAT I1, which at 100 C is about 20% above the bias cell's and so bounds V_R from above.
     - Row rcomp_best_dev at every corner (`signoff sim signoff/pdro.toml rcomp_best --schematic`, and the extracted netlist in sign-off). `make best-code` at tt.
   * - Q2
     - The VGA feed loses headroom at 1.1 V. VGA sits at 0.74 to 0.84 V, and at fs and 100 C the feed's current fell 3.6% from 1.8 to 1.1 V, which moved R by +0.27% at 27 C and +0.84% at 100 C (code 4 of the earlier sizes), against the supply budget's 0.05% for the regulated gates.
     - medium
     - None in this change. The supply bench of the block measures f_supply, which stays pending. A lower VGA (a wider or shorter diode) or a feed without the four-device stack would keep the feed saturated, and moves the trim, so it is for the search.
     - Row f_supply (pending, no supply bench yet).
   * - Q3
     - R is two to three times more sensitive to VGB than the plan says: -0.15 to -0.27%/mV at code 21 and -0.11 to -0.19%/mV at code 62 over -20 to 100 C, against -0.03 to -0.08%/mV. The plan's sensitivity to VGA held (-0.08 to -0.18%/mV).
     - medium
     - The threshold mismatch of the correction devices against their diodes is what this sensitivity turns into a spread of f, so Q6 gives both sides four times the gate area. The sensitivity itself is for the search's constraint.
     - `make sigma-trace` (Q6).
   * - Q4
     - Over twelve mismatch samples at tt with ideal feeds, sigma of R at code 62 was 0.578% against the plan's 0.30%. R was not monotonic from code 127 to 128 in one sample (+0.85 LSB), and its TC not from 127 to 128 or 63 to 64 in four, because bit 7 and g0 are single 0.42/6 um units. Re-trimmed, the samples' best codes were 53 to 78 with at most 0.218% left, and the bench's pick matched every-code's in all twelve.
     - medium
     - None in this change. Drawing g0 and the upper bits from several units in series and parallel, or a redundant bit, would keep the steps monotonic under mismatch, and the search carries the monotonicity and Pelgrom constraints (design review D10).
     - elk:part:search in signoff/pending.
   * - Q5
     - rcomp_vg held VGA at 0.7 V and VGB at 0.45 V, below the regulators' highest outputs (0.832 V and 0.464 V at fs). At 0.85 and 0.47 V the VGA load stayed under 0.18 nA. The VGB rows read exactly 0, because only gates hang on VGB and the kit's model has no DC gate current, so they can fail only on a wiring fault.
     - low
     - rcomp_vg holds VGA at 0.85 V and VGB at 0.47 V, and the rows say what the VGB rows can catch.
     - Rows rcomp_vg_load_code0 and _code255 (at most 0.18 nA) and rcomp_vgb_load_code0 and _code255.
   * - Q6
     - f_sigma, a stretch row of 1%, rose from 0.92% to 1.58% (40 samples at tt in a clean-clone CI run on the sizes that the review saw), and it is 1.56% on the final sizes at code 79 (`signoff sim signoff/pdro.toml period --schematic --samples 40 --corner tt`), with the 40 samples from 132.6 to 141.1 kHz against the f_mismatch row's 117 to 143 kHz. The threshold trace at code 79 names the new terms: the correction devices 0.427% (-0.262% of f per mV), the VGB diodes 0.177%, the VGA diode 0.150% and g0 0.142%, beside the comparator's 0.28 to 0.42% per device group and the mirrors' 0.36 to 0.40%, 1.051% in all. The rest of the 40-sample figure is not traced: resistors, capacitors, the bias core and its R_B are not in the trace, and the composite's R now depends on the level of I_B through the gate feeds.
     - medium
     - Sixteen correction devices and sixteen VGB diodes in place of four each, at the same sizes, so that the mismatch between the two sides averages over four times the gate area. It moved the best codes from about 45 to 72 to 79 and left sf at 0.448% of row rcomp_best_dev, and f_sigma stayed above 1.5%, so the untraced rest dominates. That rest, and C1 + C2 for 130 kHz at tt (f is 135.57 kHz at code 79), are for the search.
     - The f_sigma row (stretch) in CI, and `make sigma-trace` with the groups of pdro_rcomp, pdro_vreg and the gate feeds.

Settling of the switch gates
----------------------------

Found by the block's benches on the final sizes of the composite resistor, at the default code 79.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q7
     - At ss_cold the period bench prints no frequency: periods 4 to 7 fell from 9.502 to 9.391 us, 1.2% apart, against the bench's 1%. In the modes check at fs, 100 C and 1.1 V the first rise after a start from rest came 0.73 of a period after the pulse, where it came 0.65 before the rebuild. The start-up bench gives 61.2 us at ss_cold (20.1 to 26.7 us at the other corners), where the earlier sizes gave 12.4 to 20.2 us. At code 79 the gates of 714 um2 of switch units hang on VGA, about 6 pF by hand at about 8.4 fF/um2 for the 4.1 nm gate oxide, and the 0.25 uA feed charges them to about 0.75 V in about 18 us at 27 C and more slowly at -20 C, where I_B is lower. Until VGA settles R falls and f rises.
     - medium
     - None in this change. The start-up row holds (61.2 us against 100 us) and f_corners is a stretch row. A VGA precharge while ST_UP is high, a stronger feed with a wider diode, or fewer gates on VGA would shorten it, each with its own effect on the trim.
     - The startup bench at every corner (`signoff sim signoff/pdro.toml startup --schematic`), f_corners at ss_cold, which prints no value, `make startup-grid` (ss, -20 C, 1.1 V is a listed miss) and `make check-modes`, where the first rise after the pulse comes 0.73 of a period after it at fs, 100 C, 1.1 V in cases 1, 6 and both of 7, against the check's 0.3 to 0.7, and those four are listed misses.

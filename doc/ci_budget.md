# CI budget

CI must end within 60 minutes on 8 cores and must also land on a machine of 2 cores, so its budget is CPU time: about 220 CPU-minutes for the whole plan, which is 110 minutes on 2 cores. Every simulation runs with one thread. `make test` runs the unit tests (on `JOBS` pytest workers, all cores by default), the characterisation check, the composite, decomposition and modes checks and sign-off side by side, `JOBS` at a time, so that their runs share the cores; the resistance table extracts pdro_rcomp in sign-off's folder and runs after it.

## Measured run

The steps of `make test` were timed one after another on a clean clone of e9211b8 with an empty HOME, on a machine of 8 cores, with `/usr/bin/time` around each make target (a script outside the repository). CPU is user plus system time of the step and all its children. Each step used its own workers: 8 pytest workers, 2 characterisation runs, 8 modes runs and sign-off's own.

| Step | Wall (s) | CPU (s) |
|---|---:|---:|
| Python environment (`make setup`) | 16 | 16 |
| unit tests (`make unit`, 511 tests on 8 workers) | 81 | 104 |
| characterisation check | 105 | 171 |
| composite check | 36 | 36 |
| decomposition check | 52 | 101 |
| modes check (16 runs, 8 at a time) | 87 | 582 |
| netlist and layout | 5 | 5 |
| `signoff run signoff/pdro.toml` | 317 | 1,857 |
| resistance table | 17 | 18 |
| total, one step after another | 716 (11.9 min) | 2,890 (48 CPU-min) |

Within sign-off, its spec check took 232 s of wall time and its faults check 79 s. DRC, LVS and extraction of the six laid-out cells took 13 s. The whole of .ci/run, which runs these steps side by side, is timed below (CI run). On 2 cores the same work needs at least 24 minutes, since it is 48 CPU-minutes. This is an estimate from the 8-core run, not a run on 2 cores.

Since that run the decomposition check runs each core bench once: wrapped with the raw file that the project's runner asks for, ngspice ran a bench's .tran card a second time after the control section, so the check took 101 s of CPU there and 45 s after the change (`make check-decomposition` alone). The core bench also runs on until its sixth CLK rise, where it stopped at 65 us before.

Before, on a clean clone of ca68f46, the same steps took 980 s and 75 CPU-minutes, with the bench windows of that time (the 5th to the 9th CLK rise, and a start-up window from 250 us) and reltol = 1e-4. With the six-NAND flip-flop and a 1 ns step limit, .ci/run took 3,028 s and 298 CPU-minutes (design review C1).

## CI run

`.ci/run` on a clean clone of 984121c (the composite resistor's rebuild), with an empty HOME and a bare environment (`env -i` with PATH, PDK_ROOT and an empty HOME only), on 8 cores and an otherwise idle machine, under `/usr/bin/time`: 1,100 s of wall time (18.3 minutes) and 127 CPU-minutes (user 7,567 s, sys 68 s). It failed only in the modes check, where four runs at fs, 100 C and 1.1 V gave a late first rise (design review Q7); those runs are listed misses since, and the runs themselves are the same. The unit tests (755) took 360 s of wall time, sign-off's spec check 951 s and its faults check 122 s. Against the run of 1ae2061 (84 CPU-minutes on a loaded machine) it adds the rcomp_best bench at five corners with the bias cell in each operating point, the characterisation's element sweeps and direct codes, the composite check's third code, and 87 more unit tests, and every block transient carries 23 more instances. On 2 cores it needs at least 64 minutes, an estimate from its CPU time, not a run on 2 cores. The added CPU time was not broken down by step in this run. The projection below predates it and undercounts today's checks: with 127 CPU-minutes measured now, the benches that the plan still adds (tempco, supply, jitter and bias) must fit in about 93 CPU-minutes for the whole to stay within 220.

The run of 1ae2061 (the ready latch) took 1,148 s and 84 CPU-minutes while up to nine probe runs and a reviewer's transients shared the machine (load average up to 34).

## Cost of each bench

CPU seconds for one run on the schematic with Gear, trtol = 1, reltol = 3e-4 and a 100 ns step limit, the benches' setting before design review C6, with the number of runs in one CI run. The benches' present setting (reltol = 1e-4, 20 ns) cost about the same in `make solver-sweep` (42 s against 41 s for the period bench at tt, 27 s against 27 s at ff_hot, and 33 s against 39 s for the core bench, eight runs at a time). The CI run below was timed with the setting before. The CPU time of a run grows with the number of runs beside it: the period bench at tt took 36 s alone, 34 s with 8 runs at a time (`make solver-sweep`), and 55 s on average over the five corners with 21 runs at once on 8 cores.

| Bench | CPU per run (s) | How measured | Runs in CI | Where |
|---|---:|---|---:|---|
| period (block, to the 8th CLK rise) | 36 | alone at tt, `signoff sim signoff/pdro.toml period --schematic --samples 0 --corner tt` | 45: 5 corners and 40 mismatch samples | sign-off |
| startup (block, to about 150 us) | 65 | mean of the five corners, 8 runs at a time | 5 | sign-off |
| current (block) | 31 | tt, 8 runs at a time | 1 | sign-off |
| current_split (block) | 54 | mean of the five corners, 21 runs at a time | 0 | `signoff sim` only |
| core_period (core, to the 6th CLK rise after 40 us) | 32 | alone at tt, a probe of the bench with the project's runner | 7: 5 corners for the kick row, and 2 in the decomposition check | sign-off and `make check-decomposition` |
| modes (block, one case) | 36 | `make check-modes`, 582 s for 16 runs, 8 at a time, before the dead-state cases; a dead-state case runs to 150 us, the longest of the check | 30: 24 normal cases and 6 dead-state cases at tt, ff_hot and fs, 100 C, 1.1 V | `make check-modes` |
| comp_headroom, rcomp_tc, rcomp_vg, rcomp_vr (DC) | under 1 | | 40 | sign-off |
| rcomp_best (DC with the bias cell, bisection and neighbours, about 40 operating points) | 37 | at tt, the deck that `signoff sim` wrote, run alone by ngspice in the kit's compatibility mode on the schematic (wall time of its one thread) | 5 | sign-off |

These costs overstate the sign-off step by 14%: 45 period runs at 36 s, 5 start-up runs at 65 s, the current run, the DC runs, DRC, LVS, extraction and the faults check's 79 s add up to 2,108 s against the 1,857 s measured. The period runs in sign-off therefore took about 30 s each on average.

The extracted netlist is slower. The core bench with the extracted pdro_comp, pdro_ff and pdro_rcomp (`signoff sim signoff/pdro.toml core_period --corner tt`, capacitance only, pdro_core itself still schematic) took 34.1 s of CPU against 31.6 s on the schematic, a factor of 1.08, in a run with the earlier flip-flop and bench setting. The projection below uses 1.08 for every block transient on the extracted netlist, which the block's own layout will have to confirm.

## Device instances

The block has 642 device instances in schematic: 356 in pdro_rcomp (308 MOSFETs and 48 resistor segments, with 256 switch units in series stacks and 16 correction devices), 77 in pdro_comp (16 of them dummies), 72 in pdro_bias, 44 in pdro_ff, 41 in pdro_startup, 35 in pdro_core (15 of them the ready latch of design review L1) and 17 in pdro_vreg. The probe below was run at 584, before the comparator's second stage, its dummies and two more C3 units. A probe of the period deck at tt run to 70 us (three runs at a time, with the bench setting before this one, trtol = 1 and reltol = 1e-4; decks not kept in the repository) split each switch unit into a stack of two and then four devices in series:

| Switch units as | Instances | CPU (s) | Against today |
|---|---:|---:|---:|
| one device each (at the probe) | 584 | 48.9 | 1.00 |
| stacks of two | 840 | 80.5 | 1.65 |
| stacks of four | 1,352 | 166.7 | 3.41 |

The number of time steps stayed the same (6,864, 6,859 and 6,852 accepted), so the cost is per step, and it grows faster than the count: 0.12 s per added instance up to 840 and 0.15 s beyond. The cost of a block transient therefore goes about as the count to the power 1.4.

The budget: in the projection below the block's transients (period, current, start-up, tempco, supply, jitter, the modes check and the core runs) take about 156 of 185 CPU-minutes (147 of 176 before the modes check's dead-state and fs cases). For the whole plan to stay within 220 CPU-minutes they may cost at most 1.22 times today's, which at 0.15 s per added instance allows about 70 instances more than the 619 before the composite's rebuild, which now takes 23 of them. **The block's budget is 690 device instances.** The trim structure of the plan, with bit k as a stack of 512/2^k units of 0.42/1 um and g0 as a stack of 4, has about 1,030 switch units, which would put the block near the stacks-of-four probe, at 3.4 times today's transient cost. The rebuilt composite resistor therefore draws its stacks with a quarter as many devices, each of 0.42/7 um, so that bit k is a stack of 128/2^k devices and the array keeps 256 (design review U1, which also shows why the correction device had to change with it). This budget counts instances in the schematic; the extracted netlist adds parasitic capacitors, whose cost the factor of 1.08 holds.

## Projection of the whole plan

| CI step | Runs | CPU (min) | Source |
|---|---:|---:|---|
| install, unit tests, characterisation, composite, decomposition and modes checks | | 26 | measured above, plus the modes check's 14 new runs at 36 s each, an estimate |
| netlist, layout, DRC, LVS and extraction of the whole block | | 15 | the plan's figure, not measured: the block has no layout yet |
| period at 5 corners and 40 mismatch samples | 45 | 29 | 45 x 36 s x 1.08 |
| current at tt | 1 | 1 | 31 s x 1.08 |
| start-up at 5 corners | 5 | 6 | 65 s x 1.08 |
| core bench at 5 corners, for the kick row | 5 | 3 | 32 s x 1.08 |
| tempco, at most 22 transients per corner | 110 | 71 | each as a period run, 36 s x 1.08 |
| supply, 6 voltages at 5 corners | 30 | 19 | each as a period run |
| jitter | 5 | 6 | twice a period run each, an estimate |
| bias over temperature | 5 | 1 | a DC run each, an estimate |
| faults, each running only the check it names | 4 | 8 | the tc2 fault took 79 s; the others are estimated at 2 min each |
| total | | 185 | |

185 CPU-minutes is about 93 minutes on 2 cores if both stay busy, inside 110, and about 23 minutes of computing on 8 cores, inside 60. Counting a period run at 36 s is about 18% above what sign-off's period runs took in the measured run. The tempco bench is still the largest item: stepping the code within one run after the block has settled, as the plan asks, would cost less than a new run per code, and it is not built yet. Each later issue that adds a run updates this table.

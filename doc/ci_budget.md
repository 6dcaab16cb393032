# CI budget

CI must end within 60 minutes on 8 cores and must also land on a machine of 2 cores, so its budget is CPU time: about 220 CPU-minutes for the whole plan, which is 110 minutes on 2 cores. Every simulation runs with one thread, so on a busy machine the CPU time of a run stays close to what it is alone.

## Measured run

The steps of `make test`, which .ci/run calls, were timed one after another on a clean clone of ca68f46 with an empty HOME, on a machine of 8 cores, with `/usr/bin/time` around each make target (a script outside the repository). CPU is user plus system time of the step and all its children.

| Step | Wall (s) | CPU (s) |
|---|---:|---:|
| Python environment (`make setup`) | 17 | 16 |
| unit tests (`make unit`, 503 tests) | 92 | 92 |
| characterisation check | 104 | 173 |
| composite check | 36 | 36 |
| decomposition check | 61 | 119 |
| modes check (16 runs, 8 at a time) | 124 | 829 |
| netlist and layout | 6 | 6 |
| `signoff run signoff/pdro.toml` | 530 | 3,219 |
| resistance table | 12 | 12 |
| total | 980 (16.3 min) | 4,501 (75 CPU-min) |

Within sign-off, its spec check took 457 s of wall time and its faults check 73 s. DRC, LVS and extraction of the six laid-out cells took 16 s. On 2 cores the same work needs at least 38 minutes, since it is 75 CPU-minutes, and about 40 minutes once the steps that run on one core (about 3 minutes of them) are counted. This is an estimate from the 8-core run, not a run on 2 cores.

With the six-NAND flip-flop and a 1 ns step limit, .ci/run took 3,028 s and 298 CPU-minutes on 8 cores (design review C1).

## Cost of each bench

CPU seconds for one run on the schematic with Gear, trtol = 1, reltol = 1e-4 and a 100 ns step limit, from `signoff sim signoff/pdro.toml BENCH --schematic --samples 0` at the five corners (the mean of the five, except where a corner is named), with the number of runs in one CI run.

| Bench | CPU per run (s) | Runs in CI | Where |
|---|---:|---:|---|
| period (block, to the 9th CLK rise) | 41 (45 at tt) | 45: 5 corners and 40 mismatch samples | sign-off |
| startup (block, to at least 300 us) | 182 | 5 | sign-off |
| current (block) | 45 | 1 | sign-off |
| current_split (block) | 61 | 0 | `signoff sim` only |
| core_period (core) | 22 | 0, and 2 in the decomposition check | `signoff sim` only |
| modes (block, one case) | 52 | 16 | `make check-modes` |
| comp_headroom, rcomp_tc, rcomp_vg, rcomp_vr (DC) | under 1 | 40 | sign-off |

The extracted netlist is slower. The core bench with the extracted pdro_comp, pdro_ff and pdro_rcomp (`signoff sim signoff/pdro.toml core_period --corner tt`, capacitance only, pdro_core itself still schematic) took 34.1 s of CPU against 31.6 s on the schematic, a factor of 1.08 that includes sign-off's own work around the run. The projection below uses 1.08 for every block transient on the extracted netlist, which the block's own layout will have to confirm.

## Projection of the whole plan

| CI step | Runs | CPU (min) | Source |
|---|---:|---:|---|
| install, unit tests, characterisation, composite, decomposition and modes checks | 18 | 21 | measured above |
| netlist, layout, DRC, LVS and extraction of the whole block | | 15 | the plan's figure, not measured: the block has no layout yet |
| period at 5 corners and 40 mismatch samples | 45 | 35 | 45 x 43 s x 1.08 |
| current at tt | 1 | 1 | 45 s x 1.08 |
| start-up at 5 corners | 5 | 16 | 182 s x 1.08 |
| tempco, at most 22 transients per corner | 110 | 85 | each as a period run, 43 s x 1.08 |
| supply, 6 voltages at 5 corners | 30 | 23 | each as a period run |
| jitter | 5 | 8 | twice a period run each, an estimate |
| bias over temperature | 5 | 1 | a DC run each, an estimate |
| faults, each running only the check it names | 4 | 8 | the tc2 fault took 73 s; the others are estimated at 2 min each |
| total | | 213 | |

213 CPU-minutes is about 107 minutes on 2 cores if both stay busy, inside 110, and about 27 minutes of computing on 8 cores, inside 60. The margin on 2 cores is small. The tempco bench is the largest item: stepping the code within one run after the block has settled, as the plan asks, costs less than a new run per code, and the start-up bench could judge its start-up against periods after 100 us, the row's limit, instead of 250 to 300 us, which would save about 10 CPU-minutes. Neither is built yet.

A change that adds runs updates this table.

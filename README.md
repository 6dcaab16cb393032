# elk-trim

elk-trim sizes, lays out and signs off a trimmed relaxation-oscillator frequency reference (PDRO) on SKY130. The block gives a crystal-less 130 kHz wake-up clock for a wireless-sensor SoC from a 1.1 to 1.8 V supply, and an 8-bit programmable switch array (PSA) trims its temperature coefficient. The oscillator charges two interleaved capacitors from a current I2 and compares the ramp with V_R = I1 R, where R is a composite resistor that ends in the PSA.

The whole block (pdro) exists in schematic: the composite resistor pdro_rcomp, the oscillator core pdro_core with its comparator pdro_comp and flip-flop pdro_ff, the bias cell pdro_bias, the gate regulators pdro_vreg and the start-up circuit pdro_startup. Every sub-cell but pdro_core is laid out and clean in DRC and LVS. The block's benches (period, current and start-up), the core bench and the modes check run on the schematic in CI, with the device characterisation and the hand equations. The block's own layout and the rest of the plan are listed in signoff/pending. The block guide, doc/block.md, gives its design and figures.

## Getting started

On a fresh machine two commands do all set-up and run everything:

    make        # netlist, layout, then the full sign-off
    make test   # unit tests, own checks, the same as make, then the resistance table

The build needs these tools on PATH, and the SKY130 PDK (sky130A) under PDK_ROOT:

| Tool | Used for |
|---|---|
| /usr/bin/python3 (3.11 or later, with setuptools) | the elk-trim package, installed from the checkout into a virtual environment that `make` creates, with numpy, spicelib, pytest and pytest-xdist from PyPI |
| magic | the layout, from Magic Tcl that elk-trim writes |
| netgen, klayout | LVS and DRC, called by `signoff` |
| ngspice | the benches and the resistance table |
| signoff | the project's sign-off |

`signoff run signoff/pdro.toml` judges the block. Only a last line of SIGNOFF PASS is signed off. While rows of signoff/pending are open the last line reads SIGNOFF OPEN, which is not a sign-off.

## The block

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.1 to 1.8 V, 1.2 V nominal |
| VSS | ground | |
| ST_UP | input | one-shot start pulse from the system, at least 2 us high, low in normal operation |
| D[7:0] | input | trim code at VDD level, static |
| CLK | output | 130 kHz clock, buffered flip-flop output |

The block is made of pdro_core (comparator, flip-flop, switches and capacitors), pdro_rcomp, pdro_bias (current reference and mirrors), pdro_vreg (the gate regulators of the composite resistor) and pdro_startup. The limits that it must meet are the specification's, in signoff/pdro.limits.toml.

## The composite resistor

pdro_rcomp is a res_high_po_0p35 body in series with a shunt of two parts: the programmable switch array on VGA, stacks of one 0.42/7 um nfet_01v8_lvt unit whose conductance the code sets, and sixteen 2/0.35 um correction devices on VGB in weak inversion, which give the negative TC and bend R down at the hot end.

| Port | Direction | Function |
|---|---|---|
| RTOP | inout | top of the composite resistor, the V_R node |
| VGA | input | switch gate voltage from pdro_vreg, 0.73 to 0.80 V at tt over -20 to 100 C |
| VGB | input | correction gate voltage from pdro_vreg, 0.38 to 0.29 V at tt over -20 to 100 C |
| D[7:0] | input | trim code at VDD level, D[7] is the most significant bit |
| VDD | supply | first inverter of each gate driver, and the drivers' n-well |
| VSS | ground | switch and correction sources, resistor bodies and guard rings |

The cell guide, doc/rcomp.md, gives its design, devices, layout and figures, and the composite check guide, doc/composite.md, the TC of each element.

## Current state

| Item | State | Run |
|---|---|---|
| pdro_rcomp, pdro_comp, pdro_ff, pdro_bias, pdro_vreg, pdro_startup | DRC and LVS clean | `signoff run signoff/pdro.toml` |
| pdro_rcomp, best code of each corner, fed by the bias cell | codes 72 to 79, R within 0.078% (ss_cold) to 0.448% (sf) of its 27 C value over -20 to 100 C, the own row asks at most 0.5% | `signoff sim signoff/pdro.toml rcomp_best --schematic`; 0.079 to 0.444% on the extracted netlist in the sign-off run of `.ci/run` on 984121c |
| the bench's best code against every code at tt | the same code | `make best-code` |
| V_R at codes 0 and 255 with a PTAT I1 | at most 0.419 V (ss_cold, 100 C, code 0), the own rows ask at most 0.45 V | `signoff sim signoff/pdro.toml rcomp_vr --schematic` |
| pdro_rcomp TC at a constant 0.5 uA | -1,819 to -1,333 ppm/K at code 0 and +147 to +183 ppm/K at code 255 over the corners, the body +529.6 to +529.7 ppm/K | `signoff sim signoff/pdro.toml rcomp_tc --schematic` |
| current between pdro_rcomp and VGA or VGB | at most 0.18 nA, the own rows ask at most 1 nA | `signoff sim signoff/pdro.toml rcomp_vg --schematic` |
| element currents and codes by summation | within 0.03% of a direct simulation at codes 0, 1, 128 and 255 at every corner and temperature | `make characterise` |
| composite TC from its three elements | agrees in sign and within a factor of 2 at codes 0, 255 and 79 | `make check-composite` |
| pdro_core at tt, 27 C, 1.2 V, code 128 | 141.75 kHz, duty cycle 50.00%, 2 t_delay 4.1% of the period; 112.9 to 184.2 kHz over the corners | `signoff sim signoff/pdro.toml core_period --schematic` |
| V_R at the comparator's decision against its mean | 0.066 to 0.116% over the corners, the own row asks at most 0.5% | same |
| pdro on the schematic, f at the default code 79 | 135.57 kHz at tt, 133.44 to 178.45 kHz at the other corners but ss_cold, where the period bench prints no figure while the switch gates settle (design review Q7), the row asks 117 to 143 kHz at tt | `signoff sim signoff/pdro.toml period --schematic --samples 0` |
| pdro on the schematic, supply current | 4.19 uA at tt, the row asks at most 5 uA | `signoff sim signoff/pdro.toml current --schematic --samples 0` |
| pdro on the schematic, start-up time | 20.1 to 61.2 us over the corners, the longest at ss_cold (design review Q7), from the end of the ST_UP pulse to the first period after which every period lies within 1% of the settled one. The row asks at most 100 us | `signoff sim signoff/pdro.toml startup --schematic` |
| pdro modes (ST_UP cases of the plan and the forced dead state) | 20 of 30 runs pass at tt, ff_hot and fs, 100 C, 1.1 V, and 10 are listed misses. The forced dead state, which only a pulse leaves, is a listed miss at all three; it cannot be reached after a pulse, and can be before the first one (design review L3). At fs, 100 C, 1.1 V the first rise after a pulse comes 0.73 of a period late in four cases while the switch gates settle (design review Q7) | `make check-modes` |
| the block's layout | not drawn, so every row of the specification is pending | |

The resistance between RTOP and VSS at 27 C and tt, with the gates from their diodes at PTAT feeds and 0.5 uA into RTOP, from `make rcomp-table` on the extracted netlist. The hand value adds the kit's res_high_po_0p35 equation for every segment to the switch node's voltage over I1, where the node is solved, as the characterisation solves it, from the simulated current of one switch unit and one correction device at the characterisation's node voltages.

| Code | Simulated (kOhm) | Hand (kOhm) | Difference |
|---:|---:|---:|---:|
| 0 | 626.88 | 627.49 | -0.10% |
| 1 | 625.34 | 625.92 | -0.09% |
| 128 | 536.61 | 537.38 | -0.14% |
| 255 | 509.89 | 510.52 | -0.12% |

The same table is written to doc/rcomp_table.md on every run.

## Commands

| Command | What it does |
|---|---|
| `make netlist` | checks spec/pdro.toml and writes a netlist of every cell into build/netlist from cells/ and design/pdro.sizing.toml, and the default trim code that the block's benches include |
| `make layout` | writes the Magic Tcl of every laid-out cell into build/layout and runs Magic into its .mag and .gds |
| `make signoff` | draws the layout, then runs `signoff run signoff/pdro.toml` |
| `make extract` | writes build/extracted/pdro_rcomp.spice |
| `make rcomp-table` | simulates the extracted pdro_rcomp at codes 0, 1, 128 and 255 against the hand value, and fails beyond 5% |
| `make characterise` | characterises every candidate device at every corner over temperature into design/characterisation.csv, and compares it with the model cards, equation (5) and direct code simulations |
| `make characterise-check` | runs the characterisation and fails unless design/characterisation.csv is reproduced |
| `make check-composite` | characterises the elements at tt again and checks the TC of the assembled pdro_rcomp at codes 0, 255 and the default code against the body in series with the switches and the correction in parallel |
| `make check-decomposition` | checks the simulated period of pdro_core against (C1 + C2) R + 2 t_delay, and runs it again with C1 at +5% and C2 at -5% |
| `make check-modes` | runs the block's schematic through the ST_UP cases of the modes table and the forced dead state at tt, ff_hot and fs, 100 C, 1.1 V, with the margin of the flip-flop after a start from rest |
| `make solver-sweep` | runs the period benches at the solver settings of the simulation cost review against a 1 ns, reltol = 1e-5 reference (outside CI) |
| `make crossings` | runs the core bench at seven crossings of the kit's sections, temperature and supply that the sign-off corners do not cover (outside CI) |
| `make startup-grid` | starts the block with the period bench at every section of the kit at -20 and 100 C and 1.1 V (outside CI) |
| `make best-code` | runs the rcomp_best bench at tt and then every code of pdro_rcomp, and fails unless the bench's code has the least deviation (outside CI) |
| `make sigma-trace` | traces the mismatch sigma of f at tt to the threshold of each device group, from two period runs per group and the kit's Pelgrom coefficients (outside CI) |
| `make unit` | the unit tests, on `JOBS` pytest workers |
| `make test` | the unit tests, the characterisation check, the composite, decomposition and modes checks and the full sign-off, side by side on `JOBS` cores (all of them unless `JOBS=N` is given), then the resistance table |

The same steps run as `.venv/bin/elk-trim spec`, `netlist`, `layout`, `characterise` and `rcomp-table`.

## Repository

| Folder | Contents |
|---|---|
| spec/ | pdro.toml, the tool's spec file |
| design/ | pdro.sizing.toml, the sizes (start values until the search writes them), and characterisation.csv |
| cells/ | SPICE subcircuit templates |
| benches/ | ngspice decks for sign-off and for the tool's own runs |
| elk_trim/ | the Python package |
| signoff/ | the sign-off configuration, a copy of the specification's limits, and the pending list |
| doc/ | the guides to the block, the composite resistor, the oscillator core, the characterisation and the composite check, the design review, the resistance table and the CI budget |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

## Open items

signoff/pending lists every row, part, bench, check, fault and view that is not built or not met yet, each with its reason. `.ci/run` prints it at the end. No release is cut while it holds a row.

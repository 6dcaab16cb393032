# elk-trim

elk-trim sizes, lays out and signs off a trimmed relaxation-oscillator frequency reference (PDRO) on SKY130. The block gives a crystal-less 130 kHz wake-up clock for a wireless-sensor SoC from a 1.1 to 1.8 V supply, and an 8-bit programmable switch array (PSA) trims its temperature coefficient. The oscillator charges two interleaved capacitors from a current I2 and compares the ramp with V_R = I1 R, where R is a composite resistor that ends in the PSA.

The whole block (pdro) exists in schematic: the composite resistor pdro_rcomp, the oscillator core pdro_core with its comparator pdro_comp and flip-flop pdro_ff, the bias cell pdro_bias, the PSA gate regulator pdro_vreg and the start-up circuit pdro_startup. Every sub-cell but pdro_core is laid out and clean in DRC and LVS. The block's benches (period, current and start-up), the core bench and the modes check run on the schematic in CI, with the device characterisation and the hand equations. The block's own layout and the rest of the plan are listed in signoff/pending. The block guide, doc/block.md, gives its design and figures.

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

The block is made of pdro_core (comparator, flip-flop, switches and capacitors), pdro_rcomp, pdro_bias (current reference and mirrors), pdro_vreg (the PSA gate regulator) and pdro_startup. The limits that it must meet are the specification's, in signoff/pdro.limits.toml.

## The composite resistor

| Port | Direction | Function |
|---|---|---|
| RTOP | inout | top of the composite resistor, the V_R node |
| VG | input | regulated switch gate voltage, about 0.75 V at tt and 27 C from pdro_vreg in the block, held at 0.66 V in the cell's own benches |
| D[7:0] | input | trim code at VDD level, D[7] is the most significant bit |
| VDD | supply | first inverter of each gate driver, and the drivers' n-well |
| VSS | ground | switch sources, resistor bodies and guard rings |

The cell guide, doc/rcomp.md, gives its devices, layout and the changes from the plan.

## Current state

| Item | State | Run |
|---|---|---|
| pdro_rcomp DRC | clean in the kit's KLayout deck and Magic's full rules | `signoff run signoff/pdro.toml` |
| pdro_rcomp LVS | 350 devices and 12 ports match | same run |
| pdro_rcomp area | 11,966 um2 (206.05 x 57.92 um) | same run |
| pdro_rcomp body TC, RTOP to RBOT | 529.3 to 529.4 ppm/K over the five corners, the row asks at least 300 | same run, extracted netlist |
| pdro_rcomp TC at code 255 | 528.6 to 529.5 ppm/K over the five corners | same run, extracted netlist |
| pdro_rcomp TC at code 0 | 155.6 to 542.6 ppm/K over the corners, 469.0 at tt | same run, extracted netlist |
| V_R at codes 0 and 255 with a PTAT I1 | at most 0.455 V (ss_cold, 100 C, code 0), the row asks at most 0.45 V, so it is pending | same run, extracted netlist |
| pdro_rcomp at code 255, 27 C | 591.65 kOhm at tt, 522 to 651.6 kOhm over the corners | same run, extracted netlist |
| current between pdro_rcomp and VG | at most 0.17 nA (sf, 100 C, 1.1 V, code 255), the row asks at most 1 nA | same run, extracted netlist |
| unit switch R_ON at 0.5 uA, gate from the regulator diode | 22.04 kOhm and -740 ppm/K at tt, -302 to -1,272 ppm/K over the corners | `make characterise` |
| res_high_po_0p35 segment, 40 um | 498.5 ppm/K at tt, the card's TC within 0.03% | same run |
| pdro_rcomp TC with the gate from the PTAT-fed diode | 453.6 ppm/K at code 0 and 498.1 ppm/K at code 255, predicted 454.1 and 498.4 | `make check-composite` |
| pdro_comp and pdro_ff | DRC and LVS clean, 3,225 um2 and 1,023 um2 | `signoff run signoff/pdro.toml` |
| pdro_core at tt, 27 C, 1.2 V | 128.84 kHz, duty cycle 50.00%, 2 t_delay 3.8% of the period, f within 0.21% from 1.1 to 1.8 V | `signoff sim signoff/pdro.toml core_period --schematic` |
| pdro_core at the other sign-off corners | 106.8 to 159.3 kHz, as the resistor and capacitor corners move R C | same |
| V_R at the comparator's decision against its mean | 0.066 to 0.110% over the corners, the own row asks at most 0.5% | same |
| pdro_bias, pdro_vreg, pdro_startup | DRC and LVS clean, 6,969 um2, 38 um2 and 2,368 um2 | `signoff run signoff/pdro.toml` |
| pdro on the schematic, f at the default code | 128.23 kHz at tt, 105.41 to 158.64 kHz over the corners, the row asks 117 to 143 kHz at tt | `signoff sim signoff/pdro.toml period --schematic --samples 0` |
| pdro on the schematic, supply current | 3.93 uA at tt, the row asks at most 5 uA | `signoff sim signoff/pdro.toml current --schematic --samples 0` |
| pdro on the schematic, start-up time | 12.4 to 20.2 us over the corners, the row asks at most 100 us | `signoff sim signoff/pdro.toml startup --schematic` |
| pdro modes (ST_UP cases of the plan and the forced dead state) | 24 of 30 runs pass at tt, ff_hot and fs, 100 C, 1.1 V. After every pulse the first CLK rise comes 0.51 to 0.65 of a period later. The forced dead state, which only a pulse leaves, is a listed miss at all three, and the core guide shows why it cannot be reached | `make check-modes` |
| pdro start-up at 1.1 V | every kit section (tt, ss, ff, sf, fs, ll, hh, hl, lh) at -20 and 100 C gives a frequency, 97.44 to 172.15 kHz | `make startup-grid` |
| the block's layout | not drawn, so every row of the specification is pending | |

The resistance between RTOP and VSS at 27 C and tt, with VG at 0.66 V and 0.5 uA into RTOP, from `make rcomp-table` on the extracted netlist. The hand value adds the kit's res_high_po_0p35 equation for every segment to the switch array's resistance, taken from the simulated conductance of one unit times its number of units.

| Code | Simulated (kOhm) | Hand (kOhm) | Difference |
|---:|---:|---:|---:|
| 0 | 628.80 | 628.60 | +0.03% |
| 1 | 609.55 | 610.51 | -0.16% |
| 128 | 591.79 | 592.69 | -0.15% |
| 255 | 591.65 | 592.55 | -0.15% |

The same table is written to doc/rcomp_table.md on every run. With the start sizes the PSA moves R by only 6% and its TC by about 60 ppm/K at tt, which cannot cancel the +529 ppm/K of the resistor body. The cell guide explains why a larger share alone does not cure this ("Known limits of the start values").

## Commands

| Command | What it does |
|---|---|
| `make netlist` | checks spec/pdro.toml and writes a netlist of every cell into build/netlist from cells/ and design/pdro.sizing.toml, and the default trim code that the block's benches include |
| `make layout` | writes the Magic Tcl of every laid-out cell into build/layout and runs Magic into its .mag and .gds |
| `make signoff` | draws the layout, then runs `signoff run signoff/pdro.toml` |
| `make extract` | writes build/extracted/pdro_rcomp.spice |
| `make rcomp-table` | simulates the extracted pdro_rcomp at codes 0, 1, 128 and 255 against the hand value, and fails beyond 15% |
| `make characterise` | characterises every candidate device at every corner over temperature into design/characterisation.csv, and compares it with the model cards, equation (5) and direct code simulations |
| `make characterise-check` | runs the characterisation and fails unless design/characterisation.csv is reproduced |
| `make check-composite` | characterises the elements at tt again and checks the TC of the assembled pdro_rcomp against their weighted TCs |
| `make check-decomposition` | checks the simulated period of pdro_core against (C1 + C2) R + 2 t_delay, and runs it again with C1 at +5% and C2 at -5% |
| `make check-modes` | runs the block's schematic through the ST_UP cases of the modes table and the forced dead state at tt, ff_hot and fs, 100 C, 1.1 V, with the margin of the flip-flop after a start from rest |
| `make solver-sweep` | runs the period benches at the solver settings of the simulation cost review against a 1 ns, reltol = 1e-5 reference (outside CI) |
| `make crossings` | runs the core bench at seven crossings of the kit's sections, temperature and supply that the sign-off corners do not cover (outside CI) |
| `make startup-grid` | starts the block with the period bench at every section of the kit at -20 and 100 C and 1.1 V (outside CI) |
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

# Composite resistor TC check

`make check-composite` checks that the TC of the assembled pdro_rcomp follows from the TCs of its elements. It first characterises the elements again at tt with the tool's own fit (the same run as `make characterise`, for one corner), then sweeps the schematic of pdro_rcomp directly over -20, 0, 27, 50, 75 and 100 C at codes 0 and 255. The gate comes from the regulator's diode (0.42/17 um) at a PTAT 0.25 uA, and 0.5 uA flows into RTOP.

The prediction weights the TC of each section by its share of R at 27 C:

| Section | Element | R at 27 C |
|---|---|---|
| main section | res_high_po_0p35 segment, 40 um | 13 segments (two strings of 26 in parallel) |
| series section | the same segment, scaled to 30 um by the model card's equation | 2 segments |
| switch array | R_ON of g0 at code 0, of code 255 at code 255 | as characterised |

The direct sweep is fitted by a separate least-squares fit in the check, which also gives the 95% interval of tc2. The check passes when, for tc1 and tc2 at both codes, the measured and predicted values have the same sign and lie within a factor of 2 of each other. A tc2 whose interval holds zero fails, because its sign is then undecided.

## Result

From `make check-composite` at tt on the start sizes:

| Code | R27 measured | R27 predicted | tc1 measured (ppm/K) | tc1 predicted | tc2 measured (ppm/K2), 95% interval | tc2 predicted |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 613.57 kOhm | 613.55 kOhm | 453.57 | 454.06 | 1.359 (1.297 to 1.420) | 1.364 |
| 255 | 591.60 kOhm | 591.60 kOhm | 498.07 | 498.38 | 1.200 (1.200 to 1.201) | 1.201 |

Measured and predicted agree within 0.11% for tc1 and about 0.4% for tc2, far inside the factor of 2. The check's margin is set wide on purpose, because its job is to catch a wrong sign or a lost factor in the element fits, not to judge the design.

With the gate from the PTAT-fed diode, code 0 lowers the TC by 44.5 ppm/K against code 255. The rcomp_tc sign-off bench, which holds VG at a constant 0.66 V, gives 60 ppm/K for the same codes. At 0.25 uA the diode sets VG near 0.75 V at tt, and a unit's R_ON is 22.0 kOhm (`make characterise`) against about 37 kOhm at 0.66 V (`make rcomp-table`), so the switch array holds a smaller share of R and moves its TC less.

## Planted fault

tests/faults/tc2_sign_flip.patch flips the sign of the second-order coefficient in the characterisation's fit. The check characterises the elements with that fit as it runs, so the predicted tc2 turns negative while the measured one stays positive, and the check fails with "composite TC check: measured and predicted TCs disagree". signoff's faults check applies the patch to a copy of the project and runs `make check-composite` there, and a unit test does the same with a clean copy beside it.

## Equation (8) for the characterised TCs

Equation (8) of the reference brief (Section II, Circuit Implementation) gives the ratio of the positive-TC section to the main section that cancels the composite's first-order TC, R_+TC / R_-TC = -TC- / (TC+ + T_SW / alpha), with alpha = R_+TC / R_ON. With the tt characterisation, a 61.7 kOhm positive-TC section of res_high_po (TC+ = +498.5 ppm/K) and the switch array at code 128 (166.5 Ohm, T_SW = -578 ppm/K), alpha is 370, and:

| Main section | TC- (ppm/K) | R_+TC / R_-TC |
|---|---:|---:|
| res_xhigh_po_0p35 as ngspice simulates it | -0.38 | 0.0008 |
| res_xhigh_po_0p35 as its model card states | about -2,470 | 5.0 |

The figures come from `equations.composite_ratio` with the values of design/characterisation.csv at tt. The first row shows why the plan's composite looked flat in simulation: ngspice gives the xhigh_po body no TC, so equation (8) asks for almost no positive-TC section, and a sign-off would pass on a resistor that is not temperature-stable in silicon. The second row is what silicon would need, a positive-TC section five times the main section, so the main section could hold only a sixth of the 600 kOhm and the composite would be mostly res_high_po.

pdro_rcomp therefore uses res_high_po for both sections, and the only negative TC left is R_ON. Equation (8) has no solution for that structure, since there is no negative-TC resistor. The condition of equation (6) then reads R_ON T_SW + R_body TC+ = 0, so R_ON must be 40% of R with a unit's TC at 0.5 uA (-740 ppm/K) or 46% with the code-128 TC (-578 ppm/K). The start sizes give at most 3.6%, a unit's 22.0 kOhm (`make characterise`) in the 613.6 kOhm measured at code 0 above, and the design review (D4 and D5) shows why raising the share with a lower gate voltage fails, so the f_temperature row stays pending.

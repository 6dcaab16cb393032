# Composite resistor TC check

`make check-composite` checks that the TC of the assembled pdro_rcomp follows from the TCs of its three elements: the body, the switch stacks and the curvature-correction device. It first characterises the elements again at tt with the tool's own fit (the same run as `make characterise`, for one corner), then sweeps the schematic of pdro_rcomp directly over -20, 0, 27, 50, 75 and 100 C at codes 0 and 255 and at the sizing file's [operating] default_code. In both runs VGA comes from the regulator's diode (0.42/17 um) at a PTAT 0.25 uA, VGB from the sixteen 2/2 um diodes at a PTAT 0.25 uA, and a PTAT I1 of 0.5 uA at 27 C flows into RTOP.

## The prediction

You can read the composite as the body in series with the switches and the correction in parallel. The check reads each element at the code's own operating point:

| Element | Read as | Operating point |
|---|---|---|
| body | 11 segments of res_high_po_0p35, 40 um (two strings of 22 in parallel) | the characterised segment |
| correction | V_X / I_c | V_X of the code at 27 C, held at every temperature |
| switches | the node voltage at which the code's stacks carry their current, over that current | their 27 C share of I1, I1 less the correction current, which follows I1 |

V_X at 27 C and every node voltage come from the element currents that the characterisation stores at 25 to 450 mV, summed at the node. Each element's R over temperature is fitted with the characterisation's fit, so a fault in that fit reaches the prediction. The correction's TC is about -1.0 to -1.1%/K, so its R falls to 55 to 59% of its 27 C value at 100 C. The check therefore combines the fitted curves at each temperature, body plus switches parallel to correction, and fits the result as it fits the direct sweep. Second-order terms about 27 C would not hold across that range.

The direct sweep is fitted by a separate least-squares fit in the check, which also gives the 95% interval of tc2. The check passes when, for tc1 and tc2 at codes 0 and 255, the measured and predicted values have the same sign and lie within a factor of 2 of each other. A tc2 whose interval holds zero fails, because its sign is then undecided. At the default code, the best code at tt, the same comparison is made and printed, and a disagreement there is a listed miss that does not fail the check (see Result).

## Result

From `make check-composite` at tt (default_code 79, correction 16 x 2/0.35 um):

| Code | V_X at 27 C | R27 measured | R27 predicted | tc1 measured (ppm/K) | tc1 predicted | tc2 measured (ppm/K2), 95% interval | tc2 predicted | Verdict |
|---:|---:|---:|---:|---:|---:|---:|---:|---|
| 0 | 89.2 mV | 626.82 kOhm | 626.14 kOhm | -897.31 | -609.61 | 2.693 (2.546 to 2.841) | 2.387 | agrees |
| 255 | 30.8 mV | 509.86 kOhm | 509.86 kOhm | 212.82 | 204.33 | 1.136 (1.032 to 1.239) | 1.261 | agrees |
| 79 | 54.0 mV | 556.40 kOhm | 556.09 kOhm | -201.18 | -155.88 | 1.458 (1.198 to 1.717) | 1.702 | agrees, no listed miss |

The elements at 27 C, from the same run:

| Code | Body | Switches | Correction |
|---:|---|---|---|
| 0 | 448.4 kOhm, +498.5 ppm/K | 288.1 kOhm, +617.2 ppm/K | 475.2 kOhm, -11,018 ppm/K |
| 255 | 448.4 kOhm, +498.5 ppm/K | 84.8 kOhm, +716.5 ppm/K | 229.0 kOhm, -10,019 ppm/K |
| 79 | 448.4 kOhm, +498.5 ppm/K | 164.8 kOhm, +691.3 ppm/K | 318.3 kOhm, -10,756 ppm/K |

The check therefore passes at codes 0 and 255. At code 79 the comparison agrees as well, and the run printed no listed miss at the best tt code. A disagreement there would still be a listed miss. At that code the body contributes +402 ppm/K and the shunt -558 ppm/K (each element's share of the predicted R27 times its tc1), and the measured tc1 is their difference, -201 ppm/K. An error of 36% in the shunt's contribution or 50% in the body's is as large as that tc1. The nearer the best code's tc1 comes to zero, the smaller the error that a factor of 2 allows, until it asks for an accuracy that no element model has. The check feeds the cell from ideal PTAT sources, while the rcomp_best bench found code 79 with the bias cell's current (Composite resistor with curvature correction, Trim and temperature). The correction, in weak inversion, is only roughly a resistor: its current saturates once V_X passes about 3 V_T (78 mV), so V_X / I_c at one node voltage describes it only near that voltage. The predicted tc2 lies 11% below the measured one at code 0, and 11% and 17% above it at codes 255 and 79.

## Equation (8) at each code

Equation (8) of the reference brief (Section II, Circuit Implementation) gives the ratio of the positive-TC section to the main section that cancels the composite's first-order TC, R_+TC / R_-TC = -TC- / (TC+ + T_SW / alpha), with alpha = R_+TC / R_ON. pdro_rcomp has no negative-TC resistor, so the condition reduces to TC+ + T_SW / alpha = 0, and the first-order ratio of body to switches that cancels tc1 is alpha = -T_SW / TC+. The check prints it for the switches alone and for the switches with the correction in parallel:

| Code | R_body / R_switches | Needed, switches alone | R_body / R_shunt | Needed, with the correction |
|---:|---:|---|---:|---:|
| 0 | 1.556 | none, the switches' TC is positive | 2.522 | 6.829 |
| 255 | 5.290 | none | 7.291 | 3.893 |
| 79 | 2.720 | none | 4.162 | 5.777 |

The figures are from the same `make check-composite` run. At their operating points the switches have a positive TC, so without the correction no ratio cancels tc1. The correction gives the shunt a TC of -3,405 to -1,941 ppm/K (the needed ratio times the body's +498.5 ppm/K) and makes a ratio possible. At code 79 the cell's ratio, 4.162, lies 28% below the one needed, 5.777. The shunt's share of R is therefore larger than the one that cancels tc1, and the code's tc1 in this check is negative, -201 ppm/K measured and -156 ppm/K predicted.

## Planted fault

tests/faults/tc2_sign_flip.patch flips the sign of the second-order coefficient in the characterisation's fit. The check characterises the elements with that fit as it runs, so each element's tc2 changes sign, and the correction's, +60 to +67 ppm/K2 at the three codes in the check's element fit, then bends the predicted curve so far down that the predicted R falls below zero by 100 C at codes 0, 255 and 79 in a run of the check on a patched copy. A prediction that is not positive at some temperature is a disagreement, so the check fails with its message. signoff's faults check applies the patch to a copy of the project and runs `make check-composite` there, and a unit test does the same with a clean copy beside it. The unit test asks for the disagreement at codes 0 and 255, which agree on the clean copy.

Design review
=============

The plan was reviewed before design work began, and the findings R1 to R12 are listed in the design review of the PDRO plan. Each row below gives the failing case in short, its severity, the fix that the plan took, and the test or run that covers it. Where that test does not exist yet, the row names the pending row in signoff/pending that stands for it.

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
     - Not built yet (elk:check:modes, elk:bench:startup).
   * - R2
     - A planted tc2 sign flip is missed if the composite check fits with the same patched code or reads the committed characterisation.
     - high
     - The fault's check re-characterises at tt and fits the direct sweep with its own code. An undecided tc2 fails.
     - Not built yet (elk:fault:tc2_sign_flip, elk:check:composite_tc).
   * - R3
     - A bench passes on a stopped oscillator through an empty window, a dropped measure, a wrapped code or a zero error.
     - high
     - Figures only from at least 4 whole periods, failed measures print nothing, codes are clamped, f is printed at every corner.
     - Not built yet (pdro:spec:f_corners, elk:bench:tempco).
   * - R4
     - The slow comparator edge moves 2 t_delay by 0.78% of the period over the supply, and an N = 2 core amplifies mirror error.
     - medium
     - The flip-flop is clocked by the hard edge, the core is cascoded with N = 8, and the search evaluates 1.1, 1.2 and 1.8 V.
     - Not built yet (elk:bench:supply, pdro:spec:f_supply).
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
     - Not built yet (elk:check:mismatch).
   * - R9
     - A weak-inversion regulator diode makes R_ON follow R_B, so the PSA trims only 13 to 27 ppm/K, and an ideal gate source overstates the TC of R_ON.
     - medium
     - Regulator diode in strong inversion, R_ON characterised at I1 with a PTAT-fed regulator, trim range as a search constraint.
     - Not built yet (elk:part:characterisation, elk:part:bias).
   * - R10
     - A 1.2 uA first stage makes 2 t_delay 3 to 4.5% of the period, not 2%.
     - medium
     - A 4.5% budget with a 1.6 uA first stage, and a trim range that covers 50 to 75 ppm/K.
     - Not built yet (elk:part:core, elk:check:decomposition).
   * - R11
     - The search simulated 256 codes at every temperature and corner as separate operating points.
     - medium
     - The DC run measures the conductance of each of the nine switches, and codes follow by summation.
     - Partly: the resistance table adds unit conductances by code and agrees with the simulated codes within 0.2% on the schematic. The unit test against a direct code simulation is not built yet (elk:part:characterisation).
   * - R12
     - Leakage at 100 C can lift a floating capacitor above V_R before ST_UP, which is the dead state of R1.
     - medium
     - Covered by the reset on ST_UP.
     - Not built yet (elk:check:modes).

Findings on the design
----------------------

These cases were found after the plan was taken up, by a second reading of the plan and by simulation of pdro_rcomp. Each was run as the shortest simulation that shows it.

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
     - The main and series sections are res_high_po_0p35, whose TC ngspice applies. Its +529 ppm/K is to be cancelled by the short switches of the PSA, and f_temperature stays pending until the tempco bench shows it met.
     - Row rcomp_body_tc of signoff/pdro.toml (at least 300 ppm/K at every corner), and pdro:spec:f_temperature.
   * - D2
     - With the start sizes a unit switch is about 37 kOhm at VG = 0.66 V and 0.5 uA (the schematic resistance table at tt, codes 0 and 255), so R_ON is at most about 6% of R (code 0) and falls as 1/(1 + code). Cancelling +529 ppm/K needs a share of about 20%, so no code trims the TC to zero.
     - high
     - None yet. The unit's resistance must rise by about two orders of magnitude, which is the search's job, with the trim range as its constraint.
     - pdro:spec:f_temperature and elk:part:search.

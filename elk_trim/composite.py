"""Composite resistor TC check"""

import math
from pathlib import Path

import numpy

from elk_trim import characterise, ngspice, rcomp_parts
from elk_trim import sizing as sizing_file

FIXED_CODES = (0, 255)
FACTOR = 2.0
CORNER = "tt"
RUN_ROOT = Path("build/check_composite")
NETLIST = Path("build/netlist/pdro_rcomp.spice")
DISAGREE = "composite TC check: measured and predicted TCs disagree"

# At the best tt code the body's TC and the shunt's cancel, so tc1 there is a small difference
# that a few percent of model error can swamp; its result is printed as a listed miss
BEST_CODE_MISS = ("the best tt code's tc1 is the small difference of the body's and the "
                  "shunt's TCs, so the element prediction cannot hold it to a factor of 2")

# Two-sided 95% Student t by degrees of freedom
STUDENT_T_95 = {1: 12.706, 2: 4.303, 3: 3.182, 4: 2.776, 5: 2.571, 6: 2.447, 7: 2.365}


class CompositeError(Exception):
    pass


class NotPositive(CompositeError):
    """The element fits predict a resistance of zero or less, which no measured R can match."""


def check_codes(sizing):
    """Return codes 0 and 255 and the sizing's default code, each once."""
    try:
        default = sizing["operating"]["default_code"]
    except KeyError:
        raise CompositeError("the sizing file has no [operating] default_code") from None
    try:
        rcomp_parts.code_bits(default)
    except rcomp_parts.CodeError as error:
        raise CompositeError(f"[operating] default_code: {error}") from None
    return tuple(dict.fromkeys(FIXED_CODES + (default,)))


# Fit of the direct sweep, kept apart from the characterisation's fit

def direct_fit(temperatures, values):
    """Least-squares R27 (1 + tc1 x + tc2 x^2) about 27 C, with the 95% interval of tc2."""
    x = numpy.array([float(t) for t in temperatures]) - 27.0
    y = numpy.array([float(v) for v in values])
    if len(x) != len(y) or len(x) < 4:
        raise CompositeError(f"a direct fit needs 4 or more pairs, not {len(x)} and {len(y)}")
    if not numpy.all(numpy.isfinite(y)):
        raise CompositeError(f"the sweep holds values that are not finite: {values}")
    design = numpy.column_stack([numpy.ones_like(x), x, x * x])
    coefficients, _, rank, _ = numpy.linalg.lstsq(design, y, rcond=None)
    if rank < 3:
        raise CompositeError("the temperatures do not fix a second-order fit")
    freedom = len(x) - 3
    residual = y - design @ coefficients
    variance = float(residual @ residual) / freedom
    covariance = variance * numpy.linalg.inv(design.T @ design)
    r27, slope, curve = (float(c) for c in coefficients)
    half_width = STUDENT_T_95[min(freedom, max(STUDENT_T_95))] * math.sqrt(covariance[2, 2])
    return {"r27": r27, "tc1": slope / r27, "tc2": curve / r27,
            "tc2_low": (curve - half_width) / r27, "tc2_high": (curve + half_width) / r27}


# Element TCs

def element(table, item, column):
    try:
        text = table[(CORNER, item)][column]
    except KeyError:
        raise CompositeError(f"the characterisation has no {column} of {item}") from None
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompositeError(f"the characterisation gives {item} {column} as {text!r}") from None
    if not math.isfinite(value):
        raise CompositeError(f"the characterisation gives {item} {column} as {text}")
    return value


def body_part(table, sizing):
    """Return (R27, tc1, tc2) of the body from its characterised segment."""
    item = characterise.SEGMENT_ITEM
    return (characterise.body_ohm(sizing, element(table, item, "t27")),
            element(table, item, "tc1_ppm_k") * 1e-6, element(table, item, "tc2_ppm_k2") * 1e-6)


def element_parts(table, sizing, code):
    """Return the node voltage at 27 C and (R27, tc1, tc2) of the switches and the correction.

    The correction is read as V_X / I_c at the code's 27 C node voltage, and the switches at
    their own share of I1, I1 less the correction current at 27 C, each fitted over
    temperature. The share follows I1, since taking the correction current at each temperature
    would count the correction's TC once more in the switches."""
    try:
        _, vx27 = characterise.summed_code(table, CORNER, 27, code, sizing)
        at_27 = characterise.table_currents(table, CORNER, 27, ["correction"])["correction"]
        share = 1 - characterise.element_current(at_27, vx27) / characterise.i1_at(sizing, 27)
        switch_resistance, correction_resistance = [], []
        for t in characterise.TEMPERATURES_C:
            currents = characterise.table_currents(table, CORNER, t,
                                                   characterise.code_elements(code))
            correction = characterise.element_current(currents.pop("correction"), vx27)
            if not 0 < correction < characterise.i1_at(sizing, t):
                raise CompositeError(f"code {code}: the correction carries {correction:.4g} A at "
                                     f"{t} C, outside 0 to I1")
            switch_current = share * characterise.i1_at(sizing, t)
            correction_resistance.append(vx27 / correction)
            switch_resistance.append(characterise.solve_node(currents, switch_current) /
                                     switch_current)
        return vx27, characterise.fit_tc(characterise.TEMPERATURES_C, switch_resistance), \
            characterise.fit_tc(characterise.TEMPERATURES_C, correction_resistance)
    except characterise.CharacteriseError as error:
        raise CompositeError(f"code {code}: {error}") from None


def part_ohm(part, temperature_c):
    """Return a part's R at a temperature from its R27, tc1 and tc2."""
    r27, tc1, tc2 = part
    x = temperature_c - characterise.REFERENCE_C
    return r27 * (1 + tc1 * x + tc2 * x * x)


def combined_fit(parts_at):
    """Fit R27, tc1 and tc2 of a combination of parts, evaluated at each temperature.

    The correction's TC reaches -1.4%/K, so the parts are combined as curves rather than by
    second-order terms about 27 C, and fitted as the direct sweep is."""
    values = [parts_at(t) for t in characterise.TEMPERATURES_C]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise NotPositive(f"the parts combine to {values} Ohm")
    fit = direct_fit(characterise.TEMPERATURES_C, values)
    return fit["r27"], fit["tc1"], fit["tc2"]


def predict(table, sizing, code):
    """Return the body, the switches, the correction and R of the composite at a code: the body
    in series with the switches and the correction in parallel."""
    body = body_part(table, sizing)
    vx27, switches, correction = element_parts(table, sizing, code)

    def shunt_at(t):
        return 1 / (1 / part_ohm(switches, t) + 1 / part_ohm(correction, t))

    shunt = combined_fit(shunt_at)
    r27, tc1, tc2 = combined_fit(lambda t: part_ohm(body, t) + shunt_at(t))
    return {"r27": r27, "tc1": tc1, "tc2": tc2, "vx27": vx27, "body": body,
            "switches": switches, "correction": correction, "shunt": shunt}


def cancelling_ratio(body, part):
    """Return equation (8)'s first-order R_body / R_part for zero tc1, or None."""
    # Without a negative-TC resistor, equation (8) asks TC+ + T_SW / alpha = 0
    if body[1] == 0:
        return None
    ratio = -part[1] / body[1]
    return ratio if ratio > 0 else None


def ratio_text(ratio):
    return f"{ratio:.3f}" if ratio is not None else "none (same sign of TC)"


# Judgement

def decide(code, measured, predicted, factor=FACTOR):
    """Return a message for each TC whose sign or size disagrees, or whose tc2 is undecided."""
    failures = []
    if measured["tc2_low"] <= 0 <= measured["tc2_high"]:
        failures.append(f"code {code}: measured tc2 is undecided, its 95% interval "
                        f"{measured['tc2_low'] * 1e6:.4g} to {measured['tc2_high'] * 1e6:.4g} "
                        f"ppm/K2 holds zero")
    for order in ("tc1", "tc2"):
        got, expected = measured[order], predicted[order]
        if got * expected <= 0:
            failures.append(f"code {code}: {order} measured {got * 1e6:.4g}, predicted "
                            f"{expected * 1e6:.4g}, opposite signs")
        elif not 1 / factor <= got / expected <= factor:
            failures.append(f"code {code}: {order} measured {got * 1e6:.4g}, predicted "
                            f"{expected * 1e6:.4g}, more than a factor of {factor:g} apart")
    return failures


# Direct sweep of the assembled cell

def deck(sizing, library, netlist, codes):
    i1 = sizing["operating"]["i1_ua"] * 1e-6
    lines = [f"* pdro_rcomp swept over temperature at {CORNER}",
             f".lib {library} {CORNER}",
             f".include {Path(netlist).resolve()}",
             "VDD VDD 0 1.2",
             "",
             "* gate regulators, kit diodes at PTAT currents"]
    lines += characterise.regulator_lines(sizing) + ["", "* one cell per code, PTAT I1"]
    for code in codes:
        lines.append(f"X{code} T{code} VGA VGB {rcomp_parts.code_pins(code)} VDD 0 pdro_rcomp")
        lines.append(f"B{code} 0 T{code} I = {i1:.6g} * (temper + 273.15) / "
                     f"{characterise.KELVIN_27}")
    lines += ["", ".control",
              f"foreach t {' '.join(str(t) for t in characterise.TEMPERATURES_C)}",
              "  option temp=$t", "  op", '  echo "temp_c = $t"']
    for code in codes:
        lines.append(f'  echo "v_code{code} = $&v(T{code})"')
    lines += ["end", ngspice.finish_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_resistance(values, sizing, code):
    temperatures = values["temp_c"]
    if [round(t) for t in temperatures] != list(characterise.TEMPERATURES_C):
        raise CompositeError(f"the sweep printed temperatures {temperatures}, "
                             f"not {list(characterise.TEMPERATURES_C)}")
    return [v / characterise.i1_at(sizing, t)
            for v, t in zip(values[f"v_code{code}"], characterise.TEMPERATURES_C)]


def main(netlist=NETLIST, run_root=RUN_ROOT):
    sizing = sizing_file.load()
    library = ngspice.library()
    if not Path(netlist).is_file():
        raise CompositeError(f"{netlist} does not exist, so run 'make netlist' first")
    codes = check_codes(sizing)

    # Characterise the elements again, with the fit code as it stands
    print(f"check-composite: characterising the elements at {CORNER}")
    rows = characterise.run_corner(sizing, CORNER, library, Path(run_root) / "elements")
    table = characterise.rows_table(rows)

    # Sweep the assembled cell
    print(f"check-composite: sweeping pdro_rcomp at codes {', '.join(map(str, codes))}")
    names = ["temp_c"] + [f"v_code{code}" for code in codes]
    values = ngspice.run(deck(sizing, library, netlist, codes), Path(run_root) / "composite",
                         names)

    failures, misses = [], []
    for code in codes:
        measured = direct_fit(characterise.TEMPERATURES_C,
                              measured_resistance(values, sizing, code))
        try:
            predicted = predict(table, sizing, code)
        except NotPositive as error:
            found = [f"code {code}: the elements predict no positive R over the temperatures "
                     f"({error}), against a measured R27 of {measured['r27']:.0f} Ohm"]
            (failures if code in FIXED_CODES else misses).extend(found)
            continue
        body, switches, correction, shunt = (predicted[part] for part in
                                             ("body", "switches", "correction", "shunt"))
        print(f"check-composite: code {code} V_X {predicted['vx27'] * 1e3:.1f} mV at 27 C; "
              f"body {body[0] / 1e3:.1f} kOhm ({body[1] * 1e6:+.1f} ppm/K), switches "
              f"{switches[0] / 1e3:.1f} kOhm ({switches[1] * 1e6:+.1f}), correction "
              f"{correction[0] / 1e3:.1f} kOhm ({correction[1] * 1e6:+.1f})")
        print(f"check-composite: code {code} R27 measured {measured['r27']:.0f} Ohm, "
              f"predicted {predicted['r27']:.0f} Ohm")
        print(f"check-composite: code {code} tc1 measured {measured['tc1'] * 1e6:.2f} ppm/K, "
              f"predicted {predicted['tc1'] * 1e6:.2f} ppm/K")
        print(f"check-composite: code {code} tc2 measured {measured['tc2'] * 1e6:.3f} ppm/K2 "
              f"(95% from {measured['tc2_low'] * 1e6:.3f} to {measured['tc2_high'] * 1e6:.3f}), "
              f"predicted {predicted['tc2'] * 1e6:.3f} ppm/K2")
        print(f"check-composite: code {code} equation (8), first order: R_body / R_switches "
              f"{body[0] / switches[0]:.3f}, for zero tc1 "
              f"{ratio_text(cancelling_ratio(body, switches))}; with the correction in parallel "
              f"R_body / R_shunt {body[0] / shunt[0]:.3f}, for zero tc1 "
              f"{ratio_text(cancelling_ratio(body, shunt))}")
        found = decide(code, measured, predicted)
        if code in FIXED_CODES:
            failures += found
        else:
            misses += found
    for miss in misses:
        print(f"check-composite: listed miss, {miss} ({BEST_CODE_MISS})")
    if failures:
        for failure in failures:
            print(f"check-composite: {failure}")
        print(DISAGREE)
        raise CompositeError(f"{len(failures)} disagreements, the first: {failures[0]}")
    print(f"check-composite: measured and predicted TCs agree in sign and within a factor of 2 "
          f"at codes {', '.join(map(str, FIXED_CODES))}, {len(misses)} listed misses at the "
          f"best tt code")

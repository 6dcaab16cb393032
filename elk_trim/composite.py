"""Composite resistor TC check"""

import math
from pathlib import Path

import numpy

from elk_trim import characterise, ngspice, rcomp_parts
from elk_trim import sizing as sizing_file

CODES = (0, 255)
FACTOR = 2.0
CORNER = "tt"
RUN_ROOT = Path("build/check_composite")
NETLIST = Path("build/netlist/pdro_rcomp.spice")
DISAGREE = "composite TC check: measured and predicted TCs disagree"

# Two-sided 95% Student t by degrees of freedom
STUDENT_T_95 = {1: 12.706, 2: 4.303, 3: 3.182, 4: 2.776, 5: 2.571, 6: 2.447, 7: 2.365}

# Element items of the characterisation that the prediction reads, by code
ON_RESISTANCE_ITEM = {0: "ron_g0", 255: "ron_code255_direct"}
SEGMENT_ITEM = "r_res_high_po_0p35"


class CompositeError(Exception):
    pass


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


# Prediction from the element TCs

def element(elements, item, column):
    try:
        text = elements[item][column]
    except KeyError:
        raise CompositeError(f"the characterisation has no {column} of {item}") from None
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompositeError(f"the characterisation gives {item} {column} as {text!r}") from None
    if not math.isfinite(value):
        raise CompositeError(f"the characterisation gives {item} {column} as {text}")
    return value


def sections(elements, sizing, code):
    """Return (R27, tc1, tc2) of each section of the composite at a code, from its elements."""
    rcomp = sizing["rcomp"]
    segment = element(elements, SEGMENT_ITEM, "t27")
    tc1 = element(elements, SEGMENT_ITEM, "tc1_ppm_k") * 1e-6
    tc2 = element(elements, SEGMENT_ITEM, "tc2_ppm_k2") * 1e-6
    series_scale = (rcomp_parts.segment_ohm(rcomp["series_segment_l_um"]) /
                    rcomp_parts.segment_ohm(rcomp["main_segment_l_um"]))
    if code not in ON_RESISTANCE_ITEM:
        raise CompositeError(f"the characterisation gives R_ON only at codes "
                             f"{sorted(ON_RESISTANCE_ITEM)}, not {code}")
    item = ON_RESISTANCE_ITEM[code]
    return [
        (rcomp["main_segments"] / 2 * segment, tc1, tc2),
        (rcomp["series_segments"] * series_scale * segment, tc1, tc2),
        (element(elements, item, "t27"), element(elements, item, "tc1_ppm_k") * 1e-6,
         element(elements, item, "tc2_ppm_k2") * 1e-6),
    ]


def predict(elements, sizing, code):
    """Weight each section's TCs by its share of R at 27 C."""
    parts = sections(elements, sizing, code)
    total = sum(resistance for resistance, _, _ in parts)
    if not total > 0:
        raise CompositeError(f"the sections add to {total} Ohm")
    return {"r27": total,
            "tc1": sum(r * tc1 for r, tc1, _ in parts) / total,
            "tc2": sum(r * tc2 for r, _, tc2 in parts) / total}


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

def deck(sizing, library, netlist):
    i1 = sizing["operating"]["i1_ua"] * 1e-6
    lines = [f"* pdro_rcomp swept over temperature at {CORNER}",
             f".lib {library} {CORNER}",
             f".include {Path(netlist).resolve()}",
             "VDD VDD 0 1.2",
             "",
             "* gate regulator, a diode-connected nfet at a PTAT current"]
    lines += characterise.regulator_lines(sizing) + [""]
    for code in CODES:
        lines.append(f"X{code} T{code} VG {rcomp_parts.code_pins(code)} VDD 0 pdro_rcomp")
        lines.append(f"I{code} 0 T{code} {i1:.6g}")
    lines += ["", ".control",
              f"foreach t {' '.join(str(t) for t in characterise.TEMPERATURES_C)}",
              "  option temp=$t", "  op", '  echo "temp_c = $t"']
    for code in CODES:
        lines.append(f"  let r_code{code} = v(T{code}) / {i1:.6g}")
        lines.append(f'  echo "r_code{code} = $&r_code{code}"')
    lines += ["end", ngspice.finish_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(netlist=NETLIST, run_root=RUN_ROOT):
    sizing = sizing_file.load()
    library = ngspice.library()
    if not Path(netlist).is_file():
        raise CompositeError(f"{netlist} does not exist, so run 'make netlist' first")

    # Characterise the elements again, with the fit code as it stands
    print(f"check-composite: characterising the elements at {CORNER}")
    rows = characterise.run_corner(sizing, CORNER, library, Path(run_root) / "elements")
    elements = {row[1]: dict(zip(characterise.COLUMNS, row)) for row in rows}

    # Sweep the assembled cell
    print("check-composite: sweeping pdro_rcomp at codes 0 and 255")
    names = ["temp_c"] + [f"r_code{code}" for code in CODES]
    values = ngspice.run(deck(sizing, library, netlist), Path(run_root) / "composite", names)

    failures = []
    for code in CODES:
        measured = direct_fit(values["temp_c"], values[f"r_code{code}"])
        predicted = predict(elements, sizing, code)
        print(f"check-composite: code {code} R27 measured {measured['r27']:.0f} Ohm, "
              f"predicted {predicted['r27']:.0f} Ohm")
        print(f"check-composite: code {code} tc1 measured {measured['tc1'] * 1e6:.2f} ppm/K, "
              f"predicted {predicted['tc1'] * 1e6:.2f} ppm/K")
        print(f"check-composite: code {code} tc2 measured {measured['tc2'] * 1e6:.3f} ppm/K2 "
              f"(95% from {measured['tc2_low'] * 1e6:.3f} to {measured['tc2_high'] * 1e6:.3f}), "
              f"predicted {predicted['tc2'] * 1e6:.3f} ppm/K2")
        failures += decide(code, measured, predicted)
    if failures:
        for failure in failures:
            print(f"check-composite: {failure}")
        print(DISAGREE)
        raise CompositeError(f"{len(failures)} disagreements, the first: {failures[0]}")
    print("check-composite: measured and predicted TCs agree in sign and within a factor of 2")

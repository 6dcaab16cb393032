"""Composite TC check tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from elk_trim import characterise, composite, sizing

ROOT = Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "tc2_sign_flip.patch"
TEMPERATURES = characterise.TEMPERATURES_C


def measured(tc1, tc2, low=None, high=None):
    return {"r27": 1.0, "tc1": tc1, "tc2": tc2,
            "tc2_low": tc2 * 0.9 if low is None else low,
            "tc2_high": tc2 * 1.1 if high is None else high}


@pytest.mark.parametrize("ratio, passes", [(2.01, False), (1.99, True),
                                           (1 / 2.01, False), (1 / 1.99, True)])
def test_factor_of_two_edges(ratio, passes):
    print(f"check-composite: tc1 measured at {ratio:.4f} of the prediction passes: {passes}")
    failures = composite.decide(0, measured(500e-6 * ratio, 1e-6), {"tc1": 500e-6, "tc2": 1e-6})
    assert (failures == []) == passes


def test_opposite_signs_fail():
    print("check-composite: a predicted tc2 of the other sign fails")
    failures = composite.decide(255, measured(500e-6, 1.2e-6), {"tc1": 500e-6, "tc2": -1.2e-6})
    assert failures == ["code 255: tc2 measured 1.2, predicted -1.2, opposite signs"]


def test_undecided_tc2_fails():
    print("check-composite: a tc2 whose interval holds zero fails even when it matches")
    failures = composite.decide(0, measured(500e-6, 0.1e-6, -0.2e-6, 0.4e-6),
                                {"tc1": 500e-6, "tc2": 0.1e-6})
    assert len(failures) == 1 and "undecided" in failures[0]


def test_direct_fit_of_a_known_curve():
    print("check-composite: the own fit gives back 600 kOhm, +500 ppm/K and +1.5 ppm/K2")
    values = [600e3 * (1 + 500e-6 * (t - 27) + 1.5e-6 * (t - 27) ** 2) for t in TEMPERATURES]
    fit = composite.direct_fit(TEMPERATURES, values)
    assert fit["r27"] == pytest.approx(600e3, rel=1e-9)
    assert fit["tc1"] == pytest.approx(500e-6, rel=1e-9)
    assert fit["tc2"] == pytest.approx(1.5e-6, rel=1e-9)
    assert fit["tc2_low"] <= 1.5e-6 <= fit["tc2_high"]


def test_direct_fit_interval_widens_with_scatter():
    print("check-composite: scatter of 0.1% on a flat curve leaves tc2 undecided")
    values = [1e3 * (1 + 0.001 * (-1) ** i) for i, _ in enumerate(TEMPERATURES)]
    fit = composite.direct_fit(TEMPERATURES, values)
    assert fit["tc2_low"] < 0 < fit["tc2_high"]


def element_table(correction_siemens=1e-6):
    """Return a tt characterisation with 40 kOhm segments at +500 ppm/K and +1.2 ppm/K2, g0 at
    5 uS, each bit on at 2^k / 128 of it, and the correction, all linear and flat."""
    def row(values, tc1="0", tc2="0"):
        result = {f"t{t}": repr(v) for t, v in zip(TEMPERATURES, values)}
        return dict(result, tc1_ppm_k=tc1, tc2_ppm_k2=tc2)

    table = {("tt", characterise.SEGMENT_ITEM): row(
        [40e3 * (1 + 500e-6 * (t - 27) + 1.2e-6 * (t - 27) ** 2) for t in TEMPERATURES],
        "500", "1.2")}
    siemens = {"g0": 5e-6, "correction": correction_siemens}
    siemens.update({f"bit{k}_on": 5e-6 * 2 ** k / 128 for k in range(8)})
    for element in characterise.elements():
        for mv in characterise.NODE_MV:
            current = siemens.get(element, 1e-15) * mv * 1e-3
            table[("tt", characterise.current_item(element, mv))] = row([current] * 6)
    return table


def test_prediction_is_body_and_shunt():
    print("check-composite: code 0 is 11 segments and g0 in parallel with the correction")
    data = sizing.load()
    data["rcomp"]["main_segments"] = 22
    predicted = composite.predict(element_table(), data, 0)
    print(f"check-composite: predicted {predicted['r27']:.0f} Ohm, "
          f"{predicted['tc1'] * 1e6:.2f} ppm/K, V_X {predicted['vx27'] * 1e3:.2f} mV")
    # 11 x 40 kOhm and 1 / (5 uS + 1 uS + 8 fS of the off stacks)
    assert predicted["r27"] == pytest.approx(440e3 + 1 / 6e-6, rel=1e-6)
    assert predicted["switches"][0] == pytest.approx(1 / 5e-6, rel=1e-6)
    assert predicted["correction"][0] == pytest.approx(1 / 1e-6, rel=1e-6)
    # the flat elements dilute the body's TCs by its share of R
    share = 440e3 / predicted["r27"]
    assert predicted["tc1"] == pytest.approx(500e-6 * share, rel=1e-6)
    assert predicted["tc2"] == pytest.approx(1.2e-6 * share, rel=1e-6)


def test_parallel_by_hand():
    print("check-composite: two equal parts at +1,000 and -1,000 ppm/K in parallel are flat "
          "to first order and bend down by 1 ppm/K2")
    # 1 / R = 1 / (2 (1 + a x)) + 1 / (2 (1 - a x)) gives R = 1 - a^2 x^2
    r27, tc1, tc2 = composite.combined_fit(lambda t: 1 / (
        1 / composite.part_ohm((2.0, 1e-3, 0.0), t) + 1 / composite.part_ohm((2.0, -1e-3, 0.0), t)))
    print(f"check-composite: {r27:.6f} Ohm, {tc1 * 1e6:.6f} ppm/K, {tc2 * 1e6:.6f} ppm/K2")
    assert r27 == pytest.approx(1.0, rel=1e-12)
    assert tc1 == pytest.approx(0.0, abs=1e-15)
    assert tc2 == pytest.approx(-1e-6, rel=1e-9)


def test_combination_that_is_not_positive_stops():
    print("check-composite: parts that combine to zero or less at some temperature must stop")
    with pytest.raises(composite.NotPositive, match="combine to"):
        composite.combined_fit(lambda t: composite.part_ohm((1.0, -0.02, 0.0), t))


@pytest.mark.parametrize("switch_tc1, ratio", [(-1000e-6, 2.0), (-250e-6, 0.5), (100e-6, None)])
def test_equation8_ratio(switch_tc1, ratio):
    print(f"check-composite: a switch at {switch_tc1 * 1e6:+.0f} ppm/K against a +500 ppm/K "
          f"body cancels at R_body / R_switch = {ratio}")
    found = composite.cancelling_ratio((1.0, 500e-6, 0.0), (1.0, switch_tc1, 0.0))
    assert found == (pytest.approx(ratio) if ratio is not None else None)


@pytest.mark.parametrize("default, codes", [(62, (0, 255, 62)), (255, (0, 255)),
                                            (0, (0, 255))])
def test_check_codes(default, codes):
    print(f"check-composite: default code {default} gives the codes {codes}")
    assert composite.check_codes({"operating": {"default_code": default}}) == codes


@pytest.mark.parametrize("operating, message", [({}, "no \\[operating\\] default_code"),
                                                ({"default_code": "62"}, "not a whole number"),
                                                ({"default_code": 256}, "outside 0 to 255")])
def test_check_codes_stop_on_a_bad_default(operating, message):
    print(f"check-composite: a missing or garbled default code must stop ({message})")
    with pytest.raises(composite.CompositeError, match=message):
        composite.check_codes({"operating": operating})


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop(("tt", "r_res_high_po_0p35")), "no t27 of r_res_high_po_0p35"),
    (lambda rows: rows[("tt", "r_res_high_po_0p35")].update(tc1_ppm_k="49x.5"), "as '49x.5'"),
    (lambda rows: rows[("tt", "r_res_high_po_0p35")].update(t27="nan"), "as nan"),
    (lambda rows: rows.pop(("tt", "i_correction_at_125mV")), "no t27 of i_correction_at_125mV"),
])
def test_prediction_stops_on_bad_elements(change, message):
    print(f"check-composite: a missing or garbled element must stop ({message})")
    rows = element_table()
    change(rows)
    with pytest.raises(composite.CompositeError, match=message):
        composite.predict(rows, sizing.load(), 0)


def test_prediction_stops_without_correction_current():
    print("check-composite: a correction that carries no current has no resistance to fit")
    with pytest.raises(composite.CompositeError, match="code 0: the correction carries 0 A"):
        composite.predict(element_table(0.0), sizing.load(), 0)


def run_check(tree):
    """Write the netlist and run the check in a copy, with its own package first on the path."""
    environment = dict(os.environ, HOME=str(tree))
    for command in (["netlist"], ["check-composite"]):
        result = subprocess.run([sys.executable, "-m", "elk_trim", *command], cwd=tree,
                                capture_output=True, text=True, env=environment)
        if result.returncode != 0:
            return result
    return result


IGNORE = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info")


def test_clean_copy_passes_the_check(tmp_path):
    print("check-composite: the check passes on a clean copy, the control of the planted bug")
    clean = tmp_path / "clean"
    shutil.copytree(ROOT, clean, ignore=IGNORE)
    result = run_check(clean)
    print(result.stdout[-600:])
    assert result.returncode == 0, result.stderr


def test_planted_tc2_sign_flip_is_caught(tmp_path):
    print("check-composite: the check fails with the planted bug")
    planted = tmp_path / "planted"
    shutil.copytree(ROOT, planted, ignore=IGNORE)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=planted, check=True)
    result = run_check(planted)
    print(result.stdout[-600:])
    assert result.returncode != 0
    assert composite.DISAGREE in result.stdout
    # codes 0 and 255 pass on the clean copy, so the flipped tc2 must fail both, as a tc2 that
    # disagrees or as a prediction that bends below zero by 100 C
    for code in (0, 255):
        assert f"check-composite: code {code}: " in result.stdout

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


def elements():
    rows = {}
    for item, r27, tc1, tc2 in (("r_res_high_po_0p35", "40761", "498.5", "1.2"),
                                ("ron_g0", "37582.8", "-1862.6", "11.54"),
                                ("ron_code255_direct", "137.733", "-1323.3", "7.96")):
        rows[item] = {"t27": r27, "tc1_ppm_k": tc1, "tc2_ppm_k2": tc2}
    return rows


def test_prediction_weights_the_sections():
    print("check-composite: code 0 is 13 main segments, the series section and one unit")
    data = sizing.load()
    predicted = composite.predict(elements(), data, 0)
    print(f"check-composite: predicted {predicted['r27']:.0f} Ohm, "
          f"{predicted['tc1'] * 1e6:.2f} ppm/K")
    # 13 x 40761 + 2 x 40761 x 30.84 / 40.84 (the 30 um segments) + 37582.8
    assert predicted["r27"] == pytest.approx(629098, rel=2e-4)
    assert 300e-6 < predicted["tc1"] < 498.5e-6


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop("ron_g0"), "no t27 of ron_g0"),
    (lambda rows: rows["r_res_high_po_0p35"].update(tc1_ppm_k="49x.5"), "as '49x.5'"),
    (lambda rows: rows["r_res_high_po_0p35"].update(t27="nan"), "as nan"),
])
def test_prediction_stops_on_bad_elements(change, message):
    print(f"check-composite: a missing or garbled element must stop ({message})")
    rows = elements()
    change(rows)
    with pytest.raises(composite.CompositeError, match=message):
        composite.predict(rows, sizing.load(), 0)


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
    assert "opposite signs" in result.stdout

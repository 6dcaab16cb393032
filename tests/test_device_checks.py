"""Tests of the characterisation against hand values"""

import math

import pytest

from elk_trim import characterise, device_checks


def test_shift_tc_by_hand():
    print("device checks: 1,000 ppm/K and 2 ppm/K2 about 30 C restated about 27 C")
    tc1, tc2 = device_checks.shift_tc(1e-3, 2e-6, 30.0)
    # R(T) / R(30) = 1 + 1e-3 x + 2e-6 x^2 with x = T - 30, so about 27 C the scale is
    # 1 - 3e-3 + 18e-6 = 0.997018, the slope 1e-3 - 12e-6 and the curvature 2e-6
    assert tc1 == pytest.approx(0.988e-3 / 0.997018, rel=1e-12)
    assert tc2 == pytest.approx(2e-6 / 0.997018, rel=1e-12)


def test_equation5_by_hand():
    print("device checks: equation (5) for I_B = 0.25 uA, mu Cox = 240 uA/V2, 0.84 and 0.42/17")
    # 0.25e-6 x 240e-6 x 0.84^2 / (0.42 / 17) = 1.71360e-9, whose root is 4.13956e-5 S
    resistance = device_checks.equation5_ohm(0.25e-6, 240e-6, 0.84, 0.42 / 17)
    assert resistance == pytest.approx(24157.2, rel=1e-4)


def test_equation5_refuses_a_zero_term():
    print("device checks: a zero bias current cannot give R_ON")
    with pytest.raises(device_checks.CheckError, match="positive terms"):
        device_checks.equation5_ohm(0.0, 240e-6, 0.84, 0.42 / 17)


def test_relative_error_sense():
    print("device checks: a value above the hand value gives a positive error")
    assert device_checks.relative_error(110.0, 100.0) == pytest.approx(0.10)
    assert device_checks.relative_error(90.0, 100.0) == pytest.approx(-0.10)
    assert device_checks.relative_error(-110.0, -100.0) == pytest.approx(-0.10)
    with pytest.raises(device_checks.CheckError, match="expected value of 0"):
        device_checks.relative_error(1.0, 0.0)


@pytest.mark.parametrize("errors", [
    [("a", 0.002), ("b", -0.009), ("c", 0.004)],
    [("c", 0.004), ("b", -0.009), ("a", 0.002)],
])
def test_worst_in_both_orders(errors):
    print(f"device checks: the worst of {errors} is b")
    assert device_checks.worst(errors) == ("b", -0.009)


def test_worst_refuses_nothing_and_nan():
    print("device checks: no errors, or a nan error, cannot give a worst")
    with pytest.raises(device_checks.CheckError, match="no errors"):
        device_checks.worst([])
    with pytest.raises(device_checks.CheckError, match="nan"):
        device_checks.worst([("a", 0.1), ("b", math.nan)])
    with pytest.raises(device_checks.CheckError, match="nan"):
        device_checks.worst([("a", math.nan), ("b", 0.1)])


def code_table(direct, summed):
    table = {}
    for code in characterise.CODES:
        for kind, value in (("direct", direct), ("summed", summed)):
            row = {f"t{t}": str(value) for t in characterise.TEMPERATURES_C}
            table[("tt", f"ron_code{code}_{kind}")] = row
    return table


@pytest.mark.parametrize("summed, within", [(100.99, True), (101.01, False),
                                            (99.01, True), (98.99, False)])
def test_summation_edges(summed, within):
    print(f"device checks: summed {summed} Ohm against direct 100 Ohm is within 1%: {within}")
    rows = device_checks.summation_checks(code_table(100.0, summed), ["tt"])
    assert all((abs(row["error"]) <= device_checks.SUM_TOLERANCE) == within for row in rows)


def test_summation_needs_every_row():
    print("device checks: a characterisation without a code row must stop")
    table = code_table(100.0, 100.0)
    del table[("tt", "ron_code128_summed")]
    with pytest.raises(device_checks.CheckError, match="no t-20 of ron_code128_summed at tt"):
        device_checks.summation_checks(table, ["tt"])


@pytest.mark.parametrize("factor, fails", [(1.09, False), (1.11, True),
                                           (0.91, False), (0.89, True)])
def test_card_check_edges(factor, fails):
    print(f"device checks: a fitted tc2 at {factor} of the card fails: {fails}")
    rows = [{"item": "r", "corner": "tt", "tc1": 1e-3, "card_tc1": 1e-3, "error_tc1": 0.0,
             "tc2": 1e-6 * factor, "card_tc2": 1e-6, "error_tc2": factor - 1}]
    failures = device_checks.judge(rows, [])
    assert bool(failures) == fails
    if fails:
        assert "r tc2 at tt" in failures[0]


def test_judge_fails_a_nan_and_a_wide_sum():
    print("device checks: a nan card error and a 2% summation error both fail")
    rows = [{"item": "r", "corner": "tt", "tc1": 1e-3, "card_tc1": 1e-3, "error_tc1": math.nan,
             "tc2": 1e-6, "card_tc2": 1e-6, "error_tc2": 0.0}]
    sums = [{"code": 1, "where": "tt 27 C", "error": 0.02}]
    failures = device_checks.judge(rows, sums)
    assert len(failures) == 2

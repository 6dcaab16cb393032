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


SIZING = {"rcomp": {"main_segments": 20}, "operating": {"i1_ua": 0.5},
          "psa": {"unit_w_um": 0.42, "l_um": 6.0, "g0_stack": 1},
          "vreg": {"diode_w_um": 0.42, "diode_l_um": 17.0, "current_ua": 0.25}}


def code_table(scales):
    """Return a table whose direct R of every code is the summed R divided by the scale of
    its corner: 10 segments of 40 kOhm and linear elements, 20 uS in all at code 0."""
    table = {}
    for corner, scale in scales.items():
        columns = list(characterise.TEMPERATURES_C)
        table[(corner, characterise.SEGMENT_ITEM)] = {f"t{t}": "40000" for t in columns}
        for element in characterise.elements():
            siemens = {"g0": 15e-6, "correction": 5e-6}.get(element, 1e-6)
            for mv in characterise.NODE_MV:
                table[(corner, characterise.current_item(element, mv))] = {
                    f"t{t}": repr(siemens * mv * 1e-3) for t in columns}
        # g0, the correction and eight bit stacks, on or off, give 28 uS at every code
        summed = 400e3 + 1 / 28e-6
        for code in characterise.CODES:
            table[(corner, f"r_code{code}_direct")] = {f"t{t}": repr(summed / scale)
                                                       for t in columns}
    return table


@pytest.mark.parametrize("scale, within", [(1.0099, True), (1.0101, False),
                                           (0.9901, True), (0.9899, False)])
def test_summation_edges(scale, within):
    print(f"device checks: summed at {scale} of the direct R is within 1%: {within}")
    rows = device_checks.summation_checks(code_table({"tt": scale}), ["tt"], SIZING)
    for row in rows:
        print(f"device checks: code {row['code']} {row['error'] * 100:+.3f}% at {row['where']}")
    assert all((abs(row["error"]) <= device_checks.SUM_TOLERANCE) == within for row in rows)


@pytest.mark.parametrize("scales, where", [({"tt": 1.002, "ss": 0.995}, "ss"),
                                           ({"tt": 0.995, "ss": 1.002}, "tt")])
def test_summation_takes_the_worst_corner(scales, where):
    print(f"device checks: the worst of {scales} is {where}")
    rows = device_checks.summation_checks(code_table(scales), ["tt", "ss"], SIZING)
    assert all(row["where"].startswith(f"{where} ") for row in rows)
    assert all(row["error"] == pytest.approx(-0.005, rel=1e-6) for row in rows)


def test_summation_needs_every_row():
    print("device checks: a characterisation without a direct code or an element current "
          "must stop")
    table = code_table({"tt": 1.0})
    del table[("tt", "r_code128_direct")]
    with pytest.raises(device_checks.CheckError, match="no t-20 of r_code128_direct at tt"):
        device_checks.summation_checks(table, ["tt"], SIZING)
    table = code_table({"tt": 1.0})
    del table[("tt", "i_bit3_off_at_100mV")]
    with pytest.raises(device_checks.CheckError, match="no t-20 of i_bit3_off_at_100mV"):
        device_checks.summation_checks(table, ["tt"], SIZING)


def test_summation_out_of_range_stops():
    print("device checks: a code whose node would pass 450 mV must stop, not pass")
    table = code_table({"tt": 1.0})
    for element in characterise.elements():
        for mv in characterise.NODE_MV:
            table[("tt", characterise.current_item(element, mv))]["t100"] = repr(1e-12 * mv)
    with pytest.raises(device_checks.CheckError, match="code 0 at tt 100 C: .* outside"):
        device_checks.summation_checks(table, ["tt"], SIZING)


def test_equation5_reads_a_stack_as_a_longer_device():
    print("device checks: a g0 stack of three units has three times the R_ON of equation (5)")
    table = {("tt", item): {"t27": text} for item, text in (
        ("ron_g0", "200000"), ("vga", "0.75"), ("vth_regulator", "0.44"), ("vth_g0", "0.45"))}
    single = device_checks.equation5_checks(table, ["tt"], SIZING)[0]
    stacked_sizing = dict(SIZING, psa=dict(SIZING["psa"], g0_stack=3))
    stacked = device_checks.equation5_checks(table, ["tt"], stacked_sizing)[0]
    print(f"device checks: equation (5) gives {single['equation5']:.0f} and "
          f"{stacked['equation5']:.0f} Ohm")
    assert stacked["equation5"] == pytest.approx(3 * single["equation5"], rel=1e-12)
    assert single["overdrive_switch"] == pytest.approx(0.30)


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

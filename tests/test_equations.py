"""Hand equation tests"""

import math

import pytest

from elk_trim import equations


def test_thermal_voltage_at_27_c():
    print("equations: V_T at 27 C is 25.8649 mV")
    # 8.617333e-5 eV/K x 300.15 K
    assert equations.thermal_voltage_v(27.0) == pytest.approx(0.0258649, rel=1e-5)


def test_bias_current_for_n_8_and_215_kohm():
    print("equations: I_B for N = 8 and R_B = 215 kOhm at 27 C")
    # ln 8 = 2.079442, times 25.8649 mV is 53.785 mV, over 215 kOhm is 0.250161 uA
    assert equations.bias_current_a(8, 215e3, 27.0) == pytest.approx(0.250161e-6, rel=1e-5)


def test_bias_current_is_ptat():
    print("equations: I_B at 100 C is 373.15 / 300.15 of its 27 C value")
    ratio = equations.bias_current_a(8, 215e3, 100.0) / equations.bias_current_a(8, 215e3, 27.0)
    assert ratio == pytest.approx(373.15 / 300.15, rel=1e-12)


@pytest.mark.parametrize("n_ratio", [1, 0.5])
def test_bias_current_refuses_n_of_one_or_less(n_ratio):
    print(f"equations: N = {n_ratio} gives no bias current")
    with pytest.raises(equations.EquationError, match="above 1"):
        equations.bias_current_a(n_ratio, 215e3)


def test_period_for_the_operating_point():
    print("equations: 6.3 pF + 6.3 pF at 600 kOhm with 2 x 150 ns is 7.86 us")
    # (6.3e-12 + 6.3e-12) x 600e3 = 7.56 us, plus 0.3 us
    assert equations.period_s(6.3e-12, 6.3e-12, 600e3, 150e-9) == pytest.approx(7.86e-6)
    assert equations.period_matched_s(6.3e-12, 6.3e-12, 600e3, 150e-9) == pytest.approx(7.86e-6)


def test_period_follows_the_current_ratio():
    print("equations: I1 2% above I2 makes the first term 2% longer")
    base = equations.period_s(6.3e-12, 6.3e-12, 600e3)
    assert equations.period_s(6.3e-12, 6.3e-12, 600e3, 0.0, 1.02) == pytest.approx(1.02 * base)
    with pytest.raises(equations.EquationError, match="c1_f must be a positive"):
        equations.period_s(0.0, 6.3e-12, 600e3)


def test_on_resistance_by_hand():
    print("equations: equation (5) for 0.25 uA, 240 uA/V2, W/L 0.84 and 0.42/17")
    # 0.25e-6 x 240e-6 x 0.7056 / 0.0247059 = 1.71360e-9, and 1 / sqrt of it is 24157 Ohm
    assert equations.on_resistance_ohm(0.25e-6, 240e-6, 0.84, 0.42 / 17) == \
        pytest.approx(24157.2, rel=1e-4)


def test_composite_ratio_by_hand():
    print("equations: equation (8) for TC- = -2,470, TC+ = +514 and T_SW = -1,863 ppm/K")
    # alpha = 10: denominator 514e-6 - 186.3e-6 = 327.7e-6, ratio 2470 / 327.7 = 7.5374
    assert equations.composite_ratio(514e-6, -2470e-6, -1863e-6, 10.0) == \
        pytest.approx(7.53738, rel=1e-5)


def test_composite_ratio_without_a_solution():
    print("equations: a negative TC- with T_SW/alpha below -TC+ has no positive ratio")
    with pytest.raises(equations.EquationError, match="no positive ratio"):
        equations.composite_ratio(514e-6, -2470e-6, -1863e-6, 2.0)
    with pytest.raises(equations.EquationError, match="is zero"):
        equations.composite_ratio(500e-6, -2470e-6, -1000e-6, 2.0)


def plan_design():
    return {"mirror_area_um2": 500.0, "mirror_gm_over_id": 6.1, "input_area_um2": 170.0,
            "load_area_um2": 170.0, "load_gm_ratio": 1.0, "v_r_v": 0.30,
            "resistor_area_um2": 114.0, "resistor": "res_xhigh_po", "diode_area_um2": 7.14,
            "switch_area_um2": 0.21, "switch_overdrive_v": 0.15, "ron_share": 0.0}


def test_sigma_f_terms_against_the_plan():
    print("equations: the plan's mismatch budget, term by term, from the kit's coefficients")
    constants = equations.mismatch_constants()
    terms = equations.sigma_f_terms(plan_design(), constants)
    print("equations: " + ", ".join(f"{name} {value * 100:.3f}%" for name, value in terms.items()))
    # sqrt(2) x 6.1 x 10.89 mV um / sqrt(500 um2) = 0.420%
    assert terms["mirror"] == pytest.approx(math.sqrt(2) * 6.1 * 10.89e-3 / math.sqrt(500))
    assert terms["mirror"] == pytest.approx(0.00420, abs=5e-5)
    # sqrt(2) x hypot(10.89, 5.456) mV um / sqrt(170 um2) / 0.30 V = 0.440%
    assert terms["comparator"] == pytest.approx(0.00440, abs=5e-5)
    # 4.64% um / sqrt(114 um2) = 0.435%
    assert terms["resistor"] == pytest.approx(0.00435, abs=5e-5)
    assert terms["regulator_and_switch"] == 0.0
    assert terms["total"] == pytest.approx(math.sqrt(0.00420 ** 2 + 0.00440 ** 2 + 0.00435 ** 2),
                                           abs=1e-4)


def test_sigma_f_switch_term_grows_with_the_share():
    print("equations: a 20% R_ON share adds its gate mismatch over the switch overdrive")
    design = plan_design()
    design["ron_share"] = 0.2
    terms = equations.sigma_f_terms(design, equations.mismatch_constants())
    gate = math.hypot(5.456e-3 / math.sqrt(7.14), 5.456e-3 / math.sqrt(0.21))
    assert terms["regulator_and_switch"] == pytest.approx(0.2 * gate / 0.15)


def test_sigma_f_refuses_a_missing_area():
    print("equations: a design without its mirror area stops")
    design = plan_design()
    del design["mirror_area_um2"]
    with pytest.raises(equations.EquationError, match="mirror_area_um2"):
        equations.sigma_f_terms(design, equations.mismatch_constants())


def test_mismatch_constants_come_from_the_kit():
    print("equations: mismatch coefficients read from the kit")
    constants = equations.mismatch_constants()
    # continuous/models_global.spice: sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02
    assert constants["pfet_01v8_lvt"] == pytest.approx(1.089e-2)
    assert constants["nfet_01v8_lvt"] == pytest.approx(5.456e-3)
    with pytest.raises(equations.EquationError):
        equations.mismatch_constants(pdk_root="/nokit")

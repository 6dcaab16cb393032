"""Hand equations"""

import math

from elk_trim import kitcard

BOLTZMANN_J_K = 1.380649e-23
CHARGE_C = 1.602176634e-19
ZERO_C_IN_K = 273.15

# Kit mismatch coefficients, each sigma times the square root of the area in um2
THRESHOLD_MISMATCH = {
    "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
}
RESISTOR_MISMATCH = {
    "res_high_po": "sw_mm_sky130_fd_pr__res_high_po",
    "res_xhigh_po": "sw_mm_sky130_fd_pr__res_xhigh_po",
}


class EquationError(Exception):
    pass


def positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise EquationError(f"{name} must be a positive number, not {value!r}")


def thermal_voltage_v(temperature_c):
    kelvin = temperature_c + ZERO_C_IN_K
    positive(temperature_k=kelvin)
    return BOLTZMANN_J_K * kelvin / CHARGE_C


# Period

def period_s(c1_f, c2_f, r_ohm, t_delay_s=0.0, i1_over_i2=1.0):
    """Equation (2), T = (I1/I2) (C1 + C2) R + 2 t_delay, in s."""
    positive(c1_f=c1_f, c2_f=c2_f, r_ohm=r_ohm, i1_over_i2=i1_over_i2)
    if t_delay_s < 0:
        raise EquationError(f"t_delay_s must not be negative, not {t_delay_s}")
    return i1_over_i2 * (c1_f + c2_f) * r_ohm + 2 * t_delay_s


def period_matched_s(c1_f, c2_f, r_ohm, t_delay_s=0.0):
    """Equation (3), T = (C1 + C2) R + 2 t_delay with I1 = I2, in s."""
    return period_s(c1_f, c2_f, r_ohm, t_delay_s, 1.0)


# Composite resistor

def on_resistance_ohm(bias_current_a, mu_cox_a_v2, switch_ratio, diode_ratio):
    """Equation (5), R_ON = 1 / sqrt(I_B mu Cox (W/L)_SW^2 / (W/L)_B), in Ohm."""
    positive(bias_current_a=bias_current_a, mu_cox_a_v2=mu_cox_a_v2,
             switch_ratio=switch_ratio, diode_ratio=diode_ratio)
    return 1 / math.sqrt(bias_current_a * mu_cox_a_v2 * switch_ratio ** 2 / diode_ratio)


def composite_ratio(tc_plus_k, tc_minus_k, tc_switch_k, alpha):
    """Equation (8), R_+TC / R_-TC = -TC- / (TC+ + T_SW / alpha), with alpha = R_+TC / R_ON.

    The TCs are in 1/K. A ratio that is not positive has no composite resistor, and stops.
    """
    positive(alpha=alpha)
    denominator = tc_plus_k + tc_switch_k / alpha
    if denominator == 0:
        raise EquationError("TC+ + T_SW / alpha is zero, so equation (8) has no ratio")
    ratio = -tc_minus_k / denominator
    if not ratio > 0:
        raise EquationError(f"equation (8) gives {ratio:.4g}: with TC- = {tc_minus_k:.4g}/K, "
                            f"TC+ = {tc_plus_k:.4g}/K and T_SW/alpha = "
                            f"{tc_switch_k / alpha:.4g}/K no positive ratio cancels the TC")
    return ratio


# Bias

def bias_current_a(n_ratio, r_b_ohm, temperature_c=27.0):
    """Equation (9), I_B = ln N V_T / R_B, in A."""
    positive(r_b_ohm=r_b_ohm)
    if not n_ratio > 1:
        raise EquationError(f"the mirror ratio N must be above 1, not {n_ratio}")
    return math.log(n_ratio) * thermal_voltage_v(temperature_c) / r_b_ohm


# Mismatch

def mismatch_constants(corner="tt", pdk_root=None):
    """Read the kit's mismatch coefficients (V um for thresholds, fraction um for resistors)."""
    names = {**THRESHOLD_MISMATCH, **RESISTOR_MISMATCH}
    try:
        return {device: kitcard.parameter(name, corner, pdk_root) for device, name in names.items()}
    except kitcard.KitCardError as error:
        raise EquationError(str(error)) from None


def sigma_f_terms(design, constants):
    """Return the Pelgrom estimate of sigma of f / f, term by term, with their root sum square.

    design holds the areas in um2, gm/Id of the I1 and I2 mirror devices (1/V), the ratio of
    the comparator load's gm to the input's, V_R, the R_ON share of R and the switch overdrive.
    """
    for key in ("mirror_area_um2", "mirror_gm_over_id", "input_area_um2", "load_area_um2",
                "v_r_v", "resistor_area_um2", "diode_area_um2", "switch_area_um2",
                "switch_overdrive_v"):
        positive(**{key: design.get(key)})
    if design.get("load_gm_ratio", -1) < 0 or not 0 <= design.get("ron_share", -1) < 1:
        raise EquationError("load_gm_ratio must not be negative and ron_share must lie in 0 to 1")
    pfet, nfet = constants["pfet_01v8_lvt"], constants["nfet_01v8_lvt"]
    resistor = constants[design.get("resistor", "res_high_po")]

    # I1 / I2 from two mirror devices
    mirror = math.sqrt(2) * design["mirror_gm_over_id"] * pfet / math.sqrt(design["mirror_area_um2"])

    # Comparator offset against V_R, input pair and load pair
    offset_v = math.sqrt(2) * math.hypot(
        pfet / math.sqrt(design["input_area_um2"]),
        design["load_gm_ratio"] * nfet / math.sqrt(design["load_area_um2"]))
    comparator = offset_v / design["v_r_v"]

    # R from the whole resistor body
    resistance = resistor / math.sqrt(design["resistor_area_um2"])

    # R_ON share from the regulator diode and the switch thresholds
    gate_v = math.hypot(nfet / math.sqrt(design["diode_area_um2"]),
                        nfet / math.sqrt(design["switch_area_um2"]))
    switch = design["ron_share"] * gate_v / design["switch_overdrive_v"]

    terms = {"mirror": mirror, "comparator": comparator, "resistor": resistance,
             "regulator_and_switch": switch}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms

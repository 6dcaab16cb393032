"""Device characterisation tests"""

from pathlib import Path

import pytest

from elk_trim import characterise, sizing

CASES = Path(__file__).parent / "cases"
TEMPERATURES = characterise.TEMPERATURES_C


def synthetic(r27, tc1, tc2):
    return [r27 * (1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2) for t in TEMPERATURES]


def test_fit_gives_back_a_known_resistance():
    print("characterise: R27 = 10 kOhm, tc1 = +1,500 ppm/K, tc2 = -3 ppm/K2 is fitted back")
    r27, tc1, tc2 = characterise.fit_tc(TEMPERATURES, synthetic(10e3, 1.5e-3, -3e-6))
    print(f"characterise: fitted {r27:.3f} Ohm, {tc1 * 1e6:.3f} ppm/K, {tc2 * 1e6:.4f} ppm/K2")
    assert r27 == pytest.approx(10e3, rel=1e-9)
    assert tc1 == pytest.approx(1.5e-3, rel=1e-9)
    assert tc2 == pytest.approx(-3e-6, rel=1e-9)
    assert tc1 > 0 and tc2 < 0


def test_fit_keeps_the_signs_the_other_way_round():
    print("characterise: tc1 = -800 ppm/K with tc2 = +5 ppm/K2 keeps both signs")
    _, tc1, tc2 = characterise.fit_tc(TEMPERATURES, synthetic(50e3, -8e-4, 5e-6))
    assert tc1 == pytest.approx(-8e-4, rel=1e-9)
    assert tc2 == pytest.approx(5e-6, rel=1e-9)


def test_fit_refuses_four_temperatures():
    print("characterise: four temperatures are too few for a fit")
    with pytest.raises(characterise.CharacteriseError, match="at least 5 temperatures"):
        characterise.fit_tc([-20, 27, 50, 100], [1, 2, 3, 4])


@pytest.mark.parametrize("temperatures", [
    [-21, 0, 27, 50, 75, 100],
    [-20, 0, 27, 50, 75, 101],
])
def test_fit_refuses_temperatures_outside_the_range(temperatures):
    print(f"characterise: {temperatures} reaches outside -20 to 100 C")
    with pytest.raises(characterise.CharacteriseError, match="outside -20 to 100 C"):
        characterise.fit_tc(temperatures, synthetic(1e3, 1e-3, 0))


def test_fit_refuses_values_that_are_not_finite():
    print("characterise: a nan value cannot be fitted")
    values = synthetic(1e3, 1e-3, 0)
    values[2] = float("nan")
    with pytest.raises(characterise.CharacteriseError, match="not finite"):
        characterise.fit_tc(TEMPERATURES, values)


def linear(siemens):
    """Return the currents at the stored node voltages of an element of constant conductance."""
    return [siemens * mv * 1e-3 for mv in characterise.NODE_MV]


def test_node_of_linear_elements():
    print("characterise: 1 uS and 3 uS at the node carry 0.1 uA at 25 mV")
    vx = characterise.solve_node({"g0": linear(1e-6), "correction": linear(3e-6)}, 1e-7)
    assert vx == pytest.approx(0.025, rel=1e-9)


def test_node_between_stored_points_of_a_triode_curve():
    print("characterise: a square-law triode element is read between its stored points")
    # I = k (Vov V - V^2 / 2) with k = 20 uA/V2 and Vov = 0.5 V
    def triode(v):
        return 20e-6 * (0.5 * v - v * v / 2)
    currents = {"g0": [triode(mv * 1e-3) for mv in characterise.NODE_MV]}
    for vx in (0.012, 0.063, 0.137, 0.26):
        found = characterise.solve_node(currents, triode(vx))
        print(f"characterise: {vx * 1e3:.0f} mV found at {found * 1e3:.4f} mV")
        assert found == pytest.approx(vx, rel=1e-2)


def test_node_outside_the_stored_range_stops():
    print("characterise: a current that needs more than 450 mV must stop")
    with pytest.raises(characterise.CharacteriseError, match="outside the 0 to"):
        characterise.solve_node({"g0": linear(1e-6)}, 0.46e-6)
    with pytest.raises(characterise.CharacteriseError, match="outside the characterised"):
        characterise.element_current(linear(1e-6), 0.451)


def test_node_of_a_falling_sum_stops():
    print("characterise: a summed current that falls with the node voltage must stop")
    currents = linear(1e-6)
    currents[3] = currents[2] * 0.9
    with pytest.raises(characterise.CharacteriseError, match="does not rise"):
        characterise.solve_node({"g0": currents}, 1e-8)


def synthetic_table(segment, conductances):
    """Return a characterisation table at tt with one segment and linear elements."""
    table = {("tt", characterise.SEGMENT_ITEM): {f"t{t}": str(segment) for t in TEMPERATURES}}
    for element in characterise.elements():
        for mv, current in zip(characterise.NODE_MV, linear(conductances.get(element, 1e-15))):
            table[("tt", characterise.current_item(element, mv))] = {
                f"t{t}": repr(current) for t in TEMPERATURES}
    return table


@pytest.mark.parametrize("code, siemens", [(0, 5e-6 + 1e-6 + 8e-15),
                                           (129, 5e-6 + 1e-6 + 3e-6 + 6e-15)])
def test_summed_code_is_body_and_node(code, siemens):
    print(f"characterise: code {code} is 10 segments of 40 kOhm and the node at I1 over "
          f"{siemens * 1e6:.2f} uS")
    data = {"rcomp": {"main_segments": 20}, "operating": {"i1_ua": 0.5}}
    table = synthetic_table(40e3, {"g0": 5e-6, "correction": 1e-6, "bit0_on": 2e-6,
                                   "bit7_on": 1e-6})
    resistance, vx = characterise.summed_code(table, "tt", 27, code, data)
    assert vx == pytest.approx(0.5e-6 / siemens, rel=1e-6)
    assert resistance == pytest.approx(400e3 + 1 / siemens, rel=1e-6)
    hot, _ = characterise.summed_code(table, "tt", 100, code, data)
    assert hot == pytest.approx(resistance, rel=1e-6)


def test_summed_code_needs_every_element():
    print("characterise: a table without the correction's currents must stop")
    data = {"rcomp": {"main_segments": 20}, "operating": {"i1_ua": 0.5}}
    table = synthetic_table(40e3, {"g0": 5e-6})
    del table[("tt", "i_correction_at_75mV")]
    with pytest.raises(characterise.CharacteriseError, match="no t27 of i_correction_at_75mV"):
        characterise.summed_code(table, "tt", 27, 0, data)


def test_code_elements_take_each_bit_on_or_off():
    print("characterise: code 165 connects g0, bits 0, 2, 5 and 7 on, the rest off, and the "
          "correction")
    assert characterise.code_elements(165) == [
        "g0", "bit0_on", "bit1_off", "bit2_on", "bit3_off", "bit4_off", "bit5_on", "bit6_off",
        "bit7_on", "correction"]


def test_i1_is_ptat():
    print("characterise: I1 is 0.5 uA at 27 C and rises with the absolute temperature")
    data = {"operating": {"i1_ua": 0.5}}
    assert characterise.i1_at(data, 27) == pytest.approx(0.5e-6, rel=1e-12)
    assert characterise.i1_at(data, 100) == pytest.approx(0.5e-6 * 373.15 / 300.15, rel=1e-12)


def test_deck_holds_every_stack_on_and_off():
    print("characterise: the deck holds each stack on and off at the node, and every code")
    data = sizing.load()
    text = characterise.deck(data, "tt", "/kit/sky130.lib.spice")
    stacks = data["psa"]["g0_stack"] + 2 * sum(data["psa"]["bit_stacks"])
    devices = data["correction"]["devices"]
    on_node = sum(1 for line in text.splitlines() if line.startswith("XE"))
    print(f"characterise: {on_node} devices on the node, {stacks + devices} expected")
    assert on_node == stacks + devices
    for code in characterise.CODES:
        assert f"BI{code} 0 T{code} I = " in text
    assert "XEbit3_off_1 Abit3_off 0 Ebit3_off_1 0 " in text
    assert ".lib /kit/sky130.lib.spice tt" in text
    assert " m=" not in text
    assert text.rstrip().endswith(".end")


def test_sweep_points_are_checked():
    print("characterise: a node voltage off the 25 mV steps must stop")
    with pytest.raises(characterise.CharacteriseError, match="not a point of the 0 to 450 mV"):
        characterise.sweep_index(60)
    assert characterise.sweep_index(450) == 18


def test_read_csv_stops_on_bad_files(tmp_path):
    print("characterise: a missing, headless or garbled characterisation file must stop")
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        characterise.read_csv(tmp_path / "none.csv")
    headless = tmp_path / "headless.csv"
    headless.write_text(",".join(characterise.COLUMNS) + "\n")
    with pytest.raises(characterise.CharacteriseError, match="first line"):
        characterise.read_csv(headless)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join([
        characterise.HEADER, ",".join(characterise.COLUMNS),
        "tt,vga,V,0.73127,0.740638,0.75428,0.76x,0.781092,0.796235,694.215,0.928041"]) + "\n")
    with pytest.raises(characterise.CharacteriseError, match="not a number"):
        characterise.read_csv(garbled)

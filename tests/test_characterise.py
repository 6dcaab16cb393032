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


def test_summed_on_resistance_of_linear_switches():
    print("characterise: two constant 1 uS and 3 uS switches give 250 kOhm at any current")
    tables = {"g0": [1e-6] * len(characterise.VDS_V), "bit0": [3e-6] * len(characterise.VDS_V)}
    resistance = characterise.summed_ron(tables, ["g0", "bit0"], 1e-7)
    assert resistance == pytest.approx(250e3, rel=1e-9)


def test_summed_on_resistance_follows_the_drain_voltage():
    print("characterise: a switch whose conductance halves from 1 mV to 10 mV is read at its Vds")
    table = [2e-6 if v <= 1e-3 else 1e-6 if v >= 1e-2 else None for v in characterise.VDS_V]
    table[characterise.VDS_V.index(3e-3)] = 2e-6 - 1e-6 * 2 / 9  # linear from 1 mV to 10 mV
    tables = {"g0": table}
    # 2 nA across 2 uS is 1 mV, at the end of the flat part
    assert characterise.summed_ron(tables, ["g0"], 2e-9) == pytest.approx(5e5, rel=1e-9)
    # 50 nA across 1 uS is 50 mV, inside the other flat part
    assert characterise.summed_ron(tables, ["g0"], 5e-8) == pytest.approx(1e6, rel=1e-9)


def test_summed_on_resistance_outside_the_table_stops():
    print("characterise: a current that needs more than 100 mV must stop")
    tables = {"g0": [1e-6] * len(characterise.VDS_V)}
    with pytest.raises(characterise.CharacteriseError, match="outside the characterised"):
        characterise.summed_ron(tables, ["g0"], 1e-6)


def test_deck_repeats_every_unit():
    print("characterise: the deck holds each switch unit once per drain voltage")
    data = sizing.load()
    text = characterise.deck(data, "tt", "/kit/sky130.lib.spice")
    units = sum(1 for line in text.splitlines() if line.startswith("XG"))
    expected = (data["psa"]["g0_units"] + sum(data["psa"]["bit_units"])) * len(characterise.VDS_V)
    print(f"characterise: {units} conductance units, {expected} expected")
    assert units == expected
    assert ".lib /kit/sky130.lib.spice tt" in text
    assert " m=" not in text
    assert text.rstrip().endswith(".end")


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
        "tt,vg,V,0.653174,0.655267,0.658922,0.66x,0.667476,0.672827,227.439,0.84454"]) + "\n")
    with pytest.raises(characterise.CharacteriseError, match="not a number"):
        characterise.read_csv(garbled)

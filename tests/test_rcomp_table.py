"""Resistance table tests"""

from pathlib import Path

import pytest

from elk_trim import rcomp_parts, rcomp_table, sizing

CASES = Path(__file__).parent / "cases"
# Linear stand-ins: a 40 kOhm unit and a correction device of 400 kOhm
UNIT = [v / 40e3 for v in rcomp_table.VOLTAGES_V]
CORRECTION = [v / 400e3 for v in rcomp_table.VOLTAGES_V]
NONE = [0.0] * len(rcomp_table.VOLTAGES_V)


@pytest.fixture
def data():
    return sizing.load()


def figures_at(data, scale):
    """Return figures whose resistances are the hand values times scale."""
    figures = {f"i_unit{j}": i for j, i in enumerate(UNIT)}
    figures.update({f"i_corr{j}": i for j, i in enumerate(CORRECTION)})
    for code in rcomp_table.CODES:
        figures[f"r_code{code}"] = rcomp_table.hand_ohm(data, code, UNIT, CORRECTION) * scale
    return figures


def hand_sizing(devices=1):
    return {"rcomp": {"main_segments": 20, "main_segment_l_um": 40.0},
            "psa": {"g0_stack": 1, "bit_stacks": [128, 64, 32, 16, 8, 4, 2, 1]},
            "correction": {"devices": devices}, "operating": {"i1_ua": 0.5}}


def test_hand_value_stops_outside_the_codes(data):
    print("rcomp-table: the hand value of code 256 must stop")
    with pytest.raises(rcomp_parts.CodeError, match="outside 0 to 255"):
        rcomp_table.hand_ohm(data, 256, UNIT, CORRECTION)


def test_hand_value_falls_with_code(data):
    print("rcomp-table: R falls as the code rises")
    values = [rcomp_table.hand_ohm(data, code, UNIT, CORRECTION) for code in (0, 1, 128, 255)]
    assert values == sorted(values, reverse=True)


def test_hand_value_by_hand():
    print("rcomp-table: code 128 of 20 segments of 40 um, a 40 kOhm unit, no correction")
    # bit 7 is a stack of one, as strong as g0, so the switches are 20 kOhm
    expected = 10 * rcomp_parts.segment_ohm(40.0) + 20e3
    assert rcomp_table.hand_ohm(hand_sizing(), 128, UNIT, NONE) == pytest.approx(expected,
                                                                                 rel=1e-9)


def test_hand_value_with_the_correction_by_hand():
    print("rcomp-table: code 0 with four 400 kOhm correction devices beside a 40 kOhm unit")
    # 40 kOhm in parallel with 100 kOhm is 28.571 kOhm
    expected = 10 * rcomp_parts.segment_ohm(40.0) + 1 / (1 / 40e3 + 4 / 400e3)
    assert rcomp_table.hand_ohm(hand_sizing(4), 0, UNIT, CORRECTION) == pytest.approx(expected,
                                                                                      rel=1e-9)


def test_node_beyond_the_curves_stops():
    print("rcomp-table: a node that would sit above the last simulated voltage must stop")
    weak = [i / 1000 for i in UNIT]
    with pytest.raises(rcomp_table.TableError, match="code 0: .* is outside the 0 to"):
        rcomp_table.hand_ohm(hand_sizing(), 0, weak, NONE)


def test_short_curve_stops():
    print("rcomp-table: a curve with a point missing must stop")
    with pytest.raises(rcomp_table.TableError, match="needs 10 points, not 9"):
        rcomp_table.hand_ohm(hand_sizing(), 0, UNIT[:-1], NONE)


@pytest.mark.parametrize("scale, within", [
    (1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_tolerance_edges(data, scale, within):
    print(f"rcomp-table: simulated at {scale} of the hand value")
    rows = rcomp_table.compare(data, figures_at(data, scale))
    assert all(row["within"] is within for row in rows)


def test_one_code_outside_is_found(data):
    print("rcomp-table: one code outside in either order")
    for bad in (0, 255):
        figures = figures_at(data, 1.0)
        figures[f"r_code{bad}"] *= 1.06
        rows = rcomp_table.compare(data, figures)
        assert [row["code"] for row in rows if not row["within"]] == [bad]


def test_parse_ngspice_output():
    print("rcomp-table: reading a committed ngspice output")
    figures = rcomp_table.parse((CASES / "rcomp_codes_ngspice.out").read_text(), "case")
    assert figures["r_code0"] == 626882
    assert figures["i_corr3"] == pytest.approx(1.20776e-08)


END = "elk_trim_run_complete = 1\n"
ELEMENTS = "".join(f"i_unit{j} = 1\ni_corr{j} = 1\n" for j in range(len(rcomp_table.VOLTAGES_V)))


@pytest.mark.parametrize("text, message", [
    ("r_code0 = 1\nr_code1 = 1\nr_code128 = 1\n" + END,
     "no value printed for r_code255"),
    ("r_code0 = 6288O2\n" + END, "cannot read 'r_code0 = 6288O2'"),
    ("r_code0 = nan\n" + END, "r_code0 is nan"),
    ("r_code0 = -5\nr_code1 = 1\nr_code128 = 1\nr_code255 = 1\n" + ELEMENTS + END,
     "r_code0 must be above zero"),
    ("r_code0 = 1\nr_code1 = 1\nr_code128 = 1\nr_code255 = 1\n" + ELEMENTS,
     "stops before the end"),
    ("", "stops before the end"),
])
def test_parse_stops_on_bad_output(text, message):
    print(f"rcomp-table: bad output must stop ({message})")
    with pytest.raises(rcomp_table.TableError, match=message):
        rcomp_table.parse(text, "case")


def test_missing_netlist_stops(tmp_path):
    print("rcomp-table: a missing extracted netlist must stop")
    with pytest.raises(rcomp_table.TableError, match="does not exist"):
        rcomp_table.main(netlist=tmp_path / "none.spice", table_path=tmp_path / "t.md")


def test_deck_has_every_field(data, tmp_path):
    print("rcomp-table: the written deck has no field left")
    deck = rcomp_table.write_deck(data, "/kit/sky130.lib.spice", "x.spice", run_dir=tmp_path)
    text = deck.read_text()
    assert "{" not in text
    assert text.count("pdro_rcomp\n") == len(rcomp_table.CODES)
    assert "X255 T255 VGA VGB VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 pdro_rcomp" in text
    assert "X1 T1 VGA VGB 0 0 0 0 0 0 0 VDD VDD 0 pdro_rcomp" in text
    assert "XU0 UD0 VGA 0 0 " in text and "XK9 KD9 VGB 0 0 " in text
    assert "XDA VGA VGA 0 0 " in text and "BDB 0 VGB I = " in text

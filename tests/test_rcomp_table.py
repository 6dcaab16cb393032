"""Resistance table tests"""

from pathlib import Path

import pytest

from elk_trim import rcomp_parts, rcomp_table, sizing

CASES = Path(__file__).parent / "cases"
UNIT = 1 / 40e3


@pytest.fixture
def data():
    return sizing.load()


def figures_at(data, scale):
    """Return figures whose resistances are the hand values times scale."""
    figures = {"g_unit": UNIT}
    for code in rcomp_table.CODES:
        figures[f"r_code{code}"] = rcomp_table.hand_ohm(data, code, UNIT) * scale
    return figures


def test_hand_value_stops_outside_the_codes(data):
    print("rcomp-table: the hand value of code 256 must stop")
    with pytest.raises(rcomp_parts.CodeError, match="outside 0 to 255"):
        rcomp_table.hand_ohm(data, 256, UNIT)


def test_hand_value_falls_with_code(data):
    print("rcomp-table: R falls as the code rises, by the switch share only")
    values = [rcomp_table.hand_ohm(data, code, UNIT) for code in (0, 1, 128, 255)]
    assert values == sorted(values, reverse=True)
    assert values[0] - values[3] == pytest.approx(40e3 - 40e3 / 256, rel=1e-9)


@pytest.mark.parametrize("scale, within", [
    (1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_tolerance_edges(data, scale, within):
    print(f"rcomp-table: simulated at {scale} of the hand value")
    rows = rcomp_table.compare(data, figures_at(data, scale))
    assert all(row["within"] is within for row in rows)


def test_one_code_outside_is_found(data):
    print("rcomp-table: one code outside in either order")
    for bad in (0, 255):
        figures = figures_at(data, 1.0)
        figures[f"r_code{bad}"] *= 1.2
        rows = rcomp_table.compare(data, figures)
        assert [row["code"] for row in rows if not row["within"]] == [bad]


def test_parse_ngspice_output():
    print("rcomp-table: reading a committed ngspice output")
    figures = rcomp_table.parse((CASES / "rcomp_codes_ngspice.out").read_text(), "case")
    assert figures["r_code0"] == 628802
    assert figures["g_unit"] == pytest.approx(2.76265e-05)


END = "elk_trim_run_complete = 1\n"


@pytest.mark.parametrize("text, message", [
    ("r_code0 = 1\nr_code1 = 1\nr_code128 = 1\ng_unit = 1\n" + END,
     "no value printed for r_code255"),
    ("r_code0 = 6288O2\n" + END, "cannot read 'r_code0 = 6288O2'"),
    ("r_code0 = nan\n" + END, "r_code0 is nan"),
    ("r_code0 = -5\nr_code1 = 1\nr_code128 = 1\nr_code255 = 1\ng_unit = 1\n" + END,
     "r_code0 must be above zero"),
    ("r_code0 = 1\nr_code1 = 1\nr_code128 = 1\nr_code255 = 1\ng_unit = 1\n",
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
    assert "X255 T255 VG VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 pdro_rcomp" in text
    assert "X1 T1 VG 0 0 0 0 0 0 0 VDD VDD 0 pdro_rcomp" in text

"""ngspice runner tests"""

from pathlib import Path

import pytest

from elk_trim import ngspice

CASES = Path(__file__).parent / "cases"
GOOD = (CASES / "ngspice_good.out").read_text()

DIVIDER = """* divider
R1 a 0 1k
R2 b a 1k
I1 0 b 1m
.control
op
echo "va = $&v(a)"
echo "vb = $&v(b)"
{finish}
.endc
.end
"""


def test_parse_reads_every_name():
    print("ngspice: a complete output gives each printed value")
    values = ngspice.parse(GOOD, ["temp_c", "vg", "r_res_generic_nd"], "case")
    assert values == {"temp_c": [-20.0], "vg": [0.653174], "r_res_generic_nd": [4411.17]}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("elk_trim_run_complete = 1", ""), "stops before the end"),
    (GOOD.replace("vg = 0.653174", "vg = 0.65x"), "cannot read 'vg = 0.65x'"),
    (GOOD.replace("vg = 0.653174", "vg = nan"), "vg is nan"),
    (GOOD.replace("vg = 0.653174", "vg_other = 0.653174"), "no value printed for vg"),
    (GOOD.replace("No. of Data Rows : 1", "Error: no such vector v(xyz)"), "ngspice reported"),
    ("", "stops before the end"),
])
def test_parse_stops_on_bad_output(text, message):
    print(f"ngspice: bad output must stop with '{message}'")
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.parse(text, ["temp_c", "vg"], "case")


def test_run_gives_the_divider(tmp_path):
    print("ngspice: a real run of a divider gives 1 V and 2 V")
    deck = DIVIDER.replace("{finish}", ngspice.finish_line())
    values = ngspice.run(deck, tmp_path / "divider", ["va", "vb"])
    assert values == {"va": [1.0], "vb": [2.0]}
    assert (tmp_path / "divider" / ".spiceinit").read_text().count("num_threads=1") == 1


def test_run_names_the_folder_on_a_deck_error(tmp_path):
    print("ngspice: a deck that ngspice cannot finish must stop and name its folder")
    deck = DIVIDER.replace("R2 b a 1k", "X2 b a no_such_subcircuit")
    deck = deck.replace("{finish}", ngspice.finish_line())
    with pytest.raises(ngspice.SimulationError, match=str(tmp_path / "broken")):
        ngspice.run(deck, tmp_path / "broken", ["va"])


def test_tran_card_with_a_control_section_stops(tmp_path):
    print("ngspice: a .tran card beside a control section would run twice, so the run must stop")
    deck = DIVIDER.replace("{finish}", ngspice.finish_line()).replace(".control",
                                                                      ".tran 1u 10u\n.control")
    with pytest.raises(ngspice.SimulationError, match="runs twice"):
        ngspice.run(deck, tmp_path / "twice", ["va"])
    assert not (tmp_path / "twice" / "run.sp").exists()


def test_missing_ngspice_stops(tmp_path, monkeypatch):
    print("ngspice: with no ngspice on PATH the run must stop")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        ngspice.run(DIVIDER, tmp_path / "run", ["va"])


def test_missing_kit_stops(tmp_path):
    print("ngspice: a kit root without sky130A must stop")
    with pytest.raises(ngspice.SimulationError, match="does not exist"):
        ngspice.library(tmp_path / "nokit")

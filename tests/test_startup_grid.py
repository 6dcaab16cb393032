"""Start-up grid tests"""

import pytest

from elk_trim import crossings, startup_grid

PRINTED = """f_khz = 125
period_us = 8
duty_pct = 50.0
t_delay_ns = 160
"""


def read(text):
    return crossings.read_figures(text, "run", startup_grid.FIGURES,
                                  startup_grid.solver_sweep.REFUSAL)


def test_grid_covers_every_section_at_both_temperatures():
    print("startup-grid: nine kit sections at -20 and 100 C, all at 1.1 V with typical passives "
          "swapped in by the section itself")
    corners = [case.corner for case in startup_grid.CASES]
    assert len(corners) == 18
    assert {(c.section, c.temp) for c in corners} == {
        (section, temp) for section in ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")
        for temp in (-20, 100)}
    assert {c.vdd for c in corners} == {1.1}
    assert {c.passives for c in corners} == {"typical"}
    assert len({c.name for c in corners}) == 18
    assert {str(case.bench) for case in startup_grid.CASES} == {"benches/period.sp"}


def test_deck_loads_the_section(tmp_path):
    print("startup-grid: the hl case at 100 C loads the kit's hl section at 100 C and 1.1 V")
    case = next(case for case in startup_grid.CASES if case.name == "hl, 100 C, 1.1 V")
    setting = next(item for item in startup_grid.solver_sweep.SETTINGS if item.name == "benches")
    deck = startup_grid.solver_sweep.deck(case, setting, "/kit/sky130.lib.spice", tmp_path)
    assert ".lib /kit/sky130.lib.spice hl" in deck
    assert ".temp 100" in deck and ".param vdd=1.1" in deck


def test_figures_and_table_by_hand():
    print("startup-grid: 2 x 160 ns of an 8 us period is 4.00% in the table")
    values, reason = read(PRINTED)
    assert values == {"f_khz": 125.0, "period_us": 8.0, "duty_pct": 50.0, "t_delay_ns": 160.0}
    assert reason == ""
    results = {case.name: (values, "") for case in startup_grid.CASES}
    lines = startup_grid.table(results).splitlines()
    assert len(lines) == 2 + 18
    assert lines[2] == "| tt | -20 | 125.00 | 8.0000 | 50.00 | 160.0 | 4.00 |"


def test_a_case_without_figures_keeps_its_reason():
    print("startup-grid: a run that prints the bench's refusal is a case without figures")
    values, reason = read("period: fewer than four whole periods or crossings after start-up, "
                          "so no figure is printed\n")
    assert values is None and "fewer than four whole periods" in reason
    results = {case.name: (read(PRINTED)[0], "") for case in startup_grid.CASES}
    results["fs, 100 C, 1.1 V"] = (None, reason)
    assert "| fs | 100 | none: period: fewer" in startup_grid.table(results)
    with pytest.raises(crossings.CrossingsError, match="1 of 18 cases printed no figure"):
        startup_grid.verdict(results, {})
    line = startup_grid.verdict(results, {"fs, 100 C, 1.1 V": "a reason"})
    assert line.startswith("startup-grid: 17 of 18 cases give figures, listed misses")


@pytest.mark.parametrize("text", ["", PRINTED.replace("t_delay_ns = 160\n", ""),
                                  PRINTED.replace("= 160", "= 16o"), PRINTED + "f_khz = 125\n",
                                  PRINTED.replace("f_khz = 125", "f_khz = -125")],
                         ids=["empty", "missing", "garbled", "twice", "negative"])
def test_missing_or_garbled_figures_fail(text):
    print("startup-grid: an empty, partial, garbled, doubled or negative output must fail")
    with pytest.raises(crossings.CrossingsError):
        read(text)


def test_every_case_with_figures_passes_and_a_listed_one_must_leave():
    print("startup-grid: with figures everywhere the grid passes, and a listed case that gives "
          "figures fails it")
    results = {case.name: (read(PRINTED)[0], "") for case in startup_grid.CASES}
    assert startup_grid.verdict(results, {}) == "startup-grid: all 18 cases give figures"
    with pytest.raises(crossings.CrossingsError, match="must leave the list"):
        startup_grid.verdict(results, {"tt, -20 C, 1.1 V": "a reason"})


def test_the_listed_miss_names_a_grid_case():
    print("startup-grid: the listed miss at ss, -20 C is a case of the grid, with its reason")
    names = {case.name for case in startup_grid.CASES}
    assert set(startup_grid.LISTED_MISSES) == {"ss, -20 C, 1.1 V"} <= names
    assert "Q7" in startup_grid.LISTED_MISSES["ss, -20 C, 1.1 V"]

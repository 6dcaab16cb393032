"""Crossings of the core"""

import pytest

from elk_trim import crossings
from elk_trim.crossings import CrossingsError

PRINTED = """f_khz = 125
period_us = 8
duty_pct = 50.0
t_delay_ns = 120
gap_ns = 3.1
kick_pct = 0.07
"""


def test_figures_are_read():
    print("crossings: the six figures of a run are read")
    values, reason = crossings.read_figures(PRINTED, "run")
    assert values == {"f_khz": 125.0, "period_us": 8.0, "duty_pct": 50.0, "t_delay_ns": 120.0,
                      "gap_ns": 3.1, "kick_pct": 0.07}
    assert reason == ""


def test_delay_share_by_hand():
    print("crossings: 2 x 120 ns of an 8 us period is 3.00%")
    values, _ = crossings.read_figures(PRINTED, "run")
    assert crossings.delay_share_pct(values) == pytest.approx(3.0, abs=1e-9)


def test_refusal_is_kept_as_the_reason():
    print("crossings: a run without figures gives the bench's reason")
    text = "core_period: an edge or crossing is missing, so no figure is printed\n"
    values, reason = crossings.read_figures(text, "run")
    assert values is None
    assert "edge or crossing is missing" in reason


@pytest.mark.parametrize("text", ["", PRINTED.replace("gap_ns = 3.1\n", ""),
                                  PRINTED.replace("kick_pct = 0.07\n", ""),
                                  PRINTED.replace("= 120", "= abc"), PRINTED + "f_khz = 125\n",
                                  PRINTED.replace("period_us = 8", "period_us = 0")],
                         ids=["empty", "one_missing", "kick_missing", "garbled", "twice",
                              "zero_period"])
def test_missing_garbled_or_doubled_figures_fail(text):
    print("crossings: an empty, partial, garbled or doubled output must fail")
    with pytest.raises(CrossingsError):
        crossings.read_figures(text, "run")


def results(refused):
    values, _ = crossings.read_figures(PRINTED, "run")
    return {case.name: ((None, "no figure is printed") if case.name in refused else (values, ""))
            for case in crossings.CASES}


def test_every_case_with_figures_passes():
    print("crossings: figures from every case pass with no listed misses")
    assert crossings.LISTED_MISSES == {}
    assert crossings.verdict(results(set())) == "crossings: all 7 cases give figures"


LISTED = {"hh, 100 C, 1.1 V": "a reason"}


def test_unlisted_case_without_figures_fails():
    print("crossings: a case without figures that is not listed must fail")
    with pytest.raises(CrossingsError, match="ll, -20 C, 1.1 V"):
        crossings.verdict(results({"hh, 100 C, 1.1 V", "ll, -20 C, 1.1 V"}), LISTED)


def test_listed_case_alone_passes_and_is_named():
    print("crossings: a listed case alone without figures passes and is named")
    line = crossings.verdict(results({"hh, 100 C, 1.1 V"}), LISTED)
    assert "6 of 7 cases give figures, listed misses: hh, 100 C, 1.1 V" in line


def test_listed_case_that_passes_must_leave_the_list():
    print("crossings: a listed case that gives figures must leave the list")
    with pytest.raises(CrossingsError, match="must leave the list: hh, 100 C, 1.1 V"):
        crossings.verdict(results(set()), LISTED)


def test_table_row_by_hand():
    print("crossings: the table row of 125 kHz, 8 us, 120 ns gives 3.00%")
    row = crossings.table(results(set())).splitlines()[2]
    assert row == "| tt, 27 C, 1.2 V | 125.00 | 8.0000 | 50.00 | 120.0 | 3.00 | 3.10 | +0.070 |"


def test_case_labels_are_distinct():
    print("crossings: each case runs in a folder of its own")
    labels = [case.corner.name for case in crossings.CASES]
    assert len(set(labels)) == len(labels)
    assert "ff_m20_1v8" in labels

"""Solver setting sweep"""

import re
from pathlib import Path

import pytest

from elk_trim import solver_sweep
from elk_trim.solver_sweep import Setting, SweepError

BODY = """VDD VDD 0 1.2
.options method=gear trtol=1 reltol=1e-4 klu
.save v(CLK)
.tran 100n 600u 0 100n
.control
.endc
"""


def test_setting_replaces_options_and_step_and_keeps_the_stop():
    print("solver-sweep: a setting replaces the options and the step limit, not the stop time")
    body = solver_sweep.with_setting(BODY, Setting("defaults", 10, "method=gear"), "bench")
    assert ".options method=gear\n" in body
    assert ".tran 10n 600u 0 10n" in body
    assert "reltol" not in body


@pytest.mark.parametrize("body", [BODY.replace(".options method=gear trtol=1 reltol=1e-4 klu\n",
                                              ""),
                                  BODY + ".options gmin=1e-12\n",
                                  BODY.replace(".tran 100n 600u 0 100n", ".tran 100n 600u"),
                                  BODY + ".tran 1n 65u 0 1n\n"])
def test_bench_without_one_options_and_one_tran_line_fails(body):
    print("solver-sweep: a bench with no or two .options or .tran lines must fail")
    with pytest.raises(SweepError):
        solver_sweep.with_setting(body, solver_sweep.REFERENCE, "bench")


def test_frequency_is_read():
    print("solver-sweep: f_khz = 124.021 is read as 124.021")
    assert solver_sweep.read_figure("t_delay_ns = 173.7\nf_khz = 124.021\n", "run") == \
        (124.021, "")


@pytest.mark.parametrize("line", [
    "period: a period differs by 0.654351 of the first, so no figure is printed",
    "period: fewer than four whole periods or crossings after start-up, so no figure is printed",
    "the four periods differ by 2.25191 of the first, so no figure is printed"])
def test_run_without_a_frequency_gives_none_and_the_reason(line):
    print(f"solver-sweep: '{line[:40]}...' is no frequency, with its reason")
    assert solver_sweep.read_figure(f"r5 = 1e-5\n{line}\n", "run") == (None, line)


@pytest.mark.parametrize("text", ["", "f_khz = fast\n", "f_khz = 0\n", "f_khz = -3\n",
                                  "f_khz = 124\nf_khz = 125\n", "r5 = 1e-5\n"])
def test_missing_garbled_or_doubled_frequency_fails(text):
    print(f"solver-sweep: {text.strip() or 'an empty log'} must fail, never read as a figure")
    with pytest.raises(SweepError):
        solver_sweep.read_figure(text, "run")


def test_table_compares_each_case_with_its_own_reference():
    print("solver-sweep: each row is compared with its own case's reference, in both orders")
    results = {}
    for case, reference, other in zip(solver_sweep.CASES, (100.0, 200.0, 50.0),
                                      (101.0, 198.0, None)):
        for index, _ in enumerate(solver_sweep.SETTINGS):
            results[(case.name, index)] = (reference, "", 10.0)
        results[(case.name, 1)] = (other, "" if other else "period: stopped", 5.0)
    text = solver_sweep.table(results)
    assert "| 101.000 | +1.000% |" in text
    assert "| 198.000 | -1.000% |" in text
    assert "| none: period: stopped |  |" in text


def test_benches_hold_one_options_and_one_tran_line():
    print("solver-sweep: the period and core benches can take every setting")
    for case in solver_sweep.CASES:
        for setting in solver_sweep.SETTINGS:
            solver_sweep.with_setting(Path(case.bench).read_text(), setting, case.bench)


@pytest.mark.parametrize("bench", ["period", "current", "current_split", "startup",
                                   "core_period"])
def test_benches_setting_is_the_benches_own(bench):
    print(f"solver-sweep: the sweep's benches setting is the one {bench}.sp and the modes check "
          "use, so that its rows and make crossings run the benches as they stand")
    setting = next(item for item in solver_sweep.SETTINGS if item.name == "benches")
    text = (Path("benches") / f"{bench}.sp").read_text()
    assert f".options {setting.options}\n" in text
    step = f"{setting.step_ns:g}n"
    assert re.search(rf"^\.tran {step} \S+ 0 {step}$", text, re.M)
    assert f'".options {setting.options}",' in Path("elk_trim/modes.py").read_text()


def sweep_results(refused):
    """Every case at every setting with a frequency, but the runs named."""
    results = {}
    for case in solver_sweep.CASES:
        for index, setting in enumerate(solver_sweep.SETTINGS):
            key = (case.name, setting.name, setting.step_ns)
            results[(case.name, index)] = (None, "period: stopped", 1.0) if key in refused \
                else (100.0, "", 1.0)
    return results


# A made-up list, since the sweep has no listed misses today
LISTED = {("block tt", "defaults", 10): "a reason", ("block ff_hot", "defaults", 10): "a reason"}


def test_every_setting_gives_a_frequency():
    print("solver-sweep: with no listed misses, a frequency from every run passes")
    assert solver_sweep.LISTED_MISSES == {}
    line = solver_sweep.verdict(sweep_results(set()))
    assert line == "solver-sweep: every setting gives a frequency"


def test_listed_misses_alone_pass_with_their_list():
    print("solver-sweep: the listed misses alone give a verdict that names them")
    line = solver_sweep.verdict(sweep_results(set(LISTED)), LISTED)
    assert "listed misses: block tt defaults at 10 ns" in line


def test_unlisted_run_without_a_frequency_fails():
    print("solver-sweep: a run without a frequency that is not listed must fail")
    refused = set(LISTED) | {("block tt", "benches", 20)}
    with pytest.raises(SweepError, match="block tt benches at 20 ns"):
        solver_sweep.verdict(sweep_results(refused), LISTED)


def test_listed_miss_that_passes_must_leave_the_list():
    print("solver-sweep: a listed miss that gives a frequency must leave the list")
    refused = set(LISTED) - {("block ff_hot", "defaults", 10)}
    with pytest.raises(SweepError, match="must leave the list: block ff_hot defaults"):
        solver_sweep.verdict(sweep_results(refused), LISTED)

"""Period decomposition check tests"""

import math
import re

import pytest

from elk_trim import decomposition, ngspice


def terms(period_scale=1.0, **changes):
    c1 = c2 = 6.34e-12
    values = {"c1": c1, "c2": c2, "r": 592e3, "t_delay": 107e-9, "f": 127.36,
              "mismatch_f": 127.36, "c1_mismatch": c1 * 1.05, "c2_mismatch": c2 * 0.95,
              "mismatch_duty": 0.525}
    values["period"] = period_scale * decomposition.predicted_period_s(
        c1, c2, values["r"], values["t_delay"])
    values.update(changes)
    return values


def test_capacitor_by_hand():
    print("check-decomposition: a 28 x 28 um MIM unit at 2 fF/um2 and 0.15 um is 1.5848 pF")
    # 2e-15 x 28.15 x 28.15 = 1.58485e-12
    assert decomposition.capacitor_farads(28, 28, 2e-15, 0.15) == pytest.approx(1.58485e-12,
                                                                                 rel=1e-5)


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False),
                                           (0.951, True), (0.949, False)])
def test_period_edges(scale, passes):
    print(f"check-decomposition: a period at {scale} of the sum passes: {passes}")
    # The measured terms follow the period, so that only the 5% invariant is at stake
    values = terms(scale)
    values.update({"vr_mean": values["r"] * 0.5e-6, "dec": values["r"] * 0.5e-6, "switch": 0.0,
                   "start": 0.0, "i": 0.5e-6, "c2_eff": values["c2"],
                   "c1_eff": values["c1"] + (values["period"] - decomposition.predicted_period_s(
                       values["c1"], values["c2"], values["r"], values["t_delay"]))
                   * 0.5e-6 / (values["r"] * 0.5e-6)})
    assert (decomposition.judge(values) == []) == passes


@pytest.mark.parametrize("shift, passes", [(1.0019, True), (1.0021, False),
                                           (0.9981, True), (0.9979, False)])
def test_mismatch_frequency_edges(shift, passes):
    print(f"check-decomposition: a mismatched f at {shift} of the nominal passes: {passes}")
    assert (decomposition.judge(measured(mismatch_f=127.36 * shift)) == []) == passes


@pytest.mark.parametrize("duty, passes", [(0.525 * 1.0099, True), (0.525 * 1.0101, False),
                                          (0.525 * 0.9901, True), (0.525 * 0.9899, False)])
def test_duty_edges(duty, passes):
    print(f"check-decomposition: a duty cycle of {duty:.5f} against 0.525 passes: {passes}")
    assert (decomposition.judge(measured(mismatch_duty=duty)) == []) == passes


@pytest.mark.parametrize("name", ["t_delay", "r", "mismatch_duty"])
def test_missing_term_fails(name):
    print(f"check-decomposition: without {name} the check fails")
    values = measured()
    del values[name]
    assert decomposition.judge(values) == [f"no value for {name}"]
    values[name] = math.nan
    assert decomposition.judge(values) == [f"no value for {name}"]


def test_garbled_output_fails():
    print("check-decomposition: a garbled period in the simulator output fails")
    text = "f_khz = 127.36\nperiod_us = 7.85l7\nelk_trim_run_complete = 1\n"
    with pytest.raises(ngspice.SimulationError, match="cannot read 'period_us = 7.85l7'"):
        ngspice.parse(text, decomposition.FIGURES, "case")


def test_scaled_core_keeps_the_nodes():
    print("check-decomposition: C1 at +5% keeps its nodes and grows its area by 5%")
    line = "XC1_1 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28"
    scaled = decomposition.scaled_core(line + "\n", {"XC1": 1.05}, 0.15).strip()
    assert scaled.startswith("XC1_1 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=")
    width = float(scaled.split("w=")[1].split()[0])
    assert (width + 0.15) ** 2 == pytest.approx(1.05 * 28.15 ** 2, rel=1e-6)


def test_period_deck_ends_with_the_finish_line(tmp_path):
    print("check-decomposition: the wrapped bench loads the kit once and echoes its finish line")
    deck = decomposition.period_deck("/kit/sky130.lib.spice", [tmp_path / "a.spice"])
    assert deck.count(".lib /kit/sky130.lib.spice tt") == 1
    assert ngspice.finish_line() in deck
    assert deck.index(ngspice.finish_line()) < deck.index(".endc")


def test_period_deck_runs_the_tran_card_once(tmp_path):
    print("check-decomposition: the bench's .tran card becomes a tran command in place of run")
    deck = decomposition.period_deck("/kit/sky130.lib.spice", [tmp_path / "a.spice"])
    assert not re.search(r"^\.tran", deck, re.M)
    assert len(re.findall(r"^tran 20n 600u 0 20n$", deck, re.M)) == 1
    assert not re.search(r"^run\s*$", deck, re.M)
    assert deck.index("stop when time > 50u") < deck.index("tran 20n 600u 0 20n")


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".tran 20n 600u 0 20n\n", ""),
    lambda text: text.replace(".tran 20n 600u 0 20n\n", ".tran 20n 600u 0 20n\n" * 2),
    lambda text: text.replace("\nrun\n", "\n"),
], ids=["no_tran", "two_tran", "no_run"])
def test_period_deck_of_a_bench_without_one_tran_and_one_run_fails(tmp_path, change):
    print("check-decomposition: a bench with no or two .tran cards, or no run line, must fail")
    bench = tmp_path / "bench.sp"
    bench.write_text(change(decomposition.BENCH.read_text()))
    with pytest.raises(decomposition.DecompositionError):
        decomposition.period_deck("/kit/sky130.lib.spice", [tmp_path / "a.spice"], bench)


def measured(**changes):
    """Terms of a bench whose period is the sum of its measured terms and 0.5% more."""
    values = terms()
    values.update({"vr_mean": 0.29584, "dec": 0.29606, "switch": 0.00108, "start": 0.02439,
                   "c1_eff": 6.9472e-12, "c2_eff": 6.9475e-12, "i": 0.5e-6})
    seconds, _ = decomposition.term_seconds(values)
    predicted = decomposition.predicted_period_s(values["c1"], values["c2"], values["r"],
                                                 values["t_delay"])
    values["period"] = (predicted + sum(seconds.values())) * 1.005
    values.update(changes)
    return values


def test_terms_by_hand():
    print("check-decomposition: each term by hand, from a tt run's bench figures")
    values = measured()
    seconds, unexplained = decomposition.term_seconds(values)
    c = 2 * 6.34e-12
    # kick: 12.68 pF x 0.22 mV / 0.5 uA = 5.579 ns
    assert seconds["kick"] == pytest.approx(c * 0.22e-3 / 0.5e-6, rel=1e-6)
    assert seconds["kick"] == pytest.approx(5.579e-9, rel=1e-3)
    # switch: -12.68 pF x 1.08 mV / 0.5 uA = -27.39 ns
    assert seconds["switch"] == pytest.approx(-27.389e-9, rel=1e-3)
    # start: -12.68 pF x 24.39 mV / 0.5 uA = -618.5 ns
    assert seconds["start"] == pytest.approx(-618.53e-9, rel=1e-3)
    # resistance: 12.68 pF x (591.68 - 592) kOhm = -4.06 ns
    assert seconds["resistance"] == pytest.approx(c * (0.29584 / 0.5e-6 - 592e3), rel=1e-6)
    # charge: (13.8947 - 12.68) pF x (296.06 - 1.08 - 24.39) mV / 0.5 uA = 657.4 ns
    assert seconds["charge"] == pytest.approx(1.2147e-12 * 0.27063 / 0.5e-6, rel=1e-3)
    assert unexplained / values["period"] == pytest.approx(0.005 / 1.005, rel=1e-6)


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False),
                                           (-0.0099, True), (-0.0101, False)])
def test_unexplained_edges(share, passes):
    print(f"check-decomposition: {share * 100:+.2f}% of the period unexplained passes: {passes}")
    values = measured()
    seconds, _ = decomposition.term_seconds(values)
    explained = decomposition.predicted_period_s(values["c1"], values["c2"], values["r"],
                                                 values["t_delay"]) + sum(seconds.values())
    values["period"] = explained / (1 - share)
    assert (decomposition.judge(values) == []) == passes


@pytest.mark.parametrize("name", ["dec", "start", "c2_eff", "i"])
def test_missing_measured_term_fails(name):
    print(f"check-decomposition: without the bench's {name} the check fails")
    values = measured()
    del values[name]
    assert decomposition.judge(values) == [f"no value for {name}"]


def test_zero_current_fails():
    print("check-decomposition: a bench current of zero fails rather than dividing by it")
    assert decomposition.judge(measured(i=0.0)) == ["i must be above zero"]


def test_table_sums_to_the_period():
    print("check-decomposition: the printed terms and the rest add up to the period's distance")
    lines = decomposition.terms_table(measured())
    shares = [float(line.rstrip("%").split()[-1]) for line in lines]
    # seven figures rounded to 0.001% each
    assert shares[0] == pytest.approx(sum(shares[1:]), abs=4e-3)


def test_unusable_terms_name_their_reason():
    print("check-decomposition: a zero period or current is named before anything divides by it")
    assert decomposition.unusable(measured(period=0.0)) == "period must be above zero"
    assert decomposition.unusable(measured(i=-1e-6)) == "i must be above zero"
    assert decomposition.unusable(measured()) == ""

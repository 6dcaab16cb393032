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
    assert (decomposition.judge(terms(scale)) == []) == passes


@pytest.mark.parametrize("shift, passes", [(1.0019, True), (1.0021, False),
                                           (0.9981, True), (0.9979, False)])
def test_mismatch_frequency_edges(shift, passes):
    print(f"check-decomposition: a mismatched f at {shift} of the nominal passes: {passes}")
    assert (decomposition.judge(terms(mismatch_f=127.36 * shift)) == []) == passes


@pytest.mark.parametrize("duty, passes", [(0.525 * 1.0099, True), (0.525 * 1.0101, False),
                                          (0.525 * 0.9901, True), (0.525 * 0.9899, False)])
def test_duty_edges(duty, passes):
    print(f"check-decomposition: a duty cycle of {duty:.5f} against 0.525 passes: {passes}")
    assert (decomposition.judge(terms(mismatch_duty=duty)) == []) == passes


@pytest.mark.parametrize("name", ["t_delay", "r", "mismatch_duty"])
def test_missing_term_fails(name):
    print(f"check-decomposition: without {name} the check fails")
    values = terms()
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
    assert len(re.findall(r"^tran 100n 600u 0 100n$", deck, re.M)) == 1
    assert not re.search(r"^run\s*$", deck, re.M)
    assert deck.index("stop when time > 20u") < deck.index("tran 100n 600u 0 100n")


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".tran 100n 600u 0 100n\n", ""),
    lambda text: text.replace(".tran 100n 600u 0 100n\n", ".tran 100n 600u 0 100n\n" * 2),
    lambda text: text.replace("\nrun\n", "\n"),
], ids=["no_tran", "two_tran", "no_run"])
def test_period_deck_of_a_bench_without_one_tran_and_one_run_fails(tmp_path, change):
    print("check-decomposition: a bench with no or two .tran cards, or no run line, must fail")
    bench = tmp_path / "bench.sp"
    bench.write_text(change(decomposition.BENCH.read_text()))
    with pytest.raises(decomposition.DecompositionError):
        decomposition.period_deck("/kit/sky130.lib.spice", [tmp_path / "a.spice"], bench)

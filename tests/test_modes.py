"""Operating mode check tests"""

import math
import os
import subprocess
from pathlib import Path

import pytest

from elk_trim import modes, ngspice

ROOT = Path(__file__).parent.parent
CASES = {case.key: case for case in modes.CASES}
TT, FF_HOT, FS_HOT = modes.CORNERS
REFERENCE_US = 8.0
VDD = TT.vdd

LIBRARY = """* kit library with two sections
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.endl tt
.lib ff
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include continuous/parameters_fet_ff.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
* Include the model files
.include continuous/models_global.spice
.include corners/ff.spice
.include corners/ff/specialized_cells.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ff
"""

STAND_IN = """
* stand-in block of ideal sources, CLK never toggles
.subckt stand_in_core
VPH1 PH1 0 0
VPH2 PH2 0 0
.ends stand_in_core

.subckt pdro VDD VSS ST_UP D7 D6 D5 D4 D3 D2 D1 D0 CLK
VCLK CLK VSS 0
VVC VC VSS 0.2
VVR VR VSS 0.3
RLOAD VDD VSS 1meg
XCORE stand_in_core
.ends pdro
"""


def figures(case, period_us=REFERENCE_US, vdd=VDD, **changes):
    """Return a made-up set of figures with which the case passes."""
    if not case.pulses:
        values = {"rises": 0, "nb_v": 0.01, "vr_v": 0.0, "nb_max_v": 0.02, "q_end_v": 0.0,
                  "t_end_v": 0.0, "vc_end_v": 0.0, "cmp_end_v": 0.0}
    else:
        values = {"rises": 9, "first_rise_us": 0.5 * period_us, "nb_v": 0.4, "vr_v": 0.3,
                  "v1_reset_v": 0.0, "v2_reset_v": 0.0, "low_rise_us": case.pulses[-1][1] + 4,
                  "low_max_v": 0.01, "before_rises": 5, "v1_pulled_v": vdd, "v2_pulled_v": vdd,
                  "v1_start_v": vdd, "v2_start_v": 0.0, "q_pulled_v": 0.0, "q_start_v": 0.0,
                  "pb_dip_mv": 1.0, "ready_us": 0.001, "master_openings": 8,
                  "slave_openings": 7, "slave_margin_us": 3.0}
        values.update({name: period_us for name in modes.PERIOD_NAMES})
        if case.forced_q == "high":
            values.update(q_pulled_v=vdd, q_start_v=vdd)
        dead_high = case.dead_q == "high"
        values.update(q_dead_v=vdd if dead_high else 0.0, t_dead_v=0.0 if dead_high else vdd,
                      vc_dead_v=vdd, vr_dead_v=0.3, cmp_dead_v=0.0)
    values.update(changes)
    return {name: values[name] for name in modes.figure_names(case)}


def failures(key, vdd=VDD, reference_us=REFERENCE_US, printed_periods=(), **changes):
    case = CASES[key]
    return modes.judge(case, vdd, figures(case, vdd=vdd, **changes), reference_us,
                       printed_periods)


def spread_periods(spread, mean=REFERENCE_US):
    """Return four periods whose longest less shortest is the spread times their mean."""
    return [mean * (1 - spread / 2), mean, mean, mean * (1 + spread / 2)]


# Pass rules

@pytest.mark.parametrize("key", [case.key for case in modes.CASES])
def test_every_case_passes_on_good_figures(key):
    print(f"check-modes: {key} passes on figures that keep every rule")
    assert failures(key) == []


@pytest.mark.parametrize("spread, passes", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("key", ["normal", "twice", "precharged"])
def test_period_spread_edges(key, spread, passes, reverse):
    periods = spread_periods(spread)
    if reverse:
        periods.reverse()
    print(f"check-modes: {key} with periods {[round(p, 4) for p in periods]} passes: {passes}")
    changes = dict(zip(modes.PERIOD_NAMES, periods))
    assert (failures(key, **changes) == []) == passes
    assert modes.spread(periods) == pytest.approx(spread)


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False),
                                           (0.9901, True), (0.9899, False)])
@pytest.mark.parametrize("key", ["twice", "held", "running", "precharged", "q_high", "q_low",
                                 "dead_q_high", "dead_q_low"])
def test_mean_period_against_case_one(key, scale, passes):
    print(f"check-modes: {key} at {scale} of case 1's period passes: {passes}")
    changes = {name: REFERENCE_US * scale for name in modes.PERIOD_NAMES}
    if not CASES[key].dead_q:
        changes["first_rise_us"] = 0.5 * REFERENCE_US
    assert (failures(key, **changes) == []) == passes


def test_case_one_needs_no_reference():
    print("check-modes: case 1 is judged on its own periods, with no reference")
    assert failures("normal", reference_us=None) == []
    assert modes.reference_period(CASES["normal"], figures(CASES["normal"])) == REFERENCE_US


@pytest.mark.parametrize("key", ["twice", "held", "running", "precharged", "q_high", "q_low",
                                 "dead_q_high", "dead_q_low"])
def test_no_reference_fails(key):
    print(f"check-modes: {key} fails when case 1 gave no period")
    assert "no reference period from case 1 at this corner" in failures(key, reference_us=None)


def test_unsettled_case_one_gives_no_reference():
    print("check-modes: case 1 with periods 1.01% apart gives no reference period")
    case = CASES["normal"]
    values = figures(case, **dict(zip(modes.PERIOD_NAMES, spread_periods(0.0101))))
    assert modes.reference_period(case, values) is None
    assert modes.reference_period(case, figures(case), error="ngspice exited with 1") is None


@pytest.mark.parametrize("key", ["held", "running"])
@pytest.mark.parametrize("offset_ns, edge, passes", [(-1, "start", True), (1, "start", False),
                                                     (-1, "end", False), (1, "end", True)])
def test_rise_in_the_held_window(key, offset_ns, edge, passes):
    start, _, end = modes.low_window(CASES[key])
    rise = (start if edge == "start" else end) + offset_ns * 1e-3
    print(f"check-modes: {key} with CLK rising at {rise:.3f} us, window {start:g} to {end:g} us, "
          f"passes: {passes}")
    assert (failures(key, low_rise_us=rise) == []) == passes


def test_held_windows():
    print("check-modes: held looks for rises from 7 us, while running from the pulse start, "
          "and both want CLK low from 1 us into the pulse")
    assert modes.low_window(CASES["held"]) == (7.0, 7.0, 16.01)
    assert modes.low_window(CASES["running"]) == (50.0, 51.0, 52.01)


@pytest.mark.parametrize("key", ["held", "running"])
@pytest.mark.parametrize("corner", modes.CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("margin, passes", [(-0.001, True), (0.001, False)])
def test_clk_level_in_the_held_window(key, corner, margin, passes):
    level = modes.LOW_FRACTION * corner.vdd + margin
    print(f"check-modes: {key} at {corner.name} with CLK up to {level:.3f} V passes: {passes}")
    assert (failures(key, vdd=corner.vdd, low_max_v=level) == []) == passes


def test_no_rise_after_the_window_start_keeps_the_window():
    print("check-modes: no rise after the window start is no rise inside it, periods fail apart")
    assert modes.low_failures({"low_rise_us": -1, "low_max_v": 0.01}, (7.0, 7.0, 16.01),
                              VDD) == []


@pytest.mark.parametrize("share, offset_ns, passes", [(0.3, -1, False), (0.3, 1, True),
                                                      (0.7, -1, True), (0.7, 1, False)])
@pytest.mark.parametrize("key", [case.key for case in modes.CASES
                                 if case.pulses and not case.dead_q])
def test_restart_window_edges(key, share, offset_ns, passes):
    rise = share * REFERENCE_US + offset_ns * 1e-3
    print(f"check-modes: {key}, a first rise {rise:.3f} us after the last pulse, {share} T "
          f"{offset_ns:+d} ns, passes: {passes}")
    assert (failures(key, first_rise_us=rise) == []) == passes


@pytest.mark.parametrize("scale, passes", [(0.95, True), (1.05, False)])
def test_case_one_window_uses_its_own_period(scale, passes):
    print(f"check-modes: case 1 with periods {scale} of the reference and its first rise at 0.3 "
          f"of the reference plus 1 ns passes: {passes}, since it is judged on its own period")
    changes = {name: REFERENCE_US * scale for name in modes.PERIOD_NAMES}
    changes["first_rise_us"] = 0.3 * REFERENCE_US + 1e-3
    assert (failures("normal", reference_us=None, **changes) == []) == passes


def test_case_one_with_unsettled_periods_has_no_window_reference():
    print("check-modes: case 1 whose periods disagree fails, and its first rise is not judged on "
          "a mean of them")
    changes = dict(zip(modes.PERIOD_NAMES, spread_periods(0.05)))
    result = failures("normal", reference_us=None, **changes)
    assert any("differ" in line for line in result)
    assert any("no reference period" in line for line in result)


@pytest.mark.parametrize("rises, passes", [(4, False), (5, True)])
def test_periods_before_the_second_pulse(rises, passes):
    print(f"check-modes: {rises} CLK rises before the second pulse passes: {passes}")
    assert (failures("running", before_rises=rises) == []) == passes


@pytest.mark.parametrize("dip_mv, passes", [(9.95, True), (10.0, True), (10.05, False),
                                            (45.0, False)])
def test_mirror_gate_dip_in_a_pulse_while_running(dip_mv, passes):
    print(f"check-modes: PB falling {dip_mv} mV in a pulse while running passes: {passes}, "
          f"the limit is {modes.PB_DIP_LIMIT_MV} mV")
    result = failures("running", pb_dip_mv=dip_mv)
    assert (result == []) == passes
    if not passes:
        assert any("PB fell" in line for line in result)


@pytest.mark.parametrize("value", [None, math.nan, "garbled"])
def test_mirror_gate_dip_missing_or_garbled(value):
    print(f"check-modes: a pulse while running with pb_dip_mv = {value!r} fails")
    case = CASES["running"]
    values = figures(case)
    if value is None:
        del values["pb_dip_mv"]
    else:
        values["pb_dip_mv"] = value
    result = modes.judge(case, VDD, values, REFERENCE_US)
    assert any("no value" in line and "pb_dip_mv" in line for line in result)


def test_mirror_gate_dip_is_measured_around_the_second_pulse():
    print("check-modes: the deck of case 4 reads PB just before the second pulse at 50 us and "
          "its least value from 50 to 53.01 us")
    deck = modes.deck(CASES["running"], TT, "sky130.lib.spice", [], 128)
    assert "meas tran pb_before find v(xdut.pb) at=49.99u" in deck
    assert "meas tran pb_low min v(xdut.pb) from=50u to=53.01u" in deck
    assert "let pb_dip_mv = (pb_before - pb_low) * 1000" in deck


@pytest.mark.parametrize("low_node", ["v1_pulled_v", "v2_pulled_v"])
def test_each_capacitor_must_be_pulled(low_node):
    level = modes.PULLED_FRACTION * VDD
    print(f"check-modes: with {low_node} 1 mV below {level:.2f} V the case fails, "
          "and 1 mV above it passes")
    assert failures("precharged", **{low_node: level + 0.001}) == []
    found = failures("precharged", **{low_node: level - 0.001})
    assert len(found) == 1 and found[0].startswith(low_node[:2].upper())


@pytest.mark.parametrize("key, level, passes", [("q_high", 0.61, True), ("q_high", 0.59, False),
                                                ("q_low", 0.59, True), ("q_low", 0.61, False)])
def test_forced_state_must_hold_to_the_pulse(key, level, passes):
    print(f"check-modes: {key} with Q at {level} V before the pulse passes: {passes}")
    assert (failures(key, q_start_v=level) == []) == passes


@pytest.mark.parametrize("rises, periods, passes", [(0, (), True), (1, (), True),
                                                    (2, (8.0,), False), (2, (), False),
                                                    (0, (math.nan,), False)])
def test_never_given(rises, periods, passes):
    print(f"check-modes: never given with {rises} rises and printed periods {periods} "
          f"passes: {passes}")
    assert (failures("never", rises=rises, printed_periods=periods) == []) == passes


END = {"rises": 1, "nb_v": 0.39, "nb_max_v": 0.40, "vr_v": 0.37, "q_end_v": 1.09,
       "t_end_v": 0.04, "vc_end_v": 1.10, "cmp_end_v": 0.001}


@pytest.mark.parametrize("changes, dead", [
    ({}, True),
    ({"vc_end_v": 0.36}, False),
    ({"vc_end_v": 0.46}, False),
    ({"vc_end_v": 0.48}, True),
    ({"vc_end_v": 0.0012, "vr_v": 0.0011, "cmp_end_v": 0.245}, False),
    ({"cmp_end_v": 0.56}, False),
    ({"cmp_end_v": 0.54}, True),
    ({"t_end_v": 1.09}, False),
    ({"q_end_v": 0.04, "t_end_v": 1.09}, True),
    ({"q_end_v": 0.04}, False),
])
def test_never_given_names_its_end_state(changes, dead):
    print(f"check-modes: a run without a pulse ending with {changes or 'the dead state'} is "
          f"{'dead' if dead else 'not dead'}")
    text = modes.summary(CASES["never"], dict(END, **changes), None, 1.1)
    assert ("at the end (VC" in text) and (("not in the dead state" in text) != dead)


def test_never_given_deck_reads_the_end_state():
    print("check-modes: the deck without a pulse prints Q, the slave, VC and the comparator")
    text = modes.deck(CASES["never"], TT, "/kit/lib", [], 128)
    for name in modes.END_NAMES:
        assert f'echo "{name} = $&{name}"' in text


# Core reset and the slave's margin

@pytest.mark.parametrize("ready_us, passes", [(-0.001, False), (0.0, True), (0.001, True)])
def test_core_reset_must_end(ready_us, passes):
    print(f"check-modes: the core's reset ending {ready_us} us after RST passes: {passes}, "
          "and -1 means it never ended")
    assert (failures("normal", ready_us=ready_us) == []) == passes
    assert failures("normal", ready_us=-1) == ["the core's reset did not end after the pulse"]


@pytest.mark.parametrize("openings, passes", [(modes.MARGIN_OPENINGS - 1, False),
                                              (modes.MARGIN_OPENINGS, True)])
def test_master_openings_after_the_pulse(openings, passes):
    print(f"check-modes: {openings} master openings after the pulse passes: {passes}")
    result = failures("normal", master_openings=openings, slave_openings=openings - 1)
    assert (result == []) == passes


@pytest.mark.parametrize("slave, passes", [(modes.MARGIN_OPENINGS - 2, False),
                                           (modes.MARGIN_OPENINGS - 1, True)])
def test_slave_opens_between_every_two_master_openings(slave, passes):
    print(f"check-modes: the slave opening between {slave} of "
          f"{modes.MARGIN_OPENINGS - 1} pairs of master openings passes: {passes}")
    assert (failures("normal", slave_openings=slave) == []) == passes


@pytest.mark.parametrize("margin_us, passes", [(0.0, False), (0.001, True), (-1, False)])
def test_slave_margin_must_be_positive(margin_us, passes):
    print(f"check-modes: a slave margin of {margin_us} us passes: {passes}")
    assert (failures("normal", slave_margin_us=margin_us) == []) == passes


def test_margin_lines_measure_after_the_pulse():
    print("check-modes: case 1 measures the core's reset from RST's fall and the slave's margin "
          "from LO and HI after the pulse, and no other case does")
    deck = modes.deck(CASES["normal"], TT, "/kit/lib", [], 128)
    assert "meas tran rst_fall when v(xdut.rst)=0.6 fall=1 td=7.99u" in deck
    assert "let lo_high = v(xdut.xcore.xff.lo) gt 0.6" in deck
    assert "(later gt 8.01u)" in deck
    assert f"let master_openings = {modes.MARGIN_OPENINGS}" in deck
    for key in ("twice", "dead_q_high"):
        assert "slave_margin_us" not in modes.deck(CASES[key], TT, "/kit/lib", [], 128)


# The forced dead state

@pytest.mark.parametrize("key", ["dead_q_high", "dead_q_low"])
def test_dead_state_pass_needs_periods(key):
    print(f"check-modes: {key} passes only with four whole periods after the release")
    assert failures(key) == []
    assert failures(key, period1_us=-1) == ["no value for period1_us"]


@pytest.mark.parametrize("key, q, passes", [("dead_q_high", 0.61, True),
                                            ("dead_q_high", 0.59, False),
                                            ("dead_q_low", 0.59, True),
                                            ("dead_q_low", 0.61, False)])
def test_dead_state_needs_q_on_its_side(key, q, passes):
    slave = 0.0 if key == "dead_q_high" else VDD
    print(f"check-modes: {key} with Q at {q} V at the release passes: {passes}")
    assert (failures(key, q_dead_v=q, t_dead_v=slave) == []) == passes


@pytest.mark.parametrize("key, slave, passes", [("dead_q_high", 0.59, True),
                                                ("dead_q_high", 0.61, False),
                                                ("dead_q_low", 0.61, True),
                                                ("dead_q_low", 0.59, False)])
def test_dead_state_needs_the_slave_on_the_other_side(key, slave, passes):
    print(f"check-modes: {key} with the slave at {slave} V passes: {passes}")
    result = failures(key, t_dead_v=slave)
    assert (result == []) == passes
    if not passes:
        assert any("not dead" in line for line in result)


@pytest.mark.parametrize("vc, vr, passes", [(0.301, 0.3, True), (0.299, 0.3, False),
                                            (0.3, 0.301, False), (0.3, 0.299, True)])
def test_dead_state_needs_vc_above_vr(vc, vr, passes):
    print(f"check-modes: a dead state with VC {vc} V and V_R {vr} V passes: {passes}")
    assert (failures("dead_q_high", vc_dead_v=vc, vr_dead_v=vr) == []) == passes


@pytest.mark.parametrize("cmp, passes", [(0.59, True), (0.61, False)])
def test_dead_state_needs_the_comparator_low(cmp, passes):
    print(f"check-modes: a dead state with the comparator at {cmp} V passes: {passes}")
    assert (failures("dead_q_low", cmp_dead_v=cmp) == []) == passes


@pytest.mark.parametrize("key, master, slave", [("dead_q_high", "VDD", "0"),
                                                ("dead_q_low", "0", "VDD")])
def test_dead_state_is_forced_while_running(key, master, slave):
    print(f"check-modes: {key} pulls VC to VDD, the master to {master} and the slave to {slave} "
          "from 40 to 42 us, after the pulse, and counts rises from the release")
    case = CASES[key]
    deck = modes.deck(case, TT, "/kit/lib", [], 128)
    assert "VPULL PULL 0 PWL(0 0 40u 0 40.01u 1 41.99u 1 42u 0)" in deck
    assert "SPULL1 xdut.vc VDD PULL 0 bench_switch" in deck
    assert f"SPULL2 xdut.xcore.xff.m {master} PULL 0 bench_switch" in deck
    assert f"SPULL3 xdut.xcore.xff.t {slave} PULL 0 bench_switch" in deck
    assert "meas tran q_dead find v(xdut.xcore.q) at=41.98u" in deck
    assert "meas tran r1 when v(CLK)=0.6 rise=1 td=42u" in deck
    assert modes.last_event(case) == 42.0 > case.pulses[-1][1]
    assert "first_rise_us" not in modes.figure_names(case)


def test_listed_misses_are_the_dead_states_and_the_late_first_rises():
    print("check-modes: both forced dead states at every corner, and the four late first rises "
          "at fs, 100 C, 1.1 V, are listed misses, and nothing else is")
    dead = {(corner.name, key) for corner in modes.CORNERS for key in ("dead_q_high", "dead_q_low")}
    late = {("fs_hot_1v1", key) for key in ("normal", "precharged", "q_high", "q_low")}
    assert set(modes.LISTED_MISSES) == dead | late
    assert all("Q7" in modes.LISTED_MISSES[key] for key in late)


# Missing and garbled figures

@pytest.mark.parametrize("key, name", [(case.key, name) for case in modes.CASES
                                       for name in modes.figure_names(case)])
def test_missing_figure_fails(key, name):
    print(f"check-modes: {key} without {name} fails")
    case = CASES[key]
    values = figures(case)
    del values[name]
    assert modes.judge(case, VDD, values, REFERENCE_US) == [f"no value for {name}"]
    values[name] = math.nan
    assert modes.judge(case, VDD, values, REFERENCE_US) == [f"no value for {name}"]


@pytest.mark.parametrize("name", modes.PERIOD_NAMES)
def test_unmeasured_period_fails(name):
    print(f"check-modes: {name} printed as -1, a period that was not measured, fails")
    assert failures("twice", **{name: -1}) == [f"no value for {name}"]


def test_failed_run_fails():
    print("check-modes: a run that ngspice did not finish fails with its message")
    case = CASES["held"]
    assert modes.judge(case, VDD, {}, REFERENCE_US, error="ngspice exited with 1") == \
        ["ngspice exited with 1"]


def test_garbled_line_fails(monkeypatch, tmp_path):
    print("check-modes: a garbled period in the simulator output fails the run")
    case = CASES["twice"]
    lines = [f"{name} = {value}" for name, value in figures(case).items()]
    text = "\n".join(lines).replace("period2_us = 8.0", "period2_us = 8.0l3")
    text += "\n" + ngspice.finish_line().split('"')[1] + "\n"
    monkeypatch.setattr(ngspice, "run",
                        lambda deck, run_dir, names: ngspice.parse(text, names, run_dir))
    values, periods, error = modes.run_one(case, TT, "sky130.lib.spice", [], 128, tmp_path)
    assert "cannot read 'period2_us = 8.0l3'" in error
    assert modes.judge(case, VDD, values, REFERENCE_US, periods, error) == [error]


def test_printed_reads_optional_periods():
    print("check-modes: an optional period line is read, and a garbled one still counts")
    assert modes.printed("rises = 3\nperiod_us = 8.01\n", "period_us") == [8.01]
    assert modes.printed("rises = 0\n", "period_us") == []
    assert math.isnan(modes.printed("period_us = 8.0x\n", "period_us")[0])


# Verdict

def fake_kit(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / ngspice.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(LIBRARY)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    for cell in modes.CELLS:
        (netlists / f"{cell}.spice").write_text("")
    return netlists


@pytest.mark.parametrize("bad", [None, ("ff_hot", "held"), ("tt", "normal")])
def test_verdict(monkeypatch, tmp_path, capsys, bad):
    print(f"check-modes: the verdict with a failing run at {bad}")
    netlists = fake_kit(tmp_path, monkeypatch)

    def fake_run(case, corner, library, netlist_list, code, run_root):
        period = REFERENCE_US if corner.name == "tt" else 8.6
        values = figures(case, period_us=period, vdd=corner.vdd)
        if bad == (corner.name, case.key):
            values["period3_us"] = period * 1.02
        return values, [], None

    monkeypatch.setattr(modes, "run_one", fake_run)
    monkeypatch.setattr(modes, "LISTED_MISSES", {})
    if bad is None:
        modes.main(netlists, tmp_path / "runs")
        output = capsys.readouterr().out
        assert output.strip().splitlines()[-1] == "check-modes: all 30 runs pass at every corner"
        assert output.count(" pass,") == 30
    else:
        with pytest.raises(modes.ModesError) as raised:
            modes.main(netlists, tmp_path / "runs")
        expected = 1 if bad[1] != "normal" else 9
        assert str(raised.value).startswith(f"{expected} of 30 runs fail")
        print(f"check-modes: {raised.value}")


# Decks

def test_ff_hot_models(tmp_path):
    print("check-modes: ff_hot loads ff transistors with the low resistor and capacitor sets")
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY)
    cards = modes.model_lines(FF_HOT, library)
    assert sum(card.startswith(".param") for card in cards) == 5
    for name in ("continuous/parameters_fet_ff.spice", "continuous/parameters_res_low.spice",
                 "continuous/parameters_cap_low.spice", "corners/ff.spice",
                 "corners/ff/specialized_cells.spice", "rescap/res_low__cap_low.spice",
                 "rescap/res_low__cap_low__lin.spice"):
        assert f".include {tmp_path / name}" in cards
    assert not any("nom" in card or "typical" in card for card in cards)
    assert modes.model_lines(TT, library) == [f".lib {library} tt"]


def test_deck_runs_the_analysis_once(tmp_path):
    print("check-modes: each deck starts its analysis from the control section only")
    for case in modes.CASES:
        deck = modes.deck(case, TT, "/kit/sky130.lib.spice", [tmp_path / "pdro.spice"], 128)
        assert ".tran" not in deck
        assert deck.count("\ntran 20n ") == 1
        assert deck.index(ngspice.finish_line()) < deck.index(".endc")
        assert ".temp 27" in deck and ".param vdd=1.2" in deck


def test_deck_stimulus(tmp_path):
    print("check-modes: code 128 drives D7 alone, and the held pulse runs from 6 to 16.01 us")
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY)
    deck = modes.deck(CASES["held"], FF_HOT, library, [], 128)
    assert "VD7 D7 0 PWL(0 0 5u 1.8)" in deck and "VD0 D0 0 PWL(0 0 5u 0)" in deck
    assert "VST ST_UP 0 PWL(0 0 6u 0 6.01u 1.8 16u 1.8 16.01u 0)" in deck
    assert "VST ST_UP 0 PWL(0 0)" in modes.deck(CASES["never"], TT, "/kit/lib", [], 128)
    with pytest.raises(modes.ModesError):
        modes.code_bits(256)


@pytest.mark.parametrize("key, master, slave", [("q_high", "VDD", "0"), ("q_low", "0", "VDD")])
def test_bench_switches_open_before_the_pulse(key, master, slave):
    print(f"check-modes: {key} pulls the flip-flop's master to {master} and its slave to "
          f"{slave}, and the switches open before 5.9 us")
    deck = modes.deck(CASES[key], TT, "/kit/lib", [], 128)
    assert f"SPULL1 xdut.xcore.xff.m {master} PULL 0 bench_switch" in deck
    assert f"SPULL2 xdut.xcore.xff.t {slave} PULL 0 bench_switch" in deck
    assert modes.RELEASE_US < 5.9 < CASES[key].pulses[0][0]


# Period bench on a stand-in block

def test_period_bench_prints_no_frequency_for_a_still_clock(tmp_path):
    print("check-modes: the period bench on a stand-in whose CLK never toggles prints no f_khz")
    lines = []
    for line in (ROOT / "benches" / "period.sp").read_text().splitlines():
        if line.startswith(".include $ROOT/"):
            lines += [".param code = 128", ".param vdd=1.2"]
        else:
            lines.append(line)
    text = "\n".join(lines).replace(".endc", ngspice.finish_line() + "\n.endc")
    text = text.replace("\n.end", STAND_IN + "\n.end")
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(ngspice.SPICEINIT)

    # Run outside ngspice.run, which stops on the bench's own failed edge searches
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    print(f"check-modes: ngspice exited with {result.returncode}")
    assert result.returncode == 0
    assert modes.printed(output, ngspice.COMPLETE) == [1.0]
    assert "fewer than four whole periods" in output
    assert modes.printed(output, "f_khz") == []


def test_verdict_with_the_listed_miss_failing():
    print("modes: a listed run that fails is printed as a listed miss and passes the check")
    listed = {("ff_hot", "running"): "reason"}
    line = modes.verdict_line({("tt", "running"): [], ("ff_hot", "running"): ["early"]}, 2,
                              listed)
    assert "1 of 2 runs pass" in line and "ff_hot running (reason)" in line


def test_verdict_with_the_listed_miss_passing():
    print("modes: a listed miss that passes fails the check, so that the list stays current")
    listed = {("ff_hot", "running"): "reason"}
    with pytest.raises(modes.ModesError, match="no longer fail"):
        modes.verdict_line({("tt", "running"): [], ("ff_hot", "running"): []}, 2, listed)


def test_verdict_with_an_unlisted_failure():
    print("modes: a failing run that is not listed fails the check, in either order")
    listed = {("ff_hot", "running"): "reason"}
    for outcomes in ({("tt", "held"): ["rise"], ("ff_hot", "running"): ["early"]},
                     {("ff_hot", "running"): ["early"], ("tt", "held"): ["rise"]}):
        with pytest.raises(modes.ModesError, match="1 of 2 runs fail: tt held"):
            modes.verdict_line(outcomes, 2, listed)


def test_verdict_with_a_listed_miss_that_no_run_has():
    print("modes: a listed miss that names no run fails the check")
    with pytest.raises(modes.ModesError, match="no run has"):
        modes.verdict_line({("tt", "running"): []}, 1, {("ff_hot", "running"): "reason"})


def test_verdict_with_every_run_passing():
    print("modes: with no listed miss and every run passing, the last line says so")
    line = modes.verdict_line({("tt", "running"): [], ("ff_hot", "running"): []}, 2, {})
    assert line == "check-modes: all 2 runs pass at every corner"

"""Block bench tests"""

import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"
BLOCK_BENCHES = ["period", "current", "startup", "current_split"]

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Stand-in levels and times
VDD = 1.2
VR = 0.5
OVERSHOOT = 0.02
EDGE = 1e-9
START = 8.01e-6
FIRST_RISE = 10e-6
PERIOD = 8e-6
HIGH = 4.8e-6
DELAY = 120e-9

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include \$ROOT/.*$", re.MULTILINE)
END = re.compile(r"^\.end\s*$", re.MULTILINE)

PERIOD_FIGURES = {"f_khz", "period_us", "duty_pct", "t_delay_ns"}
STARTUP_FIGURES = {"t_us", "f_khz", "window_periods"}


def waveform(points):
    """Return a PWL source value through (time, level) points, or DC 0 for none."""
    if not points:
        return "DC 0"
    pairs = [f"{time:.15g} {level:.15g}" for time, level in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def logic(rises, falls):
    """Return the points of a signal that starts low and crosses VDD/2 at each rise and fall."""
    edges = sorted([(time, VDD) for time in rises] + [(time, 0.0) for time in falls])
    points = [(0.0, 0.0)]
    for time, level in edges:
        points += [(time - EDGE / 2, VDD - level), (time + EDGE / 2, level)]
    return points


def ramp(closings, delay):
    """Return VC points that cross VR a delay before each closing and restart after it."""
    points = [(0.0, 0.0)]
    for start, end in zip(closings, closings[1:]):
        points += [(start + EDGE, 0.0), (end - delay, VR), (end, VR + OVERSHOOT)]
    if closings:
        points.append((closings[-1] + EDGE, 0.0))
    return points


def steady(first, period, count):
    return [first + index * period for index in range(count)]


def from_periods(first, periods):
    rises = [first]
    for period in periods:
        rises.append(rises[-1] + period)
    return rises


def stand_in(rises=(), highs=None, delay=DELAY, current="DC 0", swap=False, crossing=True):
    """Return a pdro of ideal sources: PH1 closes at each CLK rise, PH2 at each fall."""
    rises = list(rises)
    highs = highs if highs is not None else [HIGH] * len(rises)
    falls = [rise + high for rise, high in zip(rises, highs)]
    first_phase = logic(rises, falls)
    second_phase = logic(falls, rises[1:])
    if swap:
        first_phase, second_phase = second_phase, first_phase
    closings = sorted(rises + falls) if crossing else []
    return f"""
* stand-in for pdro, ideal sources only
.subckt pdro VDD VSS ST_UP D7 D6 D5 D4 D3 D2 D1 D0 CLK
XCORE VC VR CLK VSS pdro_stand_in_core
IDD VDD VSS {current}
.ends pdro

.subckt pdro_stand_in_core VC VR CLK VSS
VCLK CLK VSS {waveform(logic(rises, falls))}
VPH1 ph1 VSS {waveform(first_phase)}
VPH2 ph2 VSS {waveform(second_phase)}
VVC VC VSS {waveform(ramp(closings, delay))}
VVR VR VSS DC {VR}
.ends pdro_stand_in_core
"""


def bench_deck(name, code, block):
    """Return a bench with the code, or none, the supply and the stand-in."""
    text = (BENCHES / f"{name}.sp").read_text()
    assert len(INCLUDE.findall(text)) == 1, f"{name}: one include of the code expected"
    text = INCLUDE.sub("" if code is None else f".param code = {code}", text)

    # Title line first, then the supply
    title, body = text.split("\n", 1)
    ends = list(END.finditer(body))
    assert ends, f"{name}: no .end line"
    cut = ends[-1].start()
    return f"{title}\n.param vdd = {VDD}\n{body[:cut]}{block}\n{body[cut:]}"


def simulate(deck, folder):
    """Run ngspice on a deck in its own folder and return the output and the printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    (folder / "bench.out").write_text(output)
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    print(f"  ngspice exit {result.returncode}, figures {figures}")
    return result.returncode, output, figures


def run_bench(name, block, folder):
    exit_code, output, figures = simulate(bench_deck(name, 128, block), folder)
    assert exit_code == 0, f"{name}: ngspice stopped, see {folder / 'bench.out'}"
    return output, figures


def assert_no_figure(output, figures, names):
    assert not names & figures.keys()
    assert "no figure is printed" in output


# Period bench

@pytest.mark.parametrize("swap", [False, True], ids=["ph1_first", "ph2_first"])
def test_period_of_a_steady_stand_in(tmp_path, swap):
    closing = "PH2" if swap else "PH1"
    print(f"period: 8 us, 60% duty, 120 ns delay, {closing} closing at the CLK rise, "
          "gives 125 kHz, 60% and 120 ns")
    block = stand_in(steady(FIRST_RISE, PERIOD, 12), swap=swap)
    _, figures = run_bench("period", block, tmp_path)
    assert figures.keys() == PERIOD_FIGURES
    assert figures["f_khz"] == pytest.approx(125.0, rel=1e-4)
    assert figures["period_us"] == pytest.approx(8.0, rel=1e-4)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.01)
    assert figures["t_delay_ns"] == pytest.approx(120.0, abs=0.1)


def test_period_of_a_stopped_stand_in(tmp_path):
    print("period: a stand-in whose CLK never moves prints no figure")
    output, figures = run_bench("period", stand_in(), tmp_path)
    assert_no_figure(output, figures, PERIOD_FIGURES)


def test_period_of_three_whole_periods(tmp_path):
    print("period: a stand-in that stops after three whole periods prints no figure")
    output, figures = run_bench("period", stand_in(steady(FIRST_RISE, PERIOD, 4)), tmp_path)
    assert_no_figure(output, figures, PERIOD_FIGURES)


def test_period_without_the_eighth_rise(tmp_path):
    print("period: a stand-in that stops after its 7th CLK rise has three periods after the "
          "three that settle, so no figure")
    output, figures = run_bench("period", stand_in(steady(FIRST_RISE, PERIOD, 7)), tmp_path)
    assert_no_figure(output, figures, PERIOD_FIGURES)


def test_period_from_the_fourth_to_the_eighth_rise(tmp_path):
    print("period: a stand-in with 8 us periods that stops after its 8th CLK rise, and a first "
          "period of 9 us, gives 125 kHz")
    rises = from_periods(FIRST_RISE, [9e-6] + [PERIOD] * 7)
    _, figures = run_bench("period", stand_in(rises), tmp_path)
    assert figures.keys() == PERIOD_FIGURES
    assert figures["f_khz"] == pytest.approx(125.0, rel=1e-4)


def test_period_without_crossings(tmp_path):
    print("period: a stand-in whose CLK runs but whose VC never crosses VR prints no figure")
    block = stand_in(steady(FIRST_RISE, PERIOD, 12), crossing=False)
    output, figures = run_bench("period", block, tmp_path)
    assert_no_figure(output, figures, PERIOD_FIGURES)


def measured_periods(stretches):
    """Return CLK rises whose periods 4 to 7 are stretched, and the hand figures."""
    periods = [PERIOD] * 3 + [PERIOD * stretch for stretch in stretches] + [PERIOD] * 4
    rises = from_periods(FIRST_RISE, periods)
    mean = sum(periods[3:7]) / 4
    return rises, {"f_khz": 1e-3 / mean, "duty_pct": 100 * HIGH / mean}


@pytest.mark.parametrize("position", [1, 2, 3, 4])
def test_period_with_one_period_0_9_percent_long(tmp_path, position):
    print(f"period: period {position} of the four 0.9% longer still prints the figures")
    stretches = [1.009 if index == position else 1.0 for index in range(1, 5)]
    rises, expected = measured_periods(stretches)
    _, figures = run_bench("period", stand_in(rises), tmp_path)
    assert figures.keys() == PERIOD_FIGURES
    assert figures["f_khz"] == pytest.approx(expected["f_khz"], rel=2e-5)
    assert figures["duty_pct"] == pytest.approx(expected["duty_pct"], abs=0.01)
    assert figures["t_delay_ns"] == pytest.approx(120.0, abs=0.1)


@pytest.mark.parametrize("position", [1, 2, 3, 4])
def test_period_with_one_period_1_1_percent_long(tmp_path, position):
    print(f"period: period {position} of the four 1.1% longer prints no figure")
    stretches = [1.011 if index == position else 1.0 for index in range(1, 5)]
    rises, _ = measured_periods(stretches)
    output, figures = run_bench("period", stand_in(rises), tmp_path)
    assert_no_figure(output, figures, PERIOD_FIGURES)


def test_period_with_two_periods_0_6_percent_long(tmp_path):
    print("period: periods 3 and 4 of the four 0.6% longer still print the figures")
    rises, expected = measured_periods([1.0, 1.0, 1.006, 1.006])
    _, figures = run_bench("period", stand_in(rises), tmp_path)
    assert figures.keys() == PERIOD_FIGURES
    assert figures["f_khz"] == pytest.approx(expected["f_khz"], rel=2e-5)


# Current benches

CURRENT_BENCHES = ["current", "current_split"]
BRANCH_FIGURES = {"i1_ua", "i2_ua", "vga_ua", "core1_ua", "core2_ua", "nc_branch_ua",
                  "pc_branch_ua", "reference_ua", "comparator_bias_ua", "second_stage_ua",
                  "output_stage_ua", "tail_ua"}


@pytest.mark.parametrize("name", CURRENT_BENCHES)
def test_current_of_a_steady_supply(tmp_path, name):
    print(f"{name}: a steady 3.7 uA from VDD is printed as idd_ua = 3.7")
    block = stand_in(steady(FIRST_RISE, PERIOD, 12), current="DC 3.7u")
    _, figures = run_bench(name, block, tmp_path)
    assert figures["idd_ua"] == pytest.approx(3.7, rel=1e-3)


@pytest.mark.parametrize("name", CURRENT_BENCHES)
def test_current_only_between_the_fourth_and_eighth_rise(tmp_path, name):
    print(f"{name}: 3.7 uA between the 4th and 8th CLK rise and 10 uA outside gives 3.7 uA")
    rises = steady(FIRST_RISE, PERIOD, 12)
    current = waveform([(0.0, 10e-6), (rises[3] - 20e-9, 10e-6), (rises[3] - 10e-9, 3.7e-6),
                        (rises[7] + 10e-9, 3.7e-6), (rises[7] + 20e-9, 10e-6)])
    _, figures = run_bench(name, stand_in(rises, current=current), tmp_path)
    assert figures["idd_ua"] == pytest.approx(3.7, rel=1e-3)


@pytest.mark.parametrize("name", CURRENT_BENCHES)
def test_current_of_a_stopped_stand_in(tmp_path, name):
    print(f"{name}: a stand-in whose CLK never moves prints no figure")
    output, figures = run_bench(name, stand_in(current="DC 3.7u"), tmp_path)
    assert_no_figure(output, figures, {"idd_ua"} | BRANCH_FIGURES)


@pytest.mark.parametrize("name", CURRENT_BENCHES)
def test_current_of_six_whole_periods(tmp_path, name):
    print(f"{name}: a stand-in that stops after six whole periods, with no 8th rise, "
          "prints no figure")
    block = stand_in(steady(FIRST_RISE, PERIOD, 7), current="DC 3.7u")
    output, figures = run_bench(name, block, tmp_path)
    assert_no_figure(output, figures, {"idd_ua"} | BRANCH_FIGURES)


def test_current_split_without_the_devices(tmp_path):
    print("current_split: a stand-in without the bias and comparator devices prints "
          "idd_ua and no branch figure")
    block = stand_in(steady(FIRST_RISE, PERIOD, 12), current="DC 3.7u")
    output, figures = run_bench("current_split", block, tmp_path)
    assert figures["idd_ua"] == pytest.approx(3.7, rel=1e-3)
    assert not BRANCH_FIGURES & figures.keys()
    assert not re.search(r"^\w+_ua = *$", output, re.MULTILINE)


# Start-up bench

def settling(early):
    """Return CLK rises: the early periods in units of 8 us, then 8 us to past the window."""
    periods = [PERIOD * stretch for stretch in early]
    periods += [PERIOD] * int((180e-6 - FIRST_RISE - sum(periods)) / PERIOD)
    return from_periods(FIRST_RISE, periods)


def test_startup_of_a_stand_in_steady_from_the_first_rise(tmp_path):
    print("startup: 8 us periods from the first rise at 10 us give t_us = 1.99 and 125 kHz")
    _, figures = run_bench("startup", stand_in(settling([])), tmp_path)
    assert figures.keys() == STARTUP_FIGURES
    assert figures["t_us"] == pytest.approx(1.99, abs=1e-3)
    assert figures["f_khz"] == pytest.approx(125.0, rel=1e-4)


@pytest.mark.parametrize("early, settled", [
    ([1.5, 1.3, 1.1, 1.0, 1.0, 1.0101, 1.0, 1.0, 1.0099, 0.9901, 1.0], 6),
    ([0.9899, 1.0, 1.0, 1.0, 1.2, 1.0, 1.0099, 1.0, 0.9901, 1.0], 5),
], ids=["large_then_small", "small_then_large"])
def test_startup_ends_after_the_last_period_off_by_1_percent(tmp_path, early, settled):
    rises = settling(early)
    expected = (rises[settled] - START) * 1e6
    print(f"startup: periods {early} x 8 us settle at rise {settled + 1}, t_us = {expected:.4f}; "
          "1.01% counts as off and 0.99% as settled")
    _, figures = run_bench("startup", stand_in(rises), tmp_path)
    assert figures.keys() == STARTUP_FIGURES
    assert figures["t_us"] == pytest.approx(expected, abs=1e-3)
    assert figures["f_khz"] == pytest.approx(125.0, rel=1e-4)


def test_startup_of_a_90_us_period(tmp_path):
    print("startup: a 90 us period from 12 us has five whole periods from 102 us to 552 us, "
          "so no figure")
    rises = steady(12e-6, 90e-6, 8)
    output, figures = run_bench("startup", stand_in(rises, highs=[45e-6] * len(rises)), tmp_path)
    assert_no_figure(output, figures, STARTUP_FIGURES)


def test_startup_of_an_80_us_period(tmp_path):
    print("startup: an 80 us period from 21 us has six whole periods from 101 us to 581 us, "
          "so the window runs to 581 us and gives t_us = 12.99 and 12.5 kHz")
    rises = steady(21e-6, 80e-6, 8)
    _, figures = run_bench("startup", stand_in(rises, highs=[40e-6] * len(rises)), tmp_path)
    assert figures.keys() == STARTUP_FIGURES
    assert figures["t_us"] == pytest.approx(12.99, abs=1e-3)
    assert figures["f_khz"] == pytest.approx(12.5, rel=1e-4)
    assert figures["window_periods"] == 6


def test_startup_of_a_stand_in_that_stops_at_147_us(tmp_path):
    print("startup: 8 us periods from 11 us that stop at 147 us leave five whole periods "
          "from 107 us, so no figure")
    output, figures = run_bench("startup", stand_in(steady(11e-6, PERIOD, 18)), tmp_path)
    assert_no_figure(output, figures, STARTUP_FIGURES)


def test_startup_of_a_stand_in_that_stops_at_155_us(tmp_path):
    print("startup: 8 us periods from 11 us that stop at 155 us leave six whole periods "
          "from 107 us, so t_us = 2.99 and 125 kHz")
    _, figures = run_bench("startup", stand_in(steady(11e-6, PERIOD, 19)), tmp_path)
    assert figures.keys() == STARTUP_FIGURES
    assert figures["t_us"] == pytest.approx(2.99, abs=1e-3)
    assert figures["f_khz"] == pytest.approx(125.0, rel=1e-4)
    assert figures["window_periods"] == 6


def test_startup_of_a_stopped_stand_in(tmp_path):
    print("startup: a stand-in whose CLK never moves prints no figure")
    output, figures = run_bench("startup", stand_in(), tmp_path)
    assert_no_figure(output, figures, STARTUP_FIGURES)


# Code lines

def code_deck(name, code):
    """Return a deck of the bench's .param lines after the include, printing d7 to d0."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    include = next(index for index, line in enumerate(lines) if INCLUDE.match(line))
    parameters = [line for line in lines[include + 1:] if line.startswith(".param")]
    bits = range(7, -1, -1)
    sources = [f"VB{bit} b{bit} 0 {{d{bit}}}" for bit in bits]
    echoes = [f'echo "d{bit} = $&v(b{bit})"' for bit in bits]
    return "\n".join(["* code bits", f".param code = {code}", *parameters, *sources,
                      ".control", "op", *echoes, ".endc", ".end", ""])


@pytest.mark.parametrize("name", BLOCK_BENCHES)
@pytest.mark.parametrize("code, clamped", [(128, 128), (300, 255), (-5, 0), (77, 77)])
def test_code_bits(tmp_path, name, code, clamped):
    print(f"{name}: code {code} sets d7..d0 to {clamped:08b}")
    exit_code, _, figures = simulate(code_deck(name, code), tmp_path)
    assert exit_code == 0
    bits = {f"d{bit}": float((clamped >> bit) & 1) for bit in range(8)}
    assert figures == bits


# Garbled input

@pytest.mark.parametrize("name", BLOCK_BENCHES)
def test_bench_without_the_code_prints_no_figure(tmp_path, name):
    print(f"{name}: a deck whose include is missing leaves code undefined and prints no figure")
    deck = bench_deck(name, None, stand_in(steady(FIRST_RISE, PERIOD, 12)))
    exit_code, output, figures = simulate(deck, tmp_path)
    assert figures == {}
    assert exit_code != 0
    assert "undefined parameter [code]" in output.lower()


# Core bench

CORE_FIGURES = {"f_khz", "period_us", "duty_pct", "t_delay_ns", "gap_ns", "kick_pct", "vr_mv",
                "dec_mv", "switch_mv", "start_mv", "c1_eff_pf", "c2_eff_pf", "comp_ns", "i_ua"}
CORE_VR = 0.3
CORE_COUNT = 13
RAMP_START = 0.024
SWITCH_DROP = 0.001
COMPARATOR = 100e-9
BUMP = 100e-9


def core_times(rises, high, delay, gap):
    """Return each phase's (on, off, crossing) and the crossings, PH1 from each CLK rise and PH2
    from each fall, each crossing a delay before the other phase closes."""
    falls = [rise + high for rise in rises]
    ph1 = [(rise + gap, fall, fall + gap - delay) for rise, fall in zip(rises, falls)]
    ph2 = [(fall + gap, rise, rise + gap - delay) for fall, rise in zip(falls, rises[1:])]
    return falls, ph1, ph2


def plate(phases, offset):
    """Return the points of a capacitor's plate, or of VC with the switch drop as offset: a ramp
    from RAMP_START when its switch closes through CORE_VR less the drop at the crossing."""
    points = [(0.0, 0.0)]
    for on, off, crossing in phases:
        slope = (CORE_VR - SWITCH_DROP - RAMP_START) / (crossing - on)
        top = CORE_VR - SWITCH_DROP + slope * (off - crossing)
        points += [(on - EDGE, 0.0), (on, RAMP_START + offset), (off, top + offset),
                   (off + EDGE, 0.0)]
    return points


def reference(crossings, kick):
    """Return V_R at CORE_VR with a step of kick volts from BUMP before to BUMP after each
    crossing."""
    if not kick:
        return "DC " + str(CORE_VR)
    points = [(0.0, CORE_VR)]
    for crossing in crossings:
        points += [(crossing - 2 * BUMP, CORE_VR), (crossing - BUMP, CORE_VR + kick),
                   (crossing + BUMP, CORE_VR + kick), (crossing + 2 * BUMP, CORE_VR)]
    return waveform(points)


def core_stand_in(rises, high, delay, gap, crossing=True, kick=0.0):
    """Return a pdro_core of ideal sources with PH2 high after the reset, PH1 closing a gap
    after each CLK rise and PH2 a gap after each fall; C1 and C2 ramp while their switch is
    closed and VC follows the closed one, crossing V_R a delay before the swap; the comparator's
    output falls COMPARATOR after each crossing. Stand-ins for pdro_rcomp (600 kOhm) and the
    regulator's kit device complete it."""
    falls, ph1, ph2 = core_times(rises, high, delay, gap)
    first_points = logic([on for on, _, _ in ph1], [off for _, off, _ in ph1])
    second_points = [(0.0, VDD)] + logic([on for on, _, _ in ph2], [rises[0]] +
                                         [off for _, off, _ in ph2])[1:] if rises else []
    phases = sorted(ph1 + ph2) if crossing else []
    crossings = [cross for _, _, cross in phases]
    comparator = [(0.0, VDD)]
    for cross in crossings:
        fall, rise = cross + COMPARATOR, cross + COMPARATOR + 1e-6
        comparator += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0), (rise - EDGE / 2, 0.0),
                       (rise + EDGE / 2, VDD)]
    return f"""
* stand-ins for pdro_core, pdro_rcomp, pdro_vreg and the kit device, ideal elements only
.subckt pdro_core VC VR IB RST CLK VDD VSS
VCLK CLK VSS {waveform(logic(rises, falls))}
VPH1 ph1 VSS {waveform(first_points)}
VPH2 ph2 VSS {waveform(second_points)}
VV1 v1 VSS {waveform(plate([p for p in ph1 if crossing], 0.0))}
VV2 v2 VSS {waveform(plate([p for p in ph2 if crossing], 0.0))}
VVC VC VSS {waveform(plate(phases, SWITCH_DROP))}
VCMPO cmpo VSS {waveform(comparator)}
VVR VR VSS {reference(crossings, kick)}
RIB IB VDD 1meg
.ends pdro_core

.subckt pdro_rcomp RTOP VGA VGB D7 D6 D5 D4 D3 D2 D1 D0 VDD VSS
RR RTOP VSS 600k
.ends pdro_rcomp

.subckt pdro_vreg VGA VGB VSS
RA VGA VSS 1meg
RB VGB VSS 1meg
.ends pdro_vreg

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
RD d s 1meg
.ends sky130_fd_pr__nfet_01v8_lvt
"""


def run_core_bench(block, folder):
    text = (BENCHES / "core_period.sp").read_text()
    title, body = text.split("\n", 1)
    cut = list(END.finditer(body))[-1].start()
    deck = f"{title}\n.param vdd = {VDD}\n{body[:cut]}{block}\n{body[cut:]}"
    exit_code, output, figures = simulate(deck, folder)
    assert exit_code == 0, f"core_period: ngspice stopped, see {folder / 'bench.out'}"
    return output, figures


def test_core_period_of_a_steady_stand_in(tmp_path):
    print("core_period: 8 us, 60% duty, 120 ns delay and a 3 ns gap give 125 kHz, 60%, "
          "120 ns and 3 ns; ramps from 24 mV with a 1 mV drop give them back, no kick")
    rises = steady(FIRST_RISE, PERIOD, CORE_COUNT)
    block = core_stand_in(rises, HIGH, DELAY, 3e-9)
    _, figures = run_core_bench(block, tmp_path)
    assert figures.keys() == CORE_FIGURES
    assert figures["f_khz"] == pytest.approx(125.0, rel=1e-4)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.01)
    assert figures["t_delay_ns"] == pytest.approx(120.0, abs=0.1)
    assert figures["gap_ns"] == pytest.approx(3.0, abs=0.1)
    assert figures["kick_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["vr_mv"] == pytest.approx(300.0, abs=1e-3)
    assert figures["switch_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["start_mv"] == pytest.approx(24.0, abs=0.01)
    assert figures["comp_ns"] == pytest.approx(100.0, abs=0.1)
    assert figures["i_ua"] == pytest.approx(0.5, rel=1e-9)
    # C1 ramps 0.275 V in 4.8 us - 120 ns, so 0.5 uA over its slope is 8.509 pF; C2 ramps the
    # same in 3.2 us - 120 ns, 5.6 pF
    assert figures["c1_eff_pf"] == pytest.approx(0.5e-6 * (HIGH - DELAY) / 0.275 * 1e12,
                                                 rel=1e-4)
    assert figures["c1_eff_pf"] == pytest.approx(8.509, rel=1e-3)
    assert figures["c2_eff_pf"] == pytest.approx(0.5e-6 * (PERIOD - HIGH - DELAY) / 0.275
                                                 * 1e12, rel=1e-4)


def test_core_period_with_a_fall_first_after_40_us(tmp_path):
    print("core_period: rises from 13 us put a fall at 41.8 us before the rise at 45 us, and "
          "the duty cycle is still 60% and t_delay 120 ns")
    rises = steady(13e-6, PERIOD, CORE_COUNT)
    _, figures = run_core_bench(core_stand_in(rises, HIGH, DELAY, 3e-9), tmp_path)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.01)
    assert figures["t_delay_ns"] == pytest.approx(120.0, abs=0.1)
    assert figures["f_khz"] == pytest.approx(125.0, rel=1e-4)


def expected_kick_pct(rises, kick):
    """V_R at the decision against its mean from the second to the sixth CLK rise after 40 us,
    the mean taken on a 1 ns grid of the stand-in's V_R."""
    _, ph1, ph2 = core_times(rises, HIGH, DELAY, 3e-9)
    crossings = sorted(cross for _, _, cross in ph1 + ph2)
    after = [rise for rise in rises if rise > 40e-6]
    first, last = after[1], after[5]
    times = [first + index * 1e-9 for index in range(int(round((last - first) / 1e-9)) + 1)]
    values = []
    for time in times:
        level = CORE_VR
        for cross in crossings:
            distance = abs(time - cross)
            if distance <= BUMP:
                level = CORE_VR + kick
            elif distance < 2 * BUMP:
                level = CORE_VR + kick * (2 * BUMP - distance) / BUMP
        values.append(level)
    mean = (sum(values) - (values[0] + values[-1]) / 2) / (len(values) - 1)
    return 100 * ((CORE_VR + kick) / mean - 1)


@pytest.mark.parametrize("kick", [0.003, -0.003])
def test_core_period_kick(tmp_path, kick):
    print(f"core_period: V_R {kick * 1e3:+.0f} mV from 200 ns before to 200 ns after each "
          "crossing gives its share against the mean")
    rises = steady(FIRST_RISE, PERIOD, CORE_COUNT)
    _, figures = run_core_bench(core_stand_in(rises, HIGH, DELAY, 3e-9, kick=kick), tmp_path)
    expected = expected_kick_pct(rises, kick)
    # 3 mV on 300 mV is 1%, less the bumps' share of the mean, 8 of 300 ns in 32 us
    assert abs(expected) == pytest.approx(1.0 * (1 - 0.075), rel=0.01)
    assert figures["kick_pct"] == pytest.approx(expected, abs=0.002)


def test_core_period_of_a_stopped_stand_in(tmp_path):
    print("core_period: a stand-in whose CLK never moves prints no figure")
    output, figures = run_core_bench(core_stand_in([], HIGH, DELAY, 3e-9), tmp_path)
    assert_no_figure(output, figures, CORE_FIGURES)


def test_core_period_without_crossings(tmp_path):
    print("core_period: a stand-in whose CLK runs but whose VC never crosses VR prints no figure")
    block = core_stand_in(steady(FIRST_RISE, PERIOD, CORE_COUNT), HIGH, DELAY, 3e-9,
                          crossing=False)
    output, figures = run_core_bench(block, tmp_path)
    assert_no_figure(output, figures, CORE_FIGURES)


def test_core_period_of_five_rises(tmp_path):
    print("core_period: a stand-in that stops after its 5th CLK rise after 40 us has no 6th, so "
          "no figure")
    block = core_stand_in(steady(FIRST_RISE, PERIOD, 9), HIGH, DELAY, 3e-9)
    output, figures = run_core_bench(block, tmp_path)
    assert_no_figure(output, figures, CORE_FIGURES)

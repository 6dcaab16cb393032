"""Operating mode check"""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from elk_trim import ngspice
from elk_trim import sizing as sizing_file

NETLIST_DIR = Path("build/netlist")
CELLS = ("pdro_rcomp", "pdro_comp", "pdro_ff", "pdro_core", "pdro_bias", "pdro_vreg",
         "pdro_startup", "pdro")
RUN_ROOT = Path("build/check_modes")
WORKERS = 8

# Stimulus, in microseconds
RAMP_US = 5.0
EDGE_US = 0.01
PULLED_US = 5.85
RELEASE_US = 5.88
BEFORE_PULSE_US = 5.99
NEVER_STOP_US = 80.0
FIRST_CHECK_US = 50.0
CHECK_STEP_US = 2.0
LONGEST_US = 150.0
# The forced dead state: bench switches closed while the block runs, then opened
DEAD_FROM_US = 40.0
DEAD_TO_US = 42.0

# Pass rules
SETTLING_RISES = 3
PERIODS = 4
PERIOD_TOLERANCE = 0.01
LOW_FRACTION = 0.1
RESTART_WINDOW = (0.3, 0.7)
PULLED_FRACTION = 0.9
# How far the mirror gate PB may fall in a pulse given while the bias runs, in mV
PB_DIP_LIMIT_MV = 10.0

# Master openings after the pulse over which the slave's margin is taken, the early periods
# where V_R is still settling and the ramps are shortest
MARGIN_OPENINGS = 8

# Runs that fail for a known reason, printed on every run and kept until they pass
DEAD_REASON = ("the dead state has no way out but a pulse on ST_UP; the core guide shows that "
               "it cannot be reached after a pulse, and case 5 shows where a block ends up "
               "before its first pulse (Start-up and the dead state)")
LATE_REASON = ("the first rise after the pulse comes about 0.73 of a period late, because V_R "
               "starts high while the switch gates on VGA settle from the 0.25 uA feed (design "
               "review Q7)")
LISTED_MISSES = {(corner, key): DEAD_REASON for corner in ("tt", "ff_hot", "fs_hot_1v1")
                 for key in ("dead_q_high", "dead_q_low")}
LISTED_MISSES.update({("fs_hot_1v1", key): LATE_REASON
                      for key in ("normal", "precharged", "q_high", "q_low")})

PERIOD_NAMES = [f"period{k}_us" for k in range(1, PERIODS + 1)]
SAVED = ("v(VDD) v(ST_UP) v(CLK) v(xdut.vr) v(xdut.vc) v(xdut.xcore.q) v(xdut.xcore.v1) "
         "v(xdut.xcore.v2) v(xdut.nb) v(xdut.pb) v(xdut.xcore.cmpo) v(xdut.xcore.rstc) "
         "v(xdut.xcore.xff.lo) v(xdut.xcore.xff.hi) v(xdut.xcore.xff.t) v(xdut.rst)")
WAVES = f"write waves.raw {SAVED}"
BIAS_NAMES = ["nb_v", "vr_v"]
QUOTES = "\"'"


class ModesError(Exception):
    pass


# Corners and cases

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    passives: str
    vdd: float
    temp: float


# fs at 100 C and 1.1 V, where the comparator's first stage has no headroom until V_R reaches
# about 0.17 V after a reset (design review L1)
CORNERS = (Corner("tt", "tt", "typical", 1.2, 27), Corner("ff_hot", "ff", "low", 1.8, 100),
           Corner("fs_hot_1v1", "fs", "typical", 1.1, 100))


@dataclass(frozen=True)
class Case:
    key: str
    title: str
    pulses: tuple = ()
    low_settling_us: tuple = ()
    restarts: bool = False
    pulls: dict = field(default_factory=dict)
    forced_q: str = ""
    pull_window: tuple = (0.0, RELEASE_US)
    dead_q: str = ""


# The flip-flop cases pull the master to the state and the slave to its inverse, which both
# latches keep whichever of them the comparator's output opens before the pulse.
CASES = (
    Case("normal", "1 normal", ((6.0, 8.01),)),
    Case("twice", "2 twice", ((6.0, 8.01), (14.0, 16.01))),
    Case("held", "3 held", ((6.0, 16.01),), low_settling_us=(1.0, 1.0)),
    Case("running", "4 while running", ((6.0, 8.01), (50.0, 52.01)),
         low_settling_us=(0.0, 1.0), restarts=True),
    Case("never", "5 never given"),
    Case("precharged", "6 capacitors precharged", ((6.0, 8.01),),
         pulls={"xdut.xcore.v1": "VDD", "xdut.xcore.v2": "VDD"}),
    Case("q_high", "7 flip-flop Q high", ((6.0, 8.01),), forced_q="high",
         pulls={"xdut.xcore.xff.m": "VDD", "xdut.xcore.xff.t": "0"}),
    Case("q_low", "7 flip-flop Q low", ((6.0, 8.01),), forced_q="low",
         pulls={"xdut.xcore.xff.m": "0", "xdut.xcore.xff.t": "VDD"}),
    Case("dead_q_high", "8 dead state, Q high", ((6.0, 8.01),), dead_q="high",
         pull_window=(DEAD_FROM_US, DEAD_TO_US),
         pulls={"xdut.vc": "VDD", "xdut.xcore.xff.m": "VDD", "xdut.xcore.xff.t": "0"}),
    Case("dead_q_low", "8 dead state, Q low", ((6.0, 8.01),), dead_q="low",
         pull_window=(DEAD_FROM_US, DEAD_TO_US),
         pulls={"xdut.vc": "VDD", "xdut.xcore.xff.m": "0", "xdut.xcore.xff.t": "VDD"}),
)

DEAD_NAMES = ["q_dead_v", "t_dead_v", "vc_dead_v", "vr_dead_v", "cmp_dead_v"]
END_NAMES = ["q_end_v", "t_end_v", "vc_end_v", "cmp_end_v"]

# A resting bias leaves VC and V_R both near 0 V, so the dead state needs VC clearly above V_R
END_MARGIN_V = 0.1
MARGIN_NAMES = ["ready_us", "master_openings", "slave_openings", "slave_margin_us"]


def last_event(case):
    """Return the end of the last pulse, or the release of a dead state forced after it."""
    end = case.pulses[-1][1]
    if case.dead_q:
        end = max(end, case.pull_window[1])
    return end


def figure_names(case):
    """Return the figures that the deck of a case always prints."""
    if not case.pulses:
        return ["rises", *BIAS_NAMES, "nb_max_v", *END_NAMES]
    if case.dead_q:
        return ["rises", *PERIOD_NAMES, *BIAS_NAMES, *DEAD_NAMES]
    names = ["rises", "first_rise_us", *PERIOD_NAMES, *BIAS_NAMES, "v1_reset_v", "v2_reset_v"]
    if case.key == "normal":
        names += MARGIN_NAMES
    if case.low_settling_us:
        names += ["low_rise_us", "low_max_v"]
    if case.restarts:
        names += ["before_rises", "pb_dip_mv"]
    if case.pulls and not case.forced_q:
        names += ["v1_pulled_v", "v2_pulled_v", "v1_start_v", "v2_start_v"]
    if case.forced_q:
        names += ["q_pulled_v", "q_start_v"]
    return names


def low_window(case):
    """Return when CLK may no longer rise, when it must be low, and the end of the last pulse."""
    start, end = case.pulses[-1]
    rise_settling, level_settling = case.low_settling_us
    return start + rise_settling, start + level_settling, end


# Decks

def kit_section(library, name):
    """Return the cards of one section of the kit library, with whole include paths."""
    library = Path(library)
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise ModesError(f"{library} has no section {name}")
    cards = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            cards.append(line.strip())
        elif words[0].lower() == ".include":
            cards.append(f".include {library.parent / words[1].strip(QUOTES)}")
        else:
            raise ModesError(f"{library} section {name} holds '{line.strip()}', which is not "
                             "an include or a parameter")
    return cards


def model_lines(corner, library):
    """Return the model cards of a corner, with the low passive sets where the corner asks."""
    if corner.passives == "typical":
        return [f".lib {library} {corner.section}"]

    # Swap the passive sets, as the sign-off tool does
    swaps = (("res_nom", f"res_{corner.passives}"), ("cap_nom", f"cap_{corner.passives}"),
             ("res_typical__cap_typical", f"res_{corner.passives}__cap_{corner.passives}"))
    cards = []
    for card in kit_section(library, corner.section):
        for old, new in swaps:
            card = card.replace(old, new)
        cards.append(card)
    wanted = [f"parameters_res_{corner.passives}.spice", f"parameters_cap_{corner.passives}.spice",
              f"res_{corner.passives}__cap_{corner.passives}.spice",
              f"res_{corner.passives}__cap_{corner.passives}__lin.spice"]
    for name in wanted:
        if not any(card.endswith("/" + name) for card in cards):
            raise ModesError(f"the {corner.name} models do not include {name}")
    return cards


def code_bits(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 255:
        raise ModesError(f"operating.default_code must be a whole number from 0 to 255, "
                         f"not {code!r}")
    return [(code >> bit) & 1 for bit in range(7, -1, -1)]


def start_points(pulses, vdd):
    """Return the PWL points of ST_UP, each pulse rising and falling in 10 ns."""
    points = ["0 0"]
    for start, end in pulses:
        points += [f"{start:g}u 0", f"{start + EDGE_US:g}u {vdd:g}",
                   f"{end - EDGE_US:g}u {vdd:g}", f"{end:g}u 0"]
    return " ".join(points)


def count_lines(name, half, after_us, before_us=None, node="v(CLK)"):
    """Count a node's rises in a window from the samples, since a measure that finds no edge
    prints an error line that fails the run."""
    window = f"(later gt {after_us:g}u)"
    if before_us is not None:
        window += f" * (later lt {before_us:g}u)"
    return ["let points = length(time)",
            f"let high = {node} gt {half:g}",
            "let later = time[1,points - 1]",
            f"let rising = high[1,points - 1] * (1 - high[0,points - 2]) * {window}",
            f"let {name} = floor(mean(rising) * (points - 1) + 0.5)"]


def rise_lines(prefix, count, half, after_us, rises):
    """Measure the first rises after a time, only those that the count says exist."""
    lines = []
    for k in range(1, rises + 1):
        lines += [f"let {prefix}{k} = -1", f"if {count} >= {k}",
                  f"  meas tran {prefix}{k} when v(CLK)={half:g} rise={k} td={after_us:g}u",
                  "end"]
    return lines


def echo(name):
    return f'echo "{name} = $&{name}"'


def bench_switch_lines(case):
    """Return the ideal switches that pull nodes to a rail in the case's window."""
    if not case.pulls:
        return []
    closed, opened = case.pull_window
    if closed > 0:
        control = (f"PWL(0 0 {closed:g}u 0 {closed + EDGE_US:g}u 1 {opened - EDGE_US:g}u 1 "
                   f"{opened:g}u 0)")
    else:
        control = f"PWL(0 1 {opened - EDGE_US:g}u 1 {opened:g}u 0)"
    lines = ["", f"* bench switches, closed from {closed:g} us and open from {opened:g} us",
             f"VPULL PULL 0 {control}",
             ".model bench_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12"]
    for k, (node, rail) in enumerate(case.pulls.items(), 1):
        lines.append(f"SPULL{k} {node} {rail} PULL 0 bench_switch")
    return lines


def tran_line(stop_us):
    """Start the analysis from the control section, since batch mode runs a .tran card again."""
    return f"tran 20n {stop_us:g}u 0 20n"


def stop_lines(last_end_us, half):
    """Run in short steps until the last rise that the periods need, or the longest run."""
    needed = SETTLING_RISES + PERIODS + 1
    first = last_end_us + FIRST_CHECK_US
    longest = last_end_us + LONGEST_US
    return [f"* run until the {needed}th CLK rise after the last pulse, at most {longest:g} us",
            f"stop when time > {first:g}u",
            tran_line(longest),
            f"let t_stop = {first:g}u",
            f"while t_stop < {longest:g}u",
            *("  " + line for line in count_lines("rises", half, last_end_us)),
            f"  if rises >= {needed}",
            "    break",
            "  end",
            f"  let t_stop = t_stop + {CHECK_STEP_US:g}u",
            "  delete all",
            "  stop when time > $&t_stop",
            "  resume",
            "end"]


def dead_lines(case):
    """Read the forced state just before the bench switches open."""
    at = case.pull_window[1] - 2 * EDGE_US
    nodes = (("q_dead", "xdut.xcore.q"), ("t_dead", "xdut.xcore.xff.t"), ("vc_dead", "xdut.vc"),
             ("vr_dead", "xdut.vr"), ("cmp_dead", "xdut.xcore.cmpo"))
    lines = ["", f"* the forced state at {at:g} us, just before the switches open"]
    for name, node in nodes:
        lines += [f"meas tran {name} find v({node}) at={at:g}u", f"let {name}_v = {name}"]
    return lines


def margin_lines(last_end, half):
    """Measure when the core's reset ends, and how long before each of the first master
    openings after it the slave opened, which is the flip-flop's margin against the dead state."""
    lo, hi = "v(xdut.xcore.xff.lo)", "v(xdut.xcore.xff.hi)"
    release = last_end - 2 * EDGE_US
    return ["", "* end of the core's reset after the fall of RST",
            f"meas tran rst_fall when v(xdut.rst)={half:g} fall=1 td={release:g}u",
            *count_lines("ready_falls", -half, release, node="-v(xdut.xcore.rstc)"),
            "let ready_us = -1", "if ready_falls >= 1",
            f"  meas tran ready_fall when v(xdut.xcore.rstc)={half:g} fall=1 td={release:g}u",
            "  let ready_us = (ready_fall - rst_fall) * 1e6", "end",
            "", f"* slave openings between the first {MARGIN_OPENINGS} master openings, and the "
            "least time from a slave opening to the next master opening",
            "let points = length(time)",
            "let later = time[1,points - 1]",
            f"let lo_high = {lo} gt {half:g}",
            f"let lo_rising = lo_high[1,points - 1] * (1 - lo_high[0,points - 2]) * "
            f"(later gt {last_end:g}u)",
            f"let hi_high = {hi} gt {half:g}",
            f"let hi_rising = hi_high[1,points - 1] * (1 - hi_high[0,points - 2]) * "
            f"(later gt {last_end:g}u)",
            "let master_openings = floor(mean(lo_rising) * (points - 1) + 0.5)",
            f"if master_openings > {MARGIN_OPENINGS}",
            f"  let master_openings = {MARGIN_OPENINGS}",
            "end",
            "let slave_openings = 0",
            "let slave_margin_us = -1",
            "let k = 1",
            "while k < master_openings",
            "  let next = k + 1",
            f"  meas tran open_a when {lo}={half:g} rise=$&k td={last_end:g}u",
            f"  meas tran open_b when {lo}={half:g} rise=$&next td={last_end:g}u",
            "  let between = floor(mean(hi_rising * (later gt open_a) * (later lt open_b)) * "
            "(points - 1) + 0.5)",
            "  if between >= 1",
            f"    meas tran slave_open when {hi}={half:g} rise=1 td=$&open_a",
            "    let gap = (open_b - slave_open) * 1e6",
            "    if slave_margin_us < 0 | gap < slave_margin_us",
            "      let slave_margin_us = gap",
            "    end",
            "    let slave_openings = slave_openings + 1",
            "  end",
            "  let k = k + 1",
            "end"]


def control_lines(case, vdd):
    half = vdd / 2
    lines = [".control"]
    last_index = "length(time) - 1"

    # Never given: a fixed run and a count of rises
    if not case.pulses:
        lines += [tran_line(NEVER_STOP_US), "",
                  "* CLK rises once VDD is up, and a period only from two of them",
                  *count_lines("rises", half, RAMP_US),
                  *rise_lines("r", "rises", half, RAMP_US, 2),
                  "if rises >= 2",
                  "  let period_us = (r2 - r1) * 1e6",
                  "  " + echo("period_us"),
                  "end",
                  "", "* bias state at the end",
                  f"let nb_v = v(xdut.nb)[{last_index}]",
                  f"let vr_v = v(xdut.vr)[{last_index}]",
                  f"let q_end_v = v(xdut.xcore.q)[{last_index}]",
                  f"let t_end_v = v(xdut.xcore.xff.t)[{last_index}]",
                  f"let vc_end_v = v(xdut.vc)[{last_index}]",
                  f"let cmp_end_v = v(xdut.xcore.cmpo)[{last_index}]",
                  f"meas tran nb_max max v(xdut.nb) from={RAMP_US:g}u "
                  f"to={NEVER_STOP_US:g}u",
                  "let nb_max_v = nb_max",
                  *map(echo, ["rises", "nb_v", "vr_v", "nb_max_v", *END_NAMES]),
                  WAVES, ngspice.finish_line(), ".endc"]
        return lines

    # Pulsed cases: rises after the last pulse, or after the release of a forced dead state
    last_end = last_event(case)
    needed = SETTLING_RISES + PERIODS + 1
    lines += stop_lines(last_end, half)
    lines += ["", "* CLK rises after the last pulse or release",
              *count_lines("rises", half, last_end),
              *rise_lines("r", "rises", half, last_end, needed)]
    if not case.dead_q:
        lines += ["let first_rise_us = -1", "if rises >= 1",
                  f"  let first_rise_us = (r1 - {last_end:g}u) * 1e6", "end"]
    lines += [f"let {name} = -1" for name in PERIOD_NAMES]
    lines.append(f"if rises >= {needed}")
    for k, name in enumerate(PERIOD_NAMES, SETTLING_RISES + 1):
        lines.append(f"  let {name} = (r{k + 1} - r{k}) * 1e6")
    lines.append("end")

    # Reset state or forced state, and bias
    if case.dead_q:
        lines += dead_lines(case)
    else:
        lines += ["", "* C1 and C2 at the end of the last pulse",
                  f"meas tran v1_reset find v(xdut.xcore.v1) at={last_end - EDGE_US:g}u",
                  f"meas tran v2_reset find v(xdut.xcore.v2) at={last_end - EDGE_US:g}u",
                  "let v1_reset_v = v1_reset", "let v2_reset_v = v2_reset"]
    lines += ["", "* bias at the end", f"let nb_v = v(xdut.nb)[{last_index}]",
              f"let vr_v = v(xdut.vr)[{last_index}]"]
    if case.key == "normal":
        lines += margin_lines(last_end, half)

    # CLK low during the last pulse
    if case.low_settling_us:
        rise_from, level_from, end = low_window(case)
        lines += ["", f"* first CLK rise after {rise_from:g} us, and CLK's highest value from "
                  f"{level_from:g} to {end:g} us",
                  *count_lines("low_rises", half, rise_from),
                  *rise_lines("low", "low_rises", half, rise_from, 1),
                  "let low_rise_us = -1", "if low_rises >= 1",
                  "  let low_rise_us = low1 * 1e6", "end",
                  f"meas tran low_max max v(CLK) from={level_from:g}u to={end:g}u",
                  "let low_max_v = low_max"]

    # Periods run before the second pulse
    if case.restarts:
        first_end = case.pulses[0][1]
        second_start = case.pulses[-1][0]
        second_end = case.pulses[-1][1]
        lines += ["", f"* CLK rises between {first_end:g} us and the second pulse",
                  *count_lines("before_rises", half, first_end, second_start),
                  "", "* how far the mirror gate PB falls from just before the second pulse to "
                  "1 us after it",
                  f"meas tran pb_before find v(xdut.pb) at={second_start - EDGE_US:g}u",
                  f"meas tran pb_low min v(xdut.pb) from={second_start:g}u "
                  f"to={second_end + 1:g}u",
                  "let pb_dip_mv = (pb_before - pb_low) * 1000"]

    # Bench switches held and released before the pulse
    if case.pulls and not case.dead_q:
        probes = (("q", "xdut.xcore.q"),) if case.forced_q else \
            (("v1", "xdut.xcore.v1"), ("v2", "xdut.xcore.v2"))
        lines += ["", "* pulled nodes while the switches are closed and just before the pulse"]
        for name, node in probes:
            lines += [f"meas tran {name}_pulled find v({node}) at={PULLED_US:g}u",
                      f"meas tran {name}_start find v({node}) at={BEFORE_PULSE_US:g}u",
                      f"let {name}_pulled_v = {name}_pulled", f"let {name}_start_v = {name}_start"]

    lines += ["", *map(echo, figure_names(case)), WAVES, ngspice.finish_line(), ".endc"]
    return lines


def deck(case, corner, library, netlists, code):
    vdd = corner.vdd
    lines = [f"* pdro operating mode: {case.title} at {corner.name}",
             *model_lines(corner, library),
             f".temp {corner.temp:g}",
             f".param vdd={vdd:g}",
             *(f".include {Path(netlist).resolve()}" for netlist in netlists),
             "",
             f"* supply ramp from 0 V, start pulses and trim code {code}",
             f"VDD VDD 0 PWL(0 0 {RAMP_US:g}u {vdd:g})",
             f"VST ST_UP 0 PWL({start_points(case.pulses, vdd)})"]
    for bit, value in zip(range(7, -1, -1), code_bits(code)):
        lines.append(f"VD{bit} D{bit} 0 PWL(0 0 {RAMP_US:g}u {vdd * value:g})")
    lines += ["", "XDUT VDD 0 ST_UP D7 D6 D5 D4 D3 D2 D1 D0 CLK pdro",
              *bench_switch_lines(case),
              "",
              "* Gear and reltol=1e-4 with the block benches' 20 ns step limit",
              ".options method=gear reltol=1e-4 klu",
              f".save {SAVED}",
              "",
              *control_lines(case, vdd),
              ".end"]
    return "\n".join(lines) + "\n"


# Judgement

def present(figures, name):
    value = (figures or {}).get(name)
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def absent(figures, names):
    return [name for name in names if not present(figures, name)]


def spread(periods):
    """Return the longest less the shortest period, over their mean."""
    mean = sum(periods) / len(periods)
    return (max(periods) - min(periods)) / mean


def period_failures(figures):
    missing = absent(figures, PERIOD_NAMES)
    missing += [name for name in PERIOD_NAMES if name not in missing and figures[name] <= 0]
    if missing:
        return [f"no value for {', '.join(missing)}"]
    periods = [figures[name] for name in PERIOD_NAMES]
    if not spread(periods) <= PERIOD_TOLERANCE:
        return [f"the four periods differ by {spread(periods) * 100:.2f}%"]
    return []


def mean_period(figures):
    return sum(figures[name] for name in PERIOD_NAMES) / PERIODS


def reference_failures(figures, reference_us):
    if reference_us is None or not math.isfinite(reference_us) or reference_us <= 0:
        return ["no reference period from case 1 at this corner"]
    shift = mean_period(figures) / reference_us - 1
    if not abs(shift) <= PERIOD_TOLERANCE:
        return [f"the mean period is {shift * 100:+.2f}% from case 1"]
    return []


def low_failures(figures, window, vdd):
    """Fail on a CLK rise in the pulse or on CLK above a tenth of VDD once it has settled."""
    missing = absent(figures, ["low_rise_us", "low_max_v"])
    if missing:
        return [f"no value for {', '.join(missing)}"]
    rise_from, _, end = window
    failures = []
    rise = figures["low_rise_us"]
    if rise > 0 and rise_from <= rise <= end:
        failures.append(f"CLK rose at {rise:.4f} us while ST_UP was high")
    if not figures["low_max_v"] <= LOW_FRACTION * vdd:
        failures.append(f"CLK reached {figures['low_max_v']:.3f} V while ST_UP was high")
    return failures


def restart_failures(figures, reference_us):
    """Fail unless the first rise after the last pulse comes 0.3 to 0.7 of a period after it."""
    if not present(figures, "first_rise_us") or figures["first_rise_us"] <= 0:
        return ["no value for first_rise_us"]
    if reference_us is None or not math.isfinite(reference_us) or reference_us <= 0:
        return ["no reference period from case 1 at this corner"]
    share = figures["first_rise_us"] / reference_us
    low, high = RESTART_WINDOW
    if not low <= share <= high:
        return [f"the first rise comes {share:.3f} of a period after the pulse"]
    return []


def dip_failures(figures):
    """Fail when PB falls further than the limit in a pulse given while the bias runs."""
    if not present(figures, "pb_dip_mv"):
        return ["no value for pb_dip_mv"]
    if not figures["pb_dip_mv"] <= PB_DIP_LIMIT_MV:
        return [f"the mirror gate PB fell {figures['pb_dip_mv']:.1f} mV in the pulse, more "
                f"than {PB_DIP_LIMIT_MV:g} mV"]
    return []


def before_failures(figures):
    if not present(figures, "before_rises"):
        return ["no value for before_rises"]
    if not figures["before_rises"] >= PERIODS + 1:
        return [f"only {figures['before_rises']:g} CLK rises before the second pulse, so the "
                f"block ran fewer than {PERIODS} periods"]
    return []


def pulled_failures(figures, vdd):
    missing = absent(figures, ["v1_pulled_v", "v2_pulled_v"])
    if missing:
        return [f"no value for {', '.join(missing)}"]
    return [f"{name[:2].upper()} was {figures[name]:.3f} V while pulled to VDD"
            for name in ("v1_pulled_v", "v2_pulled_v")
            if not figures[name] >= PULLED_FRACTION * vdd]


def forced_failures(figures, forced_q, vdd):
    """Fail unless Q is still on its forced side just before the pulse."""
    if not present(figures, "q_start_v"):
        return ["no value for q_start_v"]
    q = figures["q_start_v"]
    held = q > vdd / 2 if forced_q == "high" else q < vdd / 2
    if not held:
        return [f"Q was {q:.3f} V just before the pulse, not {forced_q}"]
    return []


def dead_failures(figures, dead_q, vdd):
    """Fail unless the forced state was dead: Q on its side, the slave on the other, VC above
    V_R and the comparator's output low."""
    q_high = figures["q_dead_v"] > vdd / 2
    t_high = figures["t_dead_v"] > vdd / 2
    failures = []
    if q_high != (dead_q == "high"):
        failures.append(f"Q was {figures['q_dead_v']:.3f} V at the release, not {dead_q}")
    if t_high == q_high:
        failures.append(f"the slave was {figures['t_dead_v']:.3f} V, on Q's side, so the state "
                        "was not dead")
    if not figures["vc_dead_v"] > figures["vr_dead_v"]:
        failures.append(f"VC was {figures['vc_dead_v']:.3f} V, not above V_R "
                        f"({figures['vr_dead_v']:.3f} V)")
    if not figures["cmp_dead_v"] < vdd / 2:
        failures.append(f"the comparator's output was {figures['cmp_dead_v']:.3f} V, not low")
    return failures


def margin_failures(figures):
    """Fail unless the core's reset ended and the slave opened between every two of the first
    master openings after it."""
    failures = []
    if not figures["ready_us"] >= 0:
        failures.append("the core's reset did not end after the pulse")
    openings = figures["master_openings"]
    if not openings >= MARGIN_OPENINGS:
        failures.append(f"only {openings:g} master openings after the pulse, not "
                        f"{MARGIN_OPENINGS}")
    elif not figures["slave_openings"] == openings - 1:
        failures.append(f"the slave opened between only {figures['slave_openings']:g} of "
                        f"{openings - 1:g} pairs of master openings")
    elif not figures["slave_margin_us"] > 0:
        failures.append("no time between a slave opening and the next master opening")
    return failures


def never_failures(figures, printed_periods):
    if not present(figures, "rises"):
        return ["no value for rises"]
    failures = []
    if printed_periods:
        failures.append(f"a period of {printed_periods[0]:.4f} us was printed")
    if figures["rises"] >= 2 and not printed_periods:
        failures.append(f"CLK rose {figures['rises']:g} times but no period was printed")
    return failures


def judge(case, vdd, figures, reference_us=None, printed_periods=(), error=None):
    """Return a message for each rule that the run breaks, or that a missing figure leaves open."""
    if error:
        return [error]
    missing = absent(figures, figure_names(case))
    if missing:
        return [f"no value for {', '.join(missing)}"]
    if not case.pulses:
        return never_failures(figures, list(printed_periods))
    failures = period_failures(figures)
    if case.key != "normal" and not failures:
        failures += reference_failures(figures, reference_us)
    if case.dead_q:
        return failures + dead_failures(figures, case.dead_q, vdd)
    if case.key == "normal":
        failures += margin_failures(figures)
    if case.low_settling_us:
        failures += low_failures(figures, low_window(case), vdd)
    # The first rise after the last pulse, against case 1's period or, in case 1, its own
    window_reference = reference_period(case, figures) if case.key == "normal" else reference_us
    failures += restart_failures(figures, window_reference)
    if case.restarts:
        failures += before_failures(figures)
        failures += dip_failures(figures)
    if case.pulls and not case.forced_q:
        failures += pulled_failures(figures, vdd)
    if case.forced_q:
        failures += forced_failures(figures, case.forced_q, vdd)
    return failures


def reference_period(case, figures, error=None):
    """Return case 1's mean period, or None when it has no whole periods that agree."""
    if case.key != "normal" or error or period_failures(figures):
        return None
    return mean_period(figures)


# Runs

def printed(text, name):
    """Return every value printed under a name that a deck prints only on some runs."""
    values = []
    for line in text.splitlines():
        match = ngspice.FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                values.append(math.nan)
    return values


def run_one(case, corner, library, netlists, code, run_root):
    """Run one case at one corner and return its figures, printed periods and any error."""
    run_dir = Path(run_root) / f"{corner.name}_{case.key}"
    print(f"check-modes: {corner.name} {case.title} started in {run_dir}", flush=True)
    began = time.monotonic()
    try:
        figures = ngspice.run(deck(case, corner, library, netlists, code), run_dir,
                              figure_names(case))
    except (ngspice.SimulationError, ModesError) as error:
        print(f"check-modes: {corner.name} {case.title} failed to run", flush=True)
        return {}, [], str(error)
    log = run_dir / "run.log"
    periods = printed(log.read_text(errors="replace"), "period_us") if log.is_file() else []
    print(f"check-modes: {corner.name} {case.title} finished in "
          f"{time.monotonic() - began:.0f} s", flush=True)
    return {name: values[-1] for name, values in figures.items()}, periods, None


def end_state(figures, vdd):
    """Name the state in which a run without a pulse ends: the dead state, or another."""
    half = vdd / 2
    dead = (figures["vc_end_v"] > figures["vr_v"] + END_MARGIN_V and figures["cmp_end_v"] < half and
            (figures["q_end_v"] > half) != (figures["t_end_v"] > half))
    return "in the dead state" if dead else "not in the dead state"


def summary(case, figures, reference_us, vdd):
    """Return the figures of a run as one short phrase."""
    parts = []
    if not case.pulses:
        if present(figures, "rises"):
            parts.append(f"{figures['rises']:g} CLK rises")
        if not absent(figures, ["nb_v", "nb_max_v", "vr_v"]):
            parts.append(f"NB {figures['nb_v']:.3f} V at the end, at most "
                         f"{figures['nb_max_v']:.3f} V, V_R {figures['vr_v']:.3f} V")
        if not absent(figures, ["vr_v", *END_NAMES]):
            parts.append(f"{end_state(figures, vdd)} at the end (VC {figures['vc_end_v']:.3f} V, "
                         f"comparator {figures['cmp_end_v']:.3f} V, Q {figures['q_end_v']:.3f} V, "
                         f"slave {figures['t_end_v']:.3f} V)")
        return ", ".join(parts)
    if not absent(figures, PERIOD_NAMES) and min(figures[n] for n in PERIOD_NAMES) > 0:
        periods = [figures[name] for name in PERIOD_NAMES]
        parts.append(f"period {mean_period(figures):.4f} us, spread {spread(periods) * 100:.2f}%")
        if case.key != "normal" and reference_us:
            parts.append(f"{(mean_period(figures) / reference_us - 1) * 100:+.2f}% from case 1")
    if present(figures, "first_rise_us") and figures["first_rise_us"] > 0:
        text = f"first rise {figures['first_rise_us']:.3f} us after the pulse"
        if reference_us:
            text += f" ({figures['first_rise_us'] / reference_us:.3f} T)"
        parts.append(text)
    if case.low_settling_us and not absent(figures, ["low_rise_us", "low_max_v"]):
        parts.append(f"CLK at most {figures['low_max_v']:.3f} V in the pulse, next rise at "
                     f"{figures['low_rise_us']:.3f} us")
    if case.key == "normal" and not absent(figures, MARGIN_NAMES):
        text = (f"core reset ended {figures['ready_us']:.3f} us after RST, slave open "
                f"{figures['slave_margin_us']:.3f} us before the next master opening")
        if reference_us:
            text += f" ({figures['slave_margin_us'] / reference_us:.3f} T)"
        parts.append(text)
    if case.dead_q and not absent(figures, DEAD_NAMES):
        parts.append(f"forced Q {figures['q_dead_v']:.3f} V, slave {figures['t_dead_v']:.3f} V, "
                     f"VC {figures['vc_dead_v']:.3f} V, V_R {figures['vr_dead_v']:.3f} V, "
                     f"comparator {figures['cmp_dead_v']:.3f} V at the release")
    if case.restarts and present(figures, "before_rises"):
        parts.append(f"{figures['before_rises']:g} rises before the second pulse")
    if case.restarts and present(figures, "pb_dip_mv"):
        parts.append(f"PB fell {figures['pb_dip_mv']:.1f} mV in the pulse")
    if case.pulls and not case.forced_q and not absent(figures, ["v1_pulled_v", "v2_pulled_v"]):
        parts.append(f"C1 and C2 pulled to {figures['v1_pulled_v']:.3f} and "
                     f"{figures['v2_pulled_v']:.3f} V, {figures['v1_start_v']:.3f} and "
                     f"{figures['v2_start_v']:.3f} V at the pulse")
    if case.forced_q and not absent(figures, ["q_pulled_v", "q_start_v"]):
        parts.append(f"Q {figures['q_pulled_v']:.3f} V forced, {figures['q_start_v']:.3f} V "
                     "at the pulse")
    if not absent(figures, ["v1_reset_v", "v2_reset_v"]):
        parts.append(f"C1 {figures['v1_reset_v'] * 1e3:.1f} mV and C2 "
                     f"{figures['v2_reset_v'] * 1e3:.1f} mV at the pulse end")
    if not absent(figures, BIAS_NAMES):
        parts.append(f"NB {figures['nb_v']:.3f} V, V_R {figures['vr_v']:.3f} V")
    return ", ".join(parts)


def main(netlist_dir=NETLIST_DIR, run_root=RUN_ROOT):
    sizing = sizing_file.load()
    code = sizing.get("operating", {}).get("default_code")
    code_bits(code)
    library = ngspice.library()
    netlists = [Path(netlist_dir) / f"{cell}.spice" for cell in CELLS]
    for netlist in netlists:
        if not netlist.is_file():
            raise ModesError(f"{netlist} does not exist, so run 'make netlist' first")
    for corner in CORNERS:
        model_lines(corner, library)

    # Every case at every corner, the longest runs first
    runs = [(case, corner) for case in CASES for corner in CORNERS]
    order = sorted(runs, key=lambda run: -(last_event(run[0]) if run[0].pulses else 0))
    print(f"check-modes: {len(runs)} runs at {', '.join(c.name for c in CORNERS)}, "
          f"default code {code}, {WORKERS} at a time", flush=True)
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(case.key, corner.name): pool.submit(run_one, case, corner, library, netlists,
                                                        code, run_root)
                   for case, corner in order}
        results = {key: future.result() for key, future in futures.items()}
    print(f"check-modes: every run ended after {time.monotonic() - began:.0f} s", flush=True)

    # Reference periods
    references = {}
    normal = CASES[0]
    for corner in CORNERS:
        figures, _, error = results[(normal.key, corner.name)]
        references[corner.name] = reference_period(normal, figures, error)

    # One line per case and corner
    outcomes = {}
    for case in CASES:
        for corner in CORNERS:
            figures, periods, error = results[(case.key, corner.name)]
            reference = references[corner.name]
            failures = judge(case, corner.vdd, figures, reference, periods, error)
            outcomes[(corner.name, case.key)] = failures
            listed = (corner.name, case.key) in LISTED_MISSES
            verdict = ("listed miss" if listed else "FAIL") if failures else "pass"
            line = f"check-modes: {corner.name:10} {case.title:24} {verdict}"
            about = summary(case, figures, reference, corner.vdd)
            if about:
                line += f", {about}"
            if failures:
                line += f". {'; '.join(failures)}"
            print(line, flush=True)
    print(verdict_line(outcomes, len(runs)))


def verdict_line(outcomes, count, listed_misses=None):
    """Return the last line, or fail on a run that fails unlisted or a listed miss that passes."""
    listed_misses = LISTED_MISSES if listed_misses is None else listed_misses
    unlisted = [" ".join(key) for key, failures in outcomes.items()
                if failures and key not in listed_misses]
    passing = [" ".join(key) for key in listed_misses if key in outcomes and not outcomes[key]]
    unknown = [" ".join(key) for key in listed_misses if key not in outcomes]
    if unlisted:
        raise ModesError(f"{len(unlisted)} of {count} runs fail: {', '.join(unlisted)}")
    if passing or unknown:
        raise ModesError("listed misses that no longer fail, or that no run has, must leave the "
                         f"list: {', '.join(passing + unknown)}")
    misses = [f"{' '.join(key)} ({reason})" for key, reason in listed_misses.items()]
    if misses:
        return (f"check-modes: {count - len(misses)} of {count} runs pass, listed misses: "
                f"{'; '.join(misses)}")
    return f"check-modes: all {count} runs pass at every corner"

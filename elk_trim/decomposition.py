"""Period decomposition check"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elk_trim import kitcard, ngspice, rcomp_parts
from elk_trim import sizing as sizing_file

CORNER = "tt"
VDD_V = 1.2
PERIOD_TOLERANCE = 0.05
UNEXPLAINED_TOLERANCE = 0.01
MISMATCH_STEP = 0.05
FREQUENCY_TOLERANCE = 0.002
DUTY_TOLERANCE = 0.01
CODE = 128

BENCH = Path("benches/core_period.sp")
NETLIST_DIR = Path("build/netlist")
CELLS = ("pdro_rcomp", "pdro_vreg", "pdro_comp", "pdro_ff", "pdro_core")
RUN_ROOT = Path("build/check_decomposition")
FIGURES = ["f_khz", "period_us", "duty_pct", "t_delay_ns", "gap_ns", "kick_pct", "vr_mv",
           "dec_mv", "switch_mv", "start_mv", "c1_eff_pf", "c2_eff_pf", "comp_ns", "i_ua"]
CAPACITOR = re.compile(r"^(XC[12])_\d+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)\s*$")


class DecompositionError(Exception):
    pass


# Terms

def capacitor_farads(width_um, length_um, area_f_um2, shrink_um):
    """Return one cap_mim_m3_1 by the kit's equation, C = Ca (w + dw) (l + dw)."""
    return area_f_um2 * (width_um + shrink_um) * (length_um + shrink_um)


def capacitances(core_netlist, area_f_um2, shrink_um):
    """Return C1 and C2 of pdro_core, summed over their units in the netlist."""
    total = {"XC1": 0.0, "XC2": 0.0}
    for line in Path(core_netlist).read_text().splitlines():
        match = CAPACITOR.match(line)
        if match:
            name, _, _, width, length = match.groups()
            total[name] += capacitor_farads(float(width), float(length), area_f_um2, shrink_um)
    if not all(value > 0 for value in total.values()):
        raise DecompositionError(f"{core_netlist} has no C1 or no C2 units")
    return total["XC1"], total["XC2"]


def scaled_core(core_text, factors, shrink_um):
    """Return the pdro_core netlist with C1 and C2 scaled in area by their factors."""
    lines = []
    for line in core_text.splitlines():
        match = CAPACITOR.match(line)
        if match and match.group(1) in factors:
            name_and_nodes = line.split(" sky130_fd_pr__cap_mim_m3_1")[0]
            stretch = math.sqrt(factors[match.group(1)])
            width = (float(match.group(4)) + shrink_um) * stretch - shrink_um
            length = (float(match.group(5)) + shrink_um) * stretch - shrink_um
            line = f"{name_and_nodes} sky130_fd_pr__cap_mim_m3_1 w={width:.6f} l={length:.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def predicted_period_s(c1, c2, resistance, t_delay):
    return (c1 + c2) * resistance + 2 * t_delay


# The measured terms between (C1 + C2) R + 2 t_delay and the period, each the change it makes in
# seconds when the ramp's model takes one more measured quantity. A ramp runs from its start
# voltage to the capacitor's voltage at the decision, V_R there less the steering switch's drop,
# at the slope I2 / C_eff that the bench measures
TERMS = ("resistance", "kick", "switch", "start", "charge")
TERM_NAMES = {
    "resistance": "mean V_R against I1 R of the DC run",
    "kick": "V_R at the decision against its mean (the kick)",
    "switch": "drop across the steering switch at the decision",
    "start": "ramp start above 0 V, the charge V_C's node shares at the swap",
    "charge": "capacitance on the ramp and leakage, from its slope",
}


def term_seconds(terms):
    """Return each term of TERMS in seconds and the part of the period that none explains."""
    c, i = terms["c1"] + terms["c2"], terms["i"]
    ramp = terms["dec"] - terms["switch"] - terms["start"]
    seconds = {
        "resistance": c * (terms["vr_mean"] / i - terms["r"]),
        "kick": c * (terms["dec"] - terms["vr_mean"]) / i,
        "switch": -c * terms["switch"] / i,
        "start": -c * terms["start"] / i,
        "charge": (terms["c1_eff"] + terms["c2_eff"] - c) * ramp / i,
    }
    predicted = predicted_period_s(terms["c1"], terms["c2"], terms["r"], terms["t_delay"])
    unexplained = terms["period"] - predicted - sum(seconds.values())
    return seconds, unexplained


NEEDED = ("c1", "c2", "r", "t_delay", "period", "f", "mismatch_f", "mismatch_duty",
          "c1_mismatch", "c2_mismatch", "vr_mean", "dec", "switch", "start", "c1_eff", "c2_eff",
          "i")


def unusable(terms):
    """Return why the terms cannot be judged at all, or an empty string."""
    missing = [name for name in NEEDED if not isinstance(terms.get(name), (int, float))
               or not math.isfinite(terms[name])]
    if missing:
        return f"no value for {', '.join(missing)}"
    positive = [name for name in ("c1", "c2", "r", "period", "f", "vr_mean", "dec", "c1_eff",
                                  "c2_eff", "i", "c1_mismatch", "c2_mismatch")
                if not terms[name] > 0]
    if positive:
        return f"{', '.join(positive)} must be above zero"
    return ""


def judge(terms):
    """Return a message for each invariant the terms break, or that a missing term leaves open."""
    reason = unusable(terms)
    if reason:
        return [reason]
    failures = []
    predicted = predicted_period_s(terms["c1"], terms["c2"], terms["r"], terms["t_delay"])
    error = terms["period"] / predicted - 1
    if not abs(error) <= PERIOD_TOLERANCE:
        failures.append(f"the period is {error * 100:+.2f}% from (C1 + C2) R + 2 t_delay")
    _, unexplained = term_seconds(terms)
    if not abs(unexplained / terms["period"]) <= UNEXPLAINED_TOLERANCE:
        failures.append(f"the terms leave {unexplained / terms['period'] * 100:+.2f}% of the "
                        "period unexplained")
    shift = terms["mismatch_f"] / terms["f"] - 1
    if not abs(shift) <= FREQUENCY_TOLERANCE:
        failures.append(f"C1 at +5% and C2 at -5% move f by {shift * 100:+.3f}%")
    expected_duty = terms["c1_mismatch"] / (terms["c1_mismatch"] + terms["c2_mismatch"])
    duty_error = terms["mismatch_duty"] / expected_duty - 1
    if not abs(duty_error) <= DUTY_TOLERANCE:
        failures.append(f"the duty cycle is {duty_error * 100:+.2f}% from C1 / (C1 + C2)")
    return failures


def terms_table(terms):
    """Return the lines that print the period's distance from (C1 + C2) R + 2 t_delay and each
    term of it, as shares of the period."""
    seconds, unexplained = term_seconds(terms)
    period = terms["period"]
    predicted = predicted_period_s(terms["c1"], terms["c2"], terms["r"], terms["t_delay"])
    head = "period less (C1 + C2) R + 2 t_delay"
    lines = [f"{head:<64} {(period - predicted) / period * 100:+7.3f}%"]
    for name in TERMS:
        lines.append(f"  {TERM_NAMES[name]:<62} {seconds[name] / period * 100:+7.3f}%")
    lines.append(f"  {'left unexplained':<62} {unexplained / period * 100:+7.3f}%")
    return lines


# Runs

def resistance_deck(sizing, library, netlists):
    i1 = sizing["operating"]["i1_ua"] * 1e-6
    vreg = sizing["vreg"]
    return "\n".join([
        f"* pdro_rcomp at code {CODE} and I1, gates from pdro_vreg at PTAT feeds",
        f".lib {library} {CORNER}",
        *[f".include {Path(netlist).resolve()}" for netlist in netlists],
        f"VDD VDD 0 {VDD_V}",
        "XVREG VGA VGB 0 pdro_vreg",
        f"BGA 0 VGA I = {vreg['current_ua'] * 1e-6:.6g} * (temper + 273.15) / 300.15",
        f"BGB 0 VGB I = {vreg['vgb_current_ua'] * 1e-6:.6g} * (temper + 273.15) / 300.15",
        f"XR VR VGA VGB {rcomp_parts.code_pins(CODE)} VDD 0 pdro_rcomp",
        f"I1 0 VR {i1:.6g}",
        ".control", "op", f"let r_ohm = v(VR) / {i1:.6g}", 'echo "r_ohm = $&r_ohm"',
        ngspice.finish_line(), ".endc", ".end", ""])


TRAN_CARD = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.M)
RUN_LINE = re.compile(r"^run\s*$", re.M)


def period_deck(library, netlists, bench=BENCH):
    """Wrap the sign-off bench in the kit, the netlists and its supply parameter. The bench's
    .tran card becomes a tran command in place of its run line, since ngspice in batch mode with a
    raw file would run a .tran card a second time after the control section."""
    text = Path(bench).read_text()
    if ".endc" not in text:
        raise DecompositionError(f"{bench} has no .endc")
    cards = TRAN_CARD.findall(text)
    if len(cards) != 1:
        raise DecompositionError(f"{bench} must hold exactly one '.tran STEP STOP 0 STEP' card")
    if len(RUN_LINE.findall(text)) != 1:
        raise DecompositionError(f"{bench} must hold exactly one run line")
    step, stop, limit = cards[0]
    body = text.split("\n", 1)[1]
    body = TRAN_CARD.sub("", body)
    body = RUN_LINE.sub(f"tran {step} {stop} 0 {limit}", body)
    body = body.replace(".endc", ngspice.finish_line() + "\n.endc", 1)
    head = [f"* pdro_core period for the decomposition check at {CORNER}",
            f".lib {library} {CORNER}", f".param vdd={VDD_V}"]
    head += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(head) + "\n" + body


def main(netlist_dir=NETLIST_DIR, run_root=RUN_ROOT):
    sizing = sizing_file.load()
    library = ngspice.library()
    netlists = [Path(netlist_dir) / f"{cell}.spice" for cell in CELLS]
    for netlist in netlists:
        if not netlist.is_file():
            raise DecompositionError(f"{netlist} does not exist, so run 'make netlist' first")
    try:
        area = kitcard.parameter("sw_cap_mim_ca", CORNER)
        shrink = kitcard.parameter("sw_cap_mim_dw", CORNER) * 1e6
    except kitcard.KitCardError as error:
        raise DecompositionError(str(error)) from None
    run_root = Path(run_root)

    # Mismatched copy of the core
    core = netlists[CELLS.index("pdro_core")]
    mismatched_dir = run_root / "mismatch_netlist"
    mismatched_dir.mkdir(parents=True, exist_ok=True)
    mismatched_core = mismatched_dir / "pdro_core.spice"
    mismatched_core.write_text(scaled_core(
        core.read_text(), {"XC1": 1 + MISMATCH_STEP, "XC2": 1 - MISMATCH_STEP}, shrink))
    mismatched = [mismatched_core if n == core else n for n in netlists]

    # Three runs, two at a time
    print("check-decomposition: R by a DC run, the period and the mismatched period")
    jobs = {
        "resistance": (resistance_deck(sizing, library, netlists[:2]), ["r_ohm"]),
        "nominal": (period_deck(library, netlists), FIGURES),
        "mismatch": (period_deck(library, mismatched), FIGURES),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(ngspice.run, deck, run_root / name, names)
                   for name, (deck, names) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    c1, c2 = capacitances(core, area, shrink)
    c1_mismatch, c2_mismatch = capacitances(mismatched_core, area, shrink)
    nominal = {name: values[-1] for name, values in results["nominal"].items()}
    terms = {"c1": c1, "c2": c2, "r": results["resistance"]["r_ohm"][-1],
             "t_delay": nominal["t_delay_ns"] * 1e-9,
             "period": nominal["period_us"] * 1e-6,
             "f": nominal["f_khz"],
             "mismatch_f": results["mismatch"]["f_khz"][-1],
             "mismatch_duty": results["mismatch"]["duty_pct"][-1] / 100,
             "c1_mismatch": c1_mismatch, "c2_mismatch": c2_mismatch,
             "vr_mean": nominal["vr_mv"] * 1e-3, "dec": nominal["dec_mv"] * 1e-3,
             "switch": nominal["switch_mv"] * 1e-3, "start": nominal["start_mv"] * 1e-3,
             "c1_eff": nominal["c1_eff_pf"] * 1e-12, "c2_eff": nominal["c2_eff_pf"] * 1e-12,
             "i": nominal["i_ua"] * 1e-6}
    reason = unusable(terms)
    if reason:
        raise DecompositionError(reason)
    failures = judge(terms)
    predicted = predicted_period_s(c1, c2, terms["r"], terms["t_delay"])
    print(f"check-decomposition: C1 {c1 * 1e12:.4f} pF, C2 {c2 * 1e12:.4f} pF, "
          f"R {terms['r'] / 1e3:.2f} kOhm, t_delay {terms['t_delay'] * 1e9:.1f} ns")
    print(f"check-decomposition: period simulated {terms['period'] * 1e6:.4f} us, "
          f"(C1 + C2) R + 2 t_delay {predicted * 1e6:.4f} us, "
          f"{(terms['period'] / predicted - 1) * 100:+.2f}%")
    print(f"check-decomposition: 2 t_delay is {2 * terms['t_delay'] / terms['period'] * 100:.2f}% "
          f"of the period; the comparator takes {nominal['comp_ns']:.1f} ns of t_delay from the "
          "crossing to its output's fall, which holds its offset")
    print(f"check-decomposition: bench V_R {nominal['vr_mv']:.2f} mV mean, "
          f"{nominal['dec_mv']:.2f} mV at the decision, switch {nominal['switch_mv']:.3f} mV, "
          f"ramp start {nominal['start_mv']:.2f} mV, C1 {nominal['c1_eff_pf']:.4f} pF and "
          f"C2 {nominal['c2_eff_pf']:.4f} pF from the slope at I2 {nominal['i_ua']:g} uA")
    print("check-decomposition: the period against its terms, as a share of the period")
    for line in terms_table(terms):
        print(f"check-decomposition:   {line}")
    print(f"check-decomposition: C1 +5% and C2 -5%: f {terms['mismatch_f']:.3f} kHz against "
          f"{terms['f']:.3f} kHz, duty {terms['mismatch_duty'] * 100:.2f}% against "
          f"{c1_mismatch / (c1_mismatch + c2_mismatch) * 100:.2f}%")
    if failures:
        for failure in failures:
            print(f"check-decomposition: {failure}")
        raise DecompositionError(failures[0])
    print("check-decomposition: the period decomposes within 5%, its measured terms leave less "
          "than 1% unexplained, and the capacitor mismatch moves only the duty cycle")

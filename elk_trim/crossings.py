"""Crossings of the core: its bench at corners, temperatures and supplies outside sign-off's"""

import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elk_trim import modes, ngspice, solver_sweep
from elk_trim.solver_sweep import Case

RUN_ROOT = Path("build/crossings")
WORKERS = 8
BENCH = Path("benches/core_period.sp")
FIGURES = ("f_khz", "period_us", "duty_pct", "t_delay_ns", "gap_ns", "kick_pct")
REFUSAL = re.compile(r"^\s*(core_period: .*no figure is printed|the four periods .*)$", re.M)


class CrossingsError(Exception):
    pass


def crossing(section, temp, vdd):
    name = f"{section}, {temp:g} C, {vdd:g} V"
    label = f"{section}_{'m' if temp < 0 else ''}{abs(temp):g}_{str(vdd).replace('.', 'v')}"
    return Case(name, BENCH, modes.Corner(label, section, "typical", vdd, temp),
                solver_sweep.CORE_CELLS)


# The kit's own sections: hh and ll are typical transistors with high or low passives
CASES = (
    crossing("tt", 27, 1.2),
    crossing("ss", -20, 1.1),
    crossing("ff", 100, 1.1),
    crossing("ff", -20, 1.8),
    crossing("ss", 100, 1.8),
    crossing("hh", 100, 1.1),
    crossing("ll", -20, 1.1),
)

# Cases that print no figure for a known reason, kept until they do
LISTED_MISSES = {}


def read_figures(text, where, names=FIGURES, refusal=REFUSAL):
    """Return a bench's figures, or None with its reason when it printed none."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) > 1:
            raise CrossingsError(f"{where}: {name} is printed {len(found)} times")
        if found:
            try:
                values[name] = float(found[0])
            except ValueError:
                raise CrossingsError(f"{where}: cannot read {name} = {found[0]}") from None
    if values and len(values) < len(names):
        missing = [name for name in names if name not in values]
        raise CrossingsError(f"{where}: {', '.join(missing)} missing beside the other figures")
    if values:
        if not values["period_us"] > 0 or not values["f_khz"] > 0:
            raise CrossingsError(f"{where}: the period or frequency is not positive")
        return values, ""
    reasons = refusal.findall(text)
    if not reasons:
        raise CrossingsError(f"{where}: neither the figures nor the bench's reason for none "
                             "was printed")
    return None, reasons[0].strip()


def delay_share_pct(values):
    """2 t_delay as a share of the period, in %."""
    return 100 * 2 * values["t_delay_ns"] * 1e-3 / values["period_us"]


def table(results):
    lines = ["| Case | f (kHz) | Period (us) | Duty cycle (%) | t_delay (ns) | "
             "2 t_delay / period (%) | Phase gap (ns) | Kick (%) |",
             "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for case in CASES:
        values, reason = results[case.name]
        if values is None:
            lines.append(f"| {case.name} | none: {reason} | | | | | | |")
            continue
        lines.append(f"| {case.name} | {values['f_khz']:.2f} | {values['period_us']:.4f} | "
                     f"{values['duty_pct']:.2f} | {values['t_delay_ns']:.1f} | "
                     f"{delay_share_pct(values):.2f} | {values['gap_ns']:.2f} | "
                     f"{values['kick_pct']:+.3f} |")
    return "\n".join(lines)


def verdict(results, listed_misses=None, tool="crossings"):
    """Return the last line, or fail on an unlisted case without figures, or a listed one that
    now gives them."""
    listed_misses = LISTED_MISSES if listed_misses is None else listed_misses
    refused = [name for name, (values, _) in results.items()
               if values is None and name not in listed_misses]
    passing = [name for name, (values, _) in results.items()
               if values is not None and name in listed_misses]
    if refused:
        raise CrossingsError(f"{len(refused)} of {len(results)} cases printed no figure: "
                             f"{'; '.join(refused)}")
    if passing:
        raise CrossingsError(f"listed misses that now give figures must leave the list: "
                             f"{'; '.join(passing)}")
    if listed_misses:
        return (f"{tool}: {len(results) - len(listed_misses)} of {len(results)} cases give "
                f"figures, listed misses: {'; '.join(sorted(listed_misses))}")
    return f"{tool}: all {len(results)} cases give figures"


def run_case(case, library, netlist_dir, run_root, names=FIGURES, refusal=REFUSAL,
             tool="crossings"):
    # The bench's own setting, so that the run is the bench as it stands
    setting = next(item for item in solver_sweep.SETTINGS if item.name == "benches")
    text, _, folder = solver_sweep.simulate(case, setting, library, netlist_dir, run_root,
                                            tool=tool)
    return read_figures(text, folder, names, refusal)


def run_all(cases, cells, netlist_dir, run_root, names=FIGURES, refusal=REFUSAL,
            tool="crossings"):
    """Run every case, WORKERS at a time, and return the figures or reason of each by name."""
    library = ngspice.library()
    for cell in cells:
        if not (Path(netlist_dir) / f"{cell}.spice").is_file():
            raise CrossingsError(f"{netlist_dir}/{cell}.spice does not exist, so run "
                                 "'make netlist' first")
    bench = cases[0].bench
    print(f"{tool}: {len(cases)} runs of {bench}, {WORKERS} at a time", flush=True)
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case.name: pool.submit(run_case, case, library, netlist_dir, run_root, names,
                                          refusal, tool)
                   for case in cases}
        results = {name: future.result() for name, future in futures.items()}
    print(f"{tool}: every run ended after {time.monotonic() - began:.0f} s")
    return results


def main(netlist_dir=modes.NETLIST_DIR, run_root=RUN_ROOT):
    results = run_all(CASES, solver_sweep.CORE_CELLS, netlist_dir, run_root)
    print(table(results))
    print(verdict(results))

"""Mismatch trace of the frequency to its devices"""

import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from elk_trim import crossings, equations, modes, ngspice, solver_sweep
from elk_trim.solver_sweep import Case

RUN_ROOT = Path("build/sigma_trace")
WORKERS = 8
BENCH = Path("benches/period.sp")
FIGURES = ("f_khz", "period_us", "duty_pct", "t_delay_ns")
# Threshold step of each run, either way, in volts
STEP_V = 0.002
DEVICE = re.compile(r"^sky130_fd_pr__([np]fet_01v8_lvt)$")
SIZE = re.compile(r"\b([wl])=(\S+)")


class TraceError(Exception):
    pass


@dataclass(frozen=True)
class Group:
    label: str
    cell: str
    pattern: str


# Devices whose threshold mismatch can move f, each group sharing one gate net
GROUPS = (
    Group("comparator input, V_C side", "pdro_comp", r"XIP_\d+"),
    Group("comparator input, V_R side", "pdro_comp", r"XIN_\d+"),
    Group("comparator load diode", "pdro_comp", r"XLD_\d+"),
    Group("comparator load mirror", "pdro_comp", r"XLM_\d+"),
    Group("comparator tail", "pdro_comp", r"XT_\d+"),
    Group("comparator bias diode", "pdro_comp", r"XB"),
    Group("second stage nfet", "pdro_comp", r"XS2"),
    Group("second stage load", "pdro_comp", r"XS2L_\d+"),
    Group("output stage nfet", "pdro_comp", r"XS"),
    Group("output stage load", "pdro_comp", r"XSL_\d+"),
    Group("I1 mirror", "pdro_bias", r"XI[AB]_\d+"),
    Group("I2 mirror", "pdro_bias", r"XJ[AB]_\d+"),
    Group("VGA regulator diode", "pdro_vreg", r"XDA"),
    Group("VGB regulator diodes", "pdro_vreg", r"XDB_\d+"),
    Group("VGA feed", "pdro_bias", r"XGA_\d+"),
    Group("VGB feed", "pdro_bias", r"XGB_\d+"),
    Group("correction devices", "pdro_rcomp", r"XC_\d+"),
    Group("switch g0", "pdro_rcomp", r"XSG0_\d+"),
    *(Group(f"switch bit {k}", "pdro_rcomp", rf"XS{k}_\d+") for k in range(8)),
)


def offset_netlist(text, group, step_v):
    """Return a cell's netlist with the group's gates moved so that every one of its devices has
    a threshold higher by step_v, with the group's gate area in um2 and its device."""
    pattern = re.compile(rf"^({group.pattern})\s")
    lines, gates, area, devices = [], [], 0.0, set()
    for line in text.splitlines():
        if not pattern.match(line):
            lines.append(line)
            continue
        words = line.split()
        if len(words) < 6:
            raise TraceError(f"{group.label}: cannot read the instance '{line}'")
        match = DEVICE.match(words[5])
        if not match:
            raise TraceError(f"{group.label}: {words[0]} is a {words[5]}, not an lvt MOSFET")
        sizes = dict(SIZE.findall(line))
        try:
            area += float(sizes["w"]) * float(sizes["l"])
        except (KeyError, ValueError):
            raise TraceError(f"{group.label}: {words[0]} has no readable w and l") from None
        devices.add(match.group(1))
        gate = words[2]
        if gate not in gates:
            gates.append(gate)
        words[2] = f"{gate}_trace"
        lines.append(" ".join(words))
    if not devices:
        raise TraceError(f"{group.label}: no instance of {group.cell} matches {group.pattern}")
    if len(devices) > 1 or len(gates) > 1:
        raise TraceError(f"{group.label}: the group mixes devices or gate nets")

    # Lower an nfet's gate, raise a pfet's
    device = devices.pop()
    shift = -step_v if device.startswith("nfet") else step_v
    source = f"VTRACE {gates[0]}_trace {gates[0]} {shift:g}"
    end = next((k for k, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if end is None:
        raise TraceError(f"{group.label}: {group.cell} has no .ends")
    lines.insert(end, source)
    return "\n".join(lines) + "\n", area, device


def pelgrom_sigma_v(coefficient_v_um, area_um2):
    """Return the threshold sigma of a device group from its gate area."""
    if not coefficient_v_um > 0 or not area_um2 > 0:
        raise TraceError("a mismatch coefficient and an area must be positive")
    return coefficient_v_um / math.sqrt(area_um2)


def sensitivity(low, high, step_v):
    """Return d ln f / dV and d t_delay / dV (ns/V) from runs at -step and +step."""
    for values in (low, high):
        if values is None:
            raise TraceError("a trace run printed no figure")
    f_mean = (low["f_khz"] + high["f_khz"]) / 2
    return ((high["f_khz"] - low["f_khz"]) / (2 * step_v) / f_mean,
            (high["t_delay_ns"] - low["t_delay_ns"]) / (2 * step_v))


def contributions(rows):
    """Return each row's sigma of f / f and of t_delay, and their root sum squares."""
    terms = []
    for label, sigma_v, f_per_v, delay_per_v in rows:
        terms.append((label, abs(f_per_v) * sigma_v, abs(delay_per_v) * sigma_v))
    total_f = math.sqrt(sum(term[1] ** 2 for term in terms))
    total_delay = math.sqrt(sum(term[2] ** 2 for term in terms))
    return terms, total_f, total_delay


def folder_name(group, sign):
    return f"{re.sub(r'[^a-z0-9]+', '_', group.label.lower())}_{sign:+d}"


def prepare(group, sign, netlist_dir, run_root):
    """Copy the block's netlists into a run's own folder with one group's gates moved."""
    folder = Path(run_root) / folder_name(group, sign)
    netlists = folder / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    for cell in solver_sweep.BLOCK_CELLS:
        source = Path(netlist_dir) / f"{cell}.spice"
        if not source.is_file():
            raise TraceError(f"{source} does not exist, so run 'make netlist' first")
        shutil.copy(source, netlists / source.name)
    text, area, device = offset_netlist((Path(netlist_dir) / f"{group.cell}.spice").read_text(),
                                        group, sign * STEP_V)
    (netlists / f"{group.cell}.spice").write_text(text)
    shutil.copy(Path(netlist_dir) / "pdro_code.spice", netlists / "pdro_code.spice")
    return folder, netlists, area, device


def run_group(group, library, netlist_dir, run_root):
    setting = next(item for item in solver_sweep.SETTINGS if item.name == "benches")
    figures, area, device = {}, 0.0, ""
    for sign in (-1, 1):
        folder, netlists, area, device = prepare(group, sign, netlist_dir, run_root)
        case = Case(group.label, BENCH, modes.CORNERS[0], solver_sweep.BLOCK_CELLS)
        text, _, where = solver_sweep.simulate(case, setting, library, netlists, folder,
                                               tool="sigma-trace")
        figures[sign], _ = crossings.read_figures(text, where, FIGURES,
                                                  solver_sweep.REFUSAL)
    return figures[-1], figures[1], area, device


def table(rows, terms, total_f, total_delay):
    lines = ["| Devices | Gate area (um2) | Threshold sigma (mV) | f per mV (%) | "
             "t_delay per mV (ns) | Sigma of f (%) | Sigma of t_delay (ns) |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    for (label, area, sigma_v, f_per_v, delay_per_v), (_, sigma_f, sigma_delay) in \
            zip(rows, terms):
        lines.append(f"| {label} | {area:.1f} | {sigma_v * 1e3:.2f} | {f_per_v * 0.1:+.4f} | "
                     f"{delay_per_v * 1e-3:+.2f} | {sigma_f * 100:.3f} | {sigma_delay:.1f} |")
    lines.append(f"| root sum square | | | | | {total_f * 100:.3f} | {total_delay:.1f} |")
    return "\n".join(lines)


def main(netlist_dir=modes.NETLIST_DIR, run_root=RUN_ROOT):
    library = ngspice.library()
    constants = equations.mismatch_constants()
    print(f"sigma-trace: {len(GROUPS)} device groups, two runs each at tt with thresholds "
          f"{STEP_V * 1e3:g} mV either way, {WORKERS} at a time", flush=True)
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_group, group, library, netlist_dir, run_root)
                   for group in GROUPS]
        results = [future.result() for future in futures]
    print(f"sigma-trace: every run ended after {time.monotonic() - began:.0f} s")

    rows = []
    for group, (low, high, area, device) in zip(GROUPS, results):
        f_per_v, delay_per_v = sensitivity(low, high, STEP_V)
        rows.append((group.label, area, pelgrom_sigma_v(constants[device], area), f_per_v,
                     delay_per_v))
    terms, total_f, total_delay = contributions([(row[0], row[2], row[3], row[4])
                                                 for row in rows])
    print(table(rows, terms, total_f, total_delay))
    print(f"sigma-trace: threshold mismatch of these devices gives sigma of f {total_f * 100:.3f}% "
          f"and of t_delay {total_delay:.1f} ns at tt")

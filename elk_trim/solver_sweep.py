"""Solver setting sweep"""

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from elk_trim import modes
from elk_trim import ngspice

RUN_ROOT = Path("build/solver_sweep")
WORKERS = 8
ROOT = Path(".").resolve()

OPTIONS = re.compile(r"^\.options\b.*$", re.M)
TRAN = re.compile(r"^\.tran\s+\S+\s+(\S+)\s+0\s+\S+\s*$", re.M)
FIGURE = re.compile(r"^\s*f_khz\s*=\s*(\S+)\s*$", re.M)
REFUSAL = re.compile(r"^\s*(period: .*|the four periods .*)$", re.M)


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    name: str
    step_ns: float
    options: str


@dataclass(frozen=True)
class Case:
    name: str
    bench: Path
    corner: modes.Corner
    cells: tuple


BLOCK_CELLS = modes.CELLS
CORE_CELLS = ("pdro_rcomp", "pdro_vreg", "pdro_comp", "pdro_ff", "pdro_core")

# The reference, then the ten settings of the simulation cost review's table, of which reltol=1e-4
# alone at 20 ns is the benches' own, then the setting that the benches used before
REFERENCE = Setting("reference", 1, "method=gear trtol=1 reltol=1e-5 klu")
SETTINGS = (
    REFERENCE,
    Setting("tight", 1, "method=gear trtol=1 reltol=1e-4 klu"),
    Setting("tight", 2, "method=gear trtol=1 reltol=1e-4 klu"),
    Setting("tight", 5, "method=gear trtol=1 reltol=1e-4 klu"),
    Setting("tight", 10, "method=gear trtol=1 reltol=1e-4 klu"),
    Setting("tight", 20, "method=gear trtol=1 reltol=1e-4 klu"),
    Setting("tight", 50, "method=gear trtol=1 reltol=1e-4 klu"),
    Setting("benches", 20, "method=gear reltol=1e-4 klu"),
    Setting("reltol only", 10, "method=gear reltol=1e-4 klu"),
    Setting("trtol only", 10, "method=gear trtol=1 klu"),
    Setting("defaults", 10, "method=gear klu"),
    Setting("before", 100, "method=gear trtol=1 reltol=3e-4 klu"),
)

# Runs that print no frequency for a known reason, kept until they do
LISTED_MISSES = {}

CASES = (
    Case("block tt", Path("benches/period.sp"), modes.CORNERS[0], BLOCK_CELLS),
    Case("block ff_hot", Path("benches/period.sp"), modes.CORNERS[1], BLOCK_CELLS),
    Case("core ff, -20 C, 1.8 V", Path("benches/core_period.sp"),
         modes.Corner("ff_cold", "ff", "typical", 1.8, -20), CORE_CELLS),
)


def with_setting(body, setting, where):
    """Return a bench body with its options and step limit replaced, its stop time kept."""
    if len(OPTIONS.findall(body)) != 1:
        raise SweepError(f"{where} must hold exactly one .options line")
    tran = TRAN.findall(body)
    if len(tran) != 1:
        raise SweepError(f"{where} must hold exactly one '.tran STEP STOP 0 STEP' line")
    step = f"{setting.step_ns:g}n"
    body = OPTIONS.sub(f".options {setting.options}", body)
    return TRAN.sub(f".tran {step} {tran[0]} 0 {step}", body)


def deck(case, setting, library, netlist_dir, root=ROOT):
    text = case.bench.read_text()
    body = with_setting(text.split("\n", 1)[1], setting, case.bench)
    corner = case.corner
    lines = [f"* {case.name}, {setting.name} at {setting.step_ns:g} ns",
             *modes.model_lines(corner, library),
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             *(f".include {(Path(netlist_dir) / f'{cell}.spice').resolve()}"
               for cell in case.cells)]
    return "\n".join(lines) + "\n" + body.replace("$ROOT", str(root))


def read_figure(text, where):
    """Return the frequency a run printed, or None with the bench's reason when it printed none."""
    found = FIGURE.findall(text)
    if len(found) > 1:
        raise SweepError(f"{where}: f_khz is printed {len(found)} times")
    if found:
        try:
            value = float(found[0])
        except ValueError:
            raise SweepError(f"{where}: cannot read f_khz = {found[0]}") from None
        if not value > 0:
            raise SweepError(f"{where}: f_khz = {found[0]} is not a frequency")
        return value, ""
    refusal = REFUSAL.findall(text)
    if not refusal:
        raise SweepError(f"{where}: neither f_khz nor the bench's reason for none was printed")
    return None, refusal[0].strip()


def simulate(case, setting, library, netlist_dir, run_root, tool="solver-sweep"):
    """Run one case at one setting in its own folder; return the output and the run's CPU time."""
    label = f"{case.name.split(',')[0].replace(' ', '_')}_{case.corner.name}_" \
            f"{setting.name.replace(' ', '_')}_{setting.step_ns:g}ns"
    folder = Path(run_root) / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(case, setting, library, netlist_dir))
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SweepError("ngspice is not on PATH")

    # One thread, and the run's own CPU time from its process
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen([executable, "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise SweepError(f"{folder}: ngspice exited with {process.returncode}")
    print(f"{tool}: {case.name}, {setting.name} at {setting.step_ns:g} ns finished", flush=True)
    return text, usage.ru_utime + usage.ru_stime, folder


def run_one(case, setting, library, netlist_dir, run_root):
    text, cpu, folder = simulate(case, setting, library, netlist_dir, run_root)
    figure, reason = read_figure(text, folder)
    return figure, reason, cpu


def table(results):
    """Return the markdown table of the sweep, each frequency against its case's reference."""
    lines = ["| Case | Setting | Step limit (ns) | Options | f (kHz) | From reference | CPU (s) |",
             "|---|---|---:|---|---:|---:|---:|"]
    for case in CASES:
        reference = results[(case.name, SETTINGS.index(REFERENCE))][0]
        for index, setting in enumerate(SETTINGS):
            figure, reason, cpu = results[(case.name, index)]
            if figure is None:
                shown, offset = f"none: {reason}", ""
            else:
                shown = f"{figure:.3f}"
                offset = f"{100 * (figure / reference - 1):+.3f}%" if reference else ""
            lines.append(f"| {case.name} | {setting.name} | {setting.step_ns:g} | "
                         f"{setting.options} | {shown} | {offset} | {cpu:.0f} |")
    return "\n".join(lines)


def main(netlist_dir=modes.NETLIST_DIR, run_root=RUN_ROOT):
    library = ngspice.library()
    for cell in BLOCK_CELLS:
        if not (Path(netlist_dir) / f"{cell}.spice").is_file():
            raise SweepError(f"{netlist_dir}/{cell}.spice does not exist, so run 'make netlist' "
                             "first")
    jobs = [(case, index) for case in CASES for index in range(len(SETTINGS))]
    print(f"solver-sweep: {len(jobs)} runs, {WORKERS} at a time", flush=True)
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(case.name, index): pool.submit(run_one, case, SETTINGS[index], library,
                                                   netlist_dir, run_root)
                   for case, index in jobs}
        results = {key: future.result() for key, future in futures.items()}
    print(f"solver-sweep: every run ended after {time.monotonic() - began:.0f} s")
    print(table(results))
    print(verdict(results))


def verdict(results, listed_misses=None):
    """Return the last line, or fail on a run without a frequency that is not listed, or a listed
    one that now gives a frequency."""
    listed_misses = LISTED_MISSES if listed_misses is None else listed_misses
    refused, passing = [], []
    for (name, index), (figure, _, _) in results.items():
        key = (name, SETTINGS[index].name, SETTINGS[index].step_ns)
        if figure is None and key not in listed_misses:
            refused.append(key)
        if figure is not None and key in listed_misses:
            passing.append(key)
    described = lambda keys: ", ".join(f"{name} {setting} at {step:g} ns"
                                       for name, setting, step in keys)
    if refused:
        raise SweepError(f"{len(refused)} of {len(results)} runs printed no frequency: "
                         f"{described(refused)}")
    if passing:
        raise SweepError(f"listed misses that now give a frequency must leave the list: "
                         f"{described(passing)}")
    if listed_misses:
        return (f"solver-sweep: {len(results) - len(listed_misses)} of {len(results)} runs give "
                f"a frequency, listed misses: {described(listed_misses)} "
                f"({'; '.join(sorted(set(listed_misses.values())))})")
    return "solver-sweep: every setting gives a frequency"

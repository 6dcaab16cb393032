"""ngspice runner"""

import math
import os
import re
import shutil
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = "sky130A"
LIBRARY = Path("libs.tech/combined/sky130.lib.spice")

# Last line that every deck echoes, so that a cut-off run is seen
COMPLETE = "elk_trim_run_complete"

# One thread, the kit's compatibility mode and a fixed random seed in every run folder
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
PROBLEM = re.compile(r"^\s*(error|fatal)\b|\berror\b.*:|could not find|no such|"
                     r"simulation\(s\) aborted|singular matrix|timestep too small",
                     re.IGNORECASE)


TRAN_CARD = re.compile(r"^\s*\.tran\b", re.IGNORECASE | re.MULTILINE)
CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def library(pdk_root=None):
    """Return the combined kit library, which every deck loads once for its corner."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit library cannot be found")
    path = Path(root) / KIT / LIBRARY
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    return path


def finish_line():
    """Return the control line that ends every deck."""
    return f'echo "{COMPLETE} = 1"'


def parse(text, names, where):
    """Return every value printed under each name, in order, from ngspice output."""
    values = {name: [] for name in names}
    complete = False
    for number, line in enumerate(text.splitlines(), 1):
        if PROBLEM.search(line):
            raise SimulationError(f"{where}: ngspice reported '{line.strip()}' (line {number})")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name == COMPLETE:
            complete = True
            continue
        if name not in values:
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise SimulationError(f"{where}: cannot read '{line.strip()}' (line {number})") from None
        if not math.isfinite(number_value):
            raise SimulationError(f"{where}: {name} is {value} (line {number})")
        values[name].append(number_value)
    if not complete:
        raise SimulationError(f"{where}: the output stops before the end of the deck")
    missing = [name for name, found in values.items() if not found]
    if missing:
        raise SimulationError(f"{where}: no value printed for {', '.join(missing)}")
    return values


def run(deck_text, run_dir, names):
    """Run one deck in its own folder and return the values printed under names."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError(f"{run_dir}: ngspice is not on PATH")
    # The runner asks for a raw file, and then batch-mode ngspice runs a .tran card once more
    # after the control section
    if TRAN_CARD.search(deck_text) and CONTROL.search(deck_text):
        raise SimulationError(f"{run_dir}: a deck with a control section must start its "
                              "transient with a tran command, not a .tran card, or it runs twice")

    # Prepare the folder
    deck = run_dir / "run.sp"
    deck.write_text(deck_text)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    log = run_dir / "run.log"
    log.unlink(missing_ok=True)

    # Run with one thread
    simulator = NGspiceSimulator.create_from(executable)
    simulator.set_compatibility_mode("hsa")
    os.environ["OMP_NUM_THREADS"] = "1"
    code = simulator.run(deck.resolve(), timeout=None, cwd=run_dir, exe_log=True)
    console = run_dir / "run.exe.log"
    text = (log.read_text(errors="replace") if log.is_file() else "") + \
        (console.read_text(errors="replace") if console.is_file() else "")
    if code != 0:
        raise SimulationError(f"{run_dir}: ngspice exited with {code}, see {log}")
    return parse(text, names, run_dir)

"""Start-up grid of the block at 1.1 V"""

from pathlib import Path

from elk_trim import crossings, modes, solver_sweep
from elk_trim.solver_sweep import Case

RUN_ROOT = Path("build/startup_grid")
BENCH = Path("benches/period.sp")
FIGURES = ("f_khz", "period_us", "duty_pct", "t_delay_ns")
SECTIONS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")
TEMPERATURES = (-20, 100)
VDD = 1.1


def grid_case(section, temp):
    label = f"{section}_{'m' if temp < 0 else ''}{abs(temp):g}_1v1"
    return Case(f"{section}, {temp:g} C, {VDD:g} V", BENCH,
                modes.Corner(label, section, "typical", VDD, temp), solver_sweep.BLOCK_CELLS)


# Every section of the kit at both ends of the temperature range, started as the bench starts it
CASES = tuple(grid_case(section, temp) for section in SECTIONS for temp in TEMPERATURES)

# Cases that print no figure for a known reason, kept until they do
LISTED_MISSES = {
    "ss, -20 C, 1.1 V": "the block oscillates, but its periods drift by more than the bench's 1% "
                        "while the switch gates on VGA settle (design review Q7)",
}


def table(results):
    lines = ["| Section | Temperature (C) | f (kHz) | Period (us) | Duty cycle (%) | "
             "t_delay (ns) | 2 t_delay / period (%) |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    for case in CASES:
        values, reason = results[case.name]
        start = f"| {case.corner.section} | {case.corner.temp:g} |"
        if values is None:
            lines.append(f"{start} none: {reason} | | | | |")
            continue
        lines.append(f"{start} {values['f_khz']:.2f} | {values['period_us']:.4f} | "
                     f"{values['duty_pct']:.2f} | {values['t_delay_ns']:.1f} | "
                     f"{crossings.delay_share_pct(values):.2f} |")
    return "\n".join(lines)


def verdict(results, listed_misses=None):
    listed_misses = LISTED_MISSES if listed_misses is None else listed_misses
    return crossings.verdict(results, listed_misses, tool="startup-grid")


def main(netlist_dir=modes.NETLIST_DIR, run_root=RUN_ROOT):
    results = crossings.run_all(CASES, solver_sweep.BLOCK_CELLS, netlist_dir, run_root, FIGURES,
                                solver_sweep.REFUSAL, tool="startup-grid")
    print(table(results))
    print(verdict(results))

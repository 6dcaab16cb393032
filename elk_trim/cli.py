"""elk-trim command line"""

import argparse
import sys

from elk_trim import (best_code, characterise, composite, crossings, decomposition, device_checks, modes,
                      netlist, ngspice, rcomp_parts, rcomp_table, sigma_trace, sizing, solver_sweep,
                      spec, startup_grid)
from elk_trim.layout import LayoutError


def run_layout():
    from elk_trim import layout
    layout.main()


def characterise_and_check():
    """Characterise every corner, write the file, then compare it with the hand values."""
    characterise.write()
    device_checks.main()


COMMANDS = {
    "spec": ("check the spec file", spec.main),
    "netlist": ("write the sized netlist into build/netlist", netlist.main),
    "layout": ("write the Magic Tcl and run it into build/layout", run_layout),
    "characterise": ("characterise the candidate devices over temperature at every corner",
                     characterise_and_check),
    "check-composite": ("sweep pdro_rcomp over temperature against the element TCs",
                        composite.main),
    "check-decomposition": ("check the period of pdro_core against (C1 + C2) R + 2 t_delay",
                            decomposition.main),
    "check-modes": ("run the block through every ST_UP mode and the forced dead state at tt, "
                    "ff_hot and fs, 100 C, 1.1 V", modes.main),
    "solver-sweep": ("run the period benches at the solver settings of the simulation cost review",
                     solver_sweep.main),
    "crossings": ("run the core bench at corners, temperatures and supplies outside sign-off's",
                  crossings.main),
    "startup-grid": ("start the block at every kit section at -20 and 100 C and 1.1 V",
                     startup_grid.main),
    "sigma-trace": ("trace the mismatch sigma of f to the thresholds of its devices at tt",
                    sigma_trace.main),
    "best-code": ("compare the rcomp_best bench's code with every code of pdro_rcomp at tt",
                  best_code.main),
    "rcomp-table": ("simulate the extracted pdro_rcomp at four codes against the hand value",
                    rcomp_table.main),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elk-trim", description="PDRO sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (about, _) in COMMANDS.items():
        commands.add_parser(name, help=about)
    arguments = parser.parse_args(argv)

    try:
        COMMANDS[arguments.command][1]()
    except (spec.SpecError, sizing.SizingError, netlist.NetlistError,
            rcomp_table.TableError, best_code.BestCodeError, rcomp_parts.CodeError, device_checks.CheckError,
            characterise.CharacteriseError, ngspice.SimulationError,
            composite.CompositeError, decomposition.DecompositionError, modes.ModesError,
            solver_sweep.SweepError, crossings.CrossingsError, sigma_trace.TraceError,
            LayoutError) as error:
        print(f"elk-trim {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Resistance of pdro_rcomp by code"""

import re
from pathlib import Path

from elk_trim import characterise, ngspice, rcomp_parts
from elk_trim import sizing as sizing_file

CODES = (0, 1, 128, 255)
# The hand value solves the switch node as the characterisation does, from the current of one
# switch unit and of one correction device, each simulated alone at the characterisation's node
# voltages, and reads a stack of n units as one unit carrying 1/n of the current, which holds
# for long devices in triode
TOLERANCE = 0.05
VOLTAGES_V = tuple(mv * 1e-3 for mv in characterise.NODE_MV)
DECK_TEMPLATE = Path("benches/rcomp_codes.sp")
EXTRACTED = Path("build/extracted/pdro_rcomp.spice")
RUN_DIR = Path("build/rcomp_table")
TABLE_PATH = Path("doc/rcomp_table.md")

NAMES = ([f"r_code{code}" for code in CODES] + [f"i_unit{j}" for j in range(len(VOLTAGES_V))]
         + [f"i_corr{j}" for j in range(len(VOLTAGES_V))])


class TableError(Exception):
    pass


def hand_ohm(sizing, code, unit_curve, correction_curve):
    """Return R from RTOP to VSS: the body's two parallel strings, then the switch node at
    which the code's switches and the correction devices carry I1, over I1."""
    rcomp = sizing["rcomp"]
    body = rcomp["main_segments"] * rcomp_parts.segment_ohm(rcomp["main_segment_l_um"]) / 2
    i1 = sizing["operating"]["i1_ua"] * 1e-6
    share = rcomp_parts.code_conductance(sizing["psa"], code)
    devices = sizing["correction"]["devices"]
    for curve in (unit_curve, correction_curve):
        if len(curve) != len(VOLTAGES_V):
            raise TableError(f"a current curve needs {len(VOLTAGES_V)} points, not {len(curve)}")
    currents = {"switches": [share * i for i in unit_curve],
                "correction": [devices * i for i in correction_curve]}
    try:
        vx = characterise.solve_node(currents, i1)
    except characterise.CharacteriseError as error:
        raise TableError(f"code {code}: {error}") from None
    return body + vx / i1


def curves(figures):
    """Return the unit's and the correction device's current curves from the figures."""
    return ([figures[f"i_unit{j}"] for j in range(len(VOLTAGES_V))],
            [figures[f"i_corr{j}"] for j in range(len(VOLTAGES_V))])


def instance_lines(sizing):
    current = sizing["operating"]["i1_ua"] * 1e-6
    lines = []
    for code in CODES:
        lines.append(f"X{code} T{code} VGA VGB {rcomp_parts.code_pins(code)} VDD 0 pdro_rcomp")
        lines.append(f"I{code} 0 T{code} {current:g}")
    return "\n".join(lines)


def measure_lines(sizing):
    current = sizing["operating"]["i1_ua"] * 1e-6
    lines = []
    for code in CODES:
        lines.append(f"let r_code{code} = v(T{code}) / {current:g}")
        lines.append(f'echo "r_code{code} = $&r_code{code}"')
    return "\n".join(lines)


def element_lines(sizing):
    """One switch unit on VGA and one correction device on VGB at each drain voltage."""
    psa, correction = sizing["psa"], sizing["correction"]
    lines = []
    for j, volts in enumerate(VOLTAGES_V):
        lines += [f"XU{j} UD{j} VGA 0 0 {psa['device']} w={psa['unit_w_um']:g} l={psa['l_um']:g}",
                  f"VU{j} UD{j} 0 {volts:g}",
                  f"XK{j} KD{j} VGB 0 0 {correction['device']} w={correction['w_um']:g} "
                  f"l={correction['l_um']:g}",
                  f"VK{j} KD{j} 0 {volts:g}"]
    return lines


def element_measures():
    lines = []
    for j in range(len(VOLTAGES_V)):
        lines += [f"let i_unit{j} = -i(VU{j})", f'echo "i_unit{j} = $&i_unit{j}"',
                  f"let i_corr{j} = -i(VK{j})", f'echo "i_corr{j} = $&i_corr{j}"']
    return lines


def write_deck(sizing, library, netlist, run_dir=RUN_DIR, template=DECK_TEMPLATE):
    psa = sizing["psa"]
    fields = {
        "library": str(library),
        "netlist": str(Path(netlist).resolve()),
        "regulators": "\n".join(characterise.regulator_lines(sizing)),
        "instances": instance_lines(sizing),
        "measures": measure_lines(sizing),
        "elements": "\n".join(element_lines(sizing)),
        "element_measures": "\n".join(element_measures()),
        "finish": ngspice.finish_line(),
    }
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace("{" + key + "}", value)
    leftover = re.search(r"\{[a-z_]+\}", text)
    if leftover:
        raise TableError(f"{template}: field {leftover.group(0)} was not filled")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "rcomp_codes.sp"
    deck.write_text(text)
    return deck


def figures_from(values, where):
    """Take the last value printed under each name, and stop on one that is not above zero."""
    figures = {name: found[-1] for name, found in values.items()}
    for name in NAMES:
        if name not in figures:
            raise TableError(f"{where}: ngspice printed no {name}")
        if figures[name] <= 0:
            raise TableError(f"{where}: figure {name} must be above zero, not {figures[name]}")
    return figures


def parse(output, where):
    """Read the figures from ngspice output, and stop on a missing or garbled one."""
    try:
        return figures_from(ngspice.parse(output, NAMES, where), where)
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None


def compare(sizing, figures, tolerance=TOLERANCE):
    rows = []
    for code in CODES:
        simulated = figures[f"r_code{code}"]
        hand = hand_ohm(sizing, code, *curves(figures))
        difference = (simulated - hand) / hand
        rows.append({"code": code, "simulated": simulated, "hand": hand,
                     "difference": difference, "within": abs(difference) <= tolerance})
    return rows


def run(deck):
    try:
        values = ngspice.run(deck.read_text(), deck.parent, NAMES)
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    return figures_from(values, str(deck.parent))


def table_text(rows, netlist):
    lines = [
        f"<!-- Generated by elk-trim rcomp-table from {netlist}, do not edit -->",
        "",
        "| Code | Simulated (kOhm) | Hand (kOhm) | Difference |",
        "|---:|---:|---:|---:|",
    ]
    for row in rows:
        lines.append(f"| {row['code']} | {row['simulated'] / 1e3:.2f} | {row['hand'] / 1e3:.2f} | "
                     f"{100 * row['difference']:+.2f}% |")
    return "\n".join(lines) + "\n"


def main(netlist=EXTRACTED, table_path=TABLE_PATH):
    sizing = sizing_file.load()
    library = ngspice.library()
    if not Path(netlist).is_file():
        raise TableError(f"{netlist} does not exist, so run "
                         "'signoff extract signoff/pdro.toml pdro_rcomp' first")

    deck = write_deck(sizing, library, netlist)
    print(f"rcomp-table: running ngspice on {deck}")
    figures = run(deck)
    rows = compare(sizing, figures)
    for row in rows:
        print(f"rcomp-table: code {row['code']:3d} simulated {row['simulated']:.0f} Ohm, "
              f"hand {row['hand']:.0f} Ohm, {100 * row['difference']:+.2f}%")

    Path(table_path).write_text(table_text(rows, netlist))
    print(f"rcomp-table: wrote {table_path}")
    outside = [str(row["code"]) for row in rows if not row["within"]]
    if outside:
        raise TableError(f"codes {', '.join(outside)} differ from the hand value by more than "
                         f"{100 * TOLERANCE:.0f}%")

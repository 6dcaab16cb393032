"""Resistance of pdro_rcomp by code"""

import re
from pathlib import Path

from elk_trim import ngspice
from elk_trim import sizing as sizing_file
from elk_trim import spec as spec_file

CODES = (0, 1, 128, 255)
TOLERANCE = 0.15
UNIT_VDS = 0.01
DECK_TEMPLATE = Path("benches/rcomp_codes.sp")
EXTRACTED = Path("build/extracted/pdro_rcomp.spice")
RUN_DIR = Path("build/rcomp_table")
TABLE_PATH = Path("doc/rcomp_table.md")

# res_high_po model card constants at tt
SHEET_OHM = 325.0
HEAD_OHM_UM = 345.8312
BODY_DW_UM = -0.001
CROWDING_UM = 0.0672
HEAD_DW_UM = 0.1558
LENGTH_ADD_UM = 0.247

NAMES = [f"r_code{code}" for code in CODES] + ["g_unit"]


class TableError(Exception):
    pass


def segment_parts(length_um, width_um=0.35):
    """Return the body and the heads of one res_high_po segment, in Ohm."""
    weff = width_um + BODY_DW_UM - CROWDING_UM * max(0.69 - width_um, 0.0)
    return SHEET_OHM * (length_um + LENGTH_ADD_UM) / weff, HEAD_OHM_UM / (weff + HEAD_DW_UM)


def segment_ohm(length_um, width_um=0.35):
    """Return one res_high_po segment from the sheet and head resistance."""
    return sum(segment_parts(length_um, width_um))


def code_units(sizing, code):
    if not 0 <= code <= 255:
        raise TableError(f"code {code} is outside 0 to 255")
    psa = sizing["psa"]
    units = psa["g0_units"]
    for k, weight in enumerate(psa["bit_units"]):
        if code >> k & 1:
            units += weight
    return units


def hand_ohm(sizing, code, unit_siemens):
    """Return R from RTOP to VSS: two parallel strings, the series section and the switches."""
    if not unit_siemens > 0:
        raise TableError(f"the unit switch conductance must be above zero, not {unit_siemens}")
    rcomp = sizing["rcomp"]
    main = rcomp["main_segments"] * segment_ohm(rcomp["main_segment_l_um"]) / 2
    series = rcomp["series_segments"] * segment_ohm(rcomp["series_segment_l_um"])
    return main + series + 1 / (code_units(sizing, code) * unit_siemens)


def instance_lines(sizing):
    current = sizing["operating"]["i1_ua"] * 1e-6
    lines = []
    for code in CODES:
        bits = " ".join("VDD" if code >> k & 1 else "0" for k in range(7, -1, -1))
        lines.append(f"X{code} T{code} VG {bits} VDD 0 pdro_rcomp")
        lines.append(f"I{code} 0 T{code} {current:g}")
    return "\n".join(lines)


def measure_lines(sizing):
    current = sizing["operating"]["i1_ua"] * 1e-6
    lines = []
    for code in CODES:
        lines.append(f"let r_code{code} = v(T{code}) / {current:g}")
        lines.append(f'echo "r_code{code} = $&r_code{code}"')
    return "\n".join(lines)


def write_deck(sizing, library, netlist, run_dir=RUN_DIR, template=DECK_TEMPLATE):
    psa = sizing["psa"]
    fields = {
        "library": str(library),
        "netlist": str(Path(netlist).resolve()),
        "vg": f"{sizing['operating']['vg_v']:g}",
        "instances": instance_lines(sizing),
        "measures": measure_lines(sizing),
        "switch": psa["device"],
        "unit_w": f"{psa['unit_w_um']:g}",
        "unit_l": f"{psa['l_um']:g}",
        "unit_vds": f"{UNIT_VDS:g}",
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
        hand = hand_ohm(sizing, code, figures["g_unit"])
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
    library = spec_file.library_path(spec_file.load())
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

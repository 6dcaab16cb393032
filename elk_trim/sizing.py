"""Sizing file"""

from pathlib import Path

from elk_trim import tomlfile

SIZING_PATH = Path("design/pdro.sizing.toml")


class SizingError(Exception):
    pass


def load(path=SIZING_PATH):
    path = Path(path)
    sizing = tomlfile.read(path, SizingError, "sizing file")
    _derive(sizing, path)
    return sizing


def _derive(sizing, path):
    """Add the unit count of each switch, which the netlist and layout repeat."""
    try:
        psa = sizing["psa"]
        weights = [int(units) for units in psa["bit_units"]]
        g0_units = int(psa["g0_units"])
        float(psa["unit_w_um"])
        float(psa["l_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(
            f"{path}: [psa] needs unit_w_um, l_um, g0_units and bit_units ({error})") from None
    if len(weights) != 8:
        raise SizingError(f"{path}: [psa] bit_units must list 8 weights, not {len(weights)}")
    if min(weights + [g0_units]) < 1:
        raise SizingError(f"{path}: [psa] every switch needs at least one unit")

    # Name the unit count of each bit
    for k, units in enumerate(weights):
        psa[f"bit{k}_units"] = units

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
    """Add the stack length of each switch, which the netlist and layout draw in series."""
    try:
        psa = sizing["psa"]
        stacks = [int(units) for units in psa["bit_stacks"]]
        g0_stack = int(psa["g0_stack"])
        float(psa["unit_w_um"])
        float(psa["l_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(
            f"{path}: [psa] needs unit_w_um, l_um, g0_stack and bit_stacks ({error})") from None
    if len(stacks) != 8:
        raise SizingError(f"{path}: [psa] bit_stacks must list 8 stacks, not {len(stacks)}")
    if min(stacks + [g0_stack]) < 1:
        raise SizingError(f"{path}: [psa] every switch needs at least one unit")

    # Name the stack length of each bit
    for k, units in enumerate(stacks):
        psa[f"bit{k}_stack"] = units

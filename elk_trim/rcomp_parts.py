"""Trim code and segments of pdro_rcomp"""

import numbers

BITS = 8
LARGEST_CODE = 2 ** BITS - 1
SWITCHES = ("g0",) + tuple(f"bit{k}" for k in range(BITS))

# Gate net and instance name of each switch in the cell
GATES = {"g0": "VGA", **{f"bit{k}": f"G[{k}]" for k in range(BITS)}}
INSTANCES = {"g0": "XSG0", **{f"bit{k}": f"XS{k}" for k in range(BITS)}}

# res_high_po model card constants at tt
SHEET_OHM = 325.0
HEAD_OHM_UM = 345.8312
BODY_DW_UM = -0.001
CROWDING_UM = 0.0672
HEAD_DW_UM = 0.1558
LENGTH_ADD_UM = 0.247


class CodeError(Exception):
    pass


# Trim code

def code_bits(code):
    """Return the bits that are set in a code, lowest first, and stop on anything but 0 to 255."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise CodeError(f"code {code!r} is not a whole number")
    if not 0 <= code <= LARGEST_CODE:
        raise CodeError(f"code {code} is outside 0 to {LARGEST_CODE}")
    return [k for k in range(BITS) if code >> k & 1]


def code_switches(code):
    """Return the switches that are on at a code, g0 first."""
    return ["g0"] + [f"bit{k}" for k in code_bits(code)]


def code_pins(code):
    """Return the D[7] to D[0] nodes of pdro_rcomp for a code, VDD for a one."""
    bits = code_bits(code)
    return " ".join("VDD" if k in bits else "0" for k in reversed(range(BITS)))


def switch_stacks(psa):
    """Return the stack length of each switch from the [psa] table, g0 first."""
    stacks = {"g0": psa["g0_stack"]}
    for k, length in enumerate(psa["bit_stacks"]):
        stacks[f"bit{k}"] = length
    return stacks


def code_conductance(psa, code):
    """Return the conductance of the switches that are on at a code, in units of one unit's."""
    stacks = switch_stacks(psa)
    return sum(1 / stacks[switch] for switch in code_switches(code))


# Segments

def segment_parts(length_um, width_um=0.35):
    """Return the body and the heads of one res_high_po segment, in Ohm."""
    weff = width_um + BODY_DW_UM - CROWDING_UM * max(0.69 - width_um, 0.0)
    return SHEET_OHM * (length_um + LENGTH_ADD_UM) / weff, HEAD_OHM_UM / (weff + HEAD_DW_UM)


def segment_ohm(length_um, width_um=0.35):
    """Return one res_high_po segment from the sheet and head resistance."""
    return sum(segment_parts(length_um, width_um))

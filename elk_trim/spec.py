"""Spec file reader"""

import os
import re
from pathlib import Path

from elk_trim import tomlfile

SPEC_PATH = Path("spec/pdro.toml")

NUMBER = "number"
TEXT = "text"
TEXTS = "list of text"

SCHEMA = {
    "kit": {"name": TEXT, "library": TEXT, "corners": TEXTS},
    "frequency": {
        "target_khz": NUMBER,
        "min_khz": NUMBER,
        "max_khz": NUMBER,
        "temperature_deviation_pct": NUMBER,
        "supply_deviation_pct": NUMBER,
    },
    "supply": {"min_v": NUMBER, "nominal_v": NUMBER, "max_v": NUMBER},
    "temperature": {"min_c": NUMBER, "nominal_c": NUMBER, "max_c": NUMBER},
    "current": {"budget_ua": NUMBER},
    "area": {"budget_um2": NUMBER},
    "devices": {
        "resistors": TEXTS,
        "transistors": TEXTS,
        "capacitors": TEXTS,
        "pfet_min_l_um": NUMBER,
    },
}

# section, lower key, middle key or None, upper key
RANGES = (
    ("frequency", "min_khz", "target_khz", "max_khz"),
    ("supply", "min_v", "nominal_v", "max_v"),
    ("temperature", "min_c", "nominal_c", "max_c"),
)

POSITIVE = (
    ("frequency", "temperature_deviation_pct"),
    ("frequency", "supply_deviation_pct"),
    ("current", "budget_ua"),
    ("area", "budget_um2"),
    ("devices", "pfet_min_l_um"),
)

SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class SpecError(Exception):
    pass


def load(path=SPEC_PATH, pdk_root=None):
    path = Path(path)
    data = tomlfile.read(path, SpecError, "spec file")

    check_keys(data, path)
    check_ranges(data, path)
    check_kit(data, path, pdk_root)
    return data


def check_keys(data, path):
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SpecError(f"{path}: missing table [{section}]")
        for key, kind in keys.items():
            if key not in table:
                raise SpecError(f"{path}: missing key [{section}] {key}")
            if not has_kind(table[key], kind):
                raise SpecError(f"{path}: key [{section}] {key} must be a {kind}, "
                                f"not {table[key]!r}")
        for key in table:
            if key not in keys:
                raise SpecError(f"{path}: unknown key [{section}] {key}")
    for section in data:
        if section not in SCHEMA:
            raise SpecError(f"{path}: unknown table [{section}]")


def has_kind(value, kind):
    if kind == NUMBER:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind == TEXT:
        return isinstance(value, str) and value != ""
    return (isinstance(value, list) and len(value) > 0
            and all(isinstance(item, str) and item != "" for item in value))


def check_ranges(data, path):
    for section, low, middle, high in RANGES:
        table = data[section]
        if table[low] > table[high]:
            raise SpecError(f"{path}: [{section}] {low} = {table[low]} is above "
                            f"{high} = {table[high]}")
        if not table[low] <= table[middle] <= table[high]:
            raise SpecError(f"{path}: [{section}] {middle} = {table[middle]} is outside "
                            f"{low} to {high}")
    for section, key in POSITIVE:
        if data[section][key] <= 0:
            raise SpecError(f"{path}: [{section}] {key} must be above zero, "
                            f"not {data[section][key]}")


def kit_root(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpecError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


def check_kit(data, path, pdk_root=None):
    """Stop unless the kit and every candidate device are on this machine."""
    root = kit_root(pdk_root)
    kit = root / data["kit"]["name"]
    if not kit.is_dir():
        raise SpecError(f"{path}: key [kit] name: kit {data['kit']['name']} is not in {root}")
    library = kit / data["kit"]["library"]
    if not library.is_file():
        raise SpecError(f"{path}: key [kit] library: {library} does not exist")

    # Collect the kit's subcircuit names
    known = set()
    for model_file in library.parent.rglob("*.spice"):
        known.update(name.lower() for name in SUBCIRCUIT.findall(model_file.read_text(
            errors="replace")))

    for key in ("resistors", "transistors", "capacitors"):
        for device in data["devices"][key]:
            if device.lower() not in known:
                raise SpecError(f"{path}: key [devices] {key}: {device} is not a device of "
                                f"kit {data['kit']['name']}")


def library_path(data, pdk_root=None):
    return kit_root(pdk_root) / data["kit"]["name"] / data["kit"]["library"]


def main(path=SPEC_PATH):
    data = load(path)
    print(f"spec: {path} is valid, kit {data['kit']['name']}, "
          f"target {data['frequency']['target_khz']} kHz")

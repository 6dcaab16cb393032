"""Spec reader tests"""

import tomllib
from pathlib import Path

import pytest

from elk_trim import spec

CASES = Path(__file__).parent / "cases"
LIMITS = Path("signoff/pdro.limits.toml")

BAD_CASES = [
    ("spec_missing_key.toml", r"spec_missing_key.toml: missing key \[supply\] max_v"),
    ("spec_mistyped_key.toml", r"key \[current\] budget_ua must be a number"),
    ("spec_supply_min_above_max.toml", r"\[supply\] min_v = 1.81 is above max_v = 1.8"),
    ("spec_temperature_min_above_max.toml", r"\[temperature\] min_c = 100.5 is above max_c"),
    ("spec_nominal_outside.toml", r"\[supply\] nominal_v = 1.805 is outside"),
    ("spec_nokit.toml", r"key \[kit\] name: kit nokit is not in"),
    ("spec_unknown_device.toml", r"res_generic_pdx is not a device of kit sky130A"),
    ("spec_unknown_key.toml", r"unknown key \[current\] budget_na"),
    ("spec_zero_budget.toml", r"\[current\] budget_ua must be above zero"),
    ("spec_garbled.toml", r"spec_garbled.toml: not valid TOML"),
]


def test_good_case_loads():
    print("spec: reading the valid case")
    data = spec.load(CASES / "spec_good.toml")
    assert data["frequency"]["target_khz"] == 130.0


def test_project_spec_loads():
    print("spec: reading spec/pdro.toml")
    data = spec.load()
    assert spec.library_path(data).is_file()


@pytest.mark.parametrize("name, message", BAD_CASES)
def test_bad_case_stops(name, message):
    print(f"spec: {name} must stop with a message naming the file and key")
    with pytest.raises(spec.SpecError, match=message) as caught:
        spec.load(CASES / name)
    assert name in str(caught.value)


def test_missing_file_stops():
    print("spec: a missing file must stop")
    with pytest.raises(spec.SpecError, match=r"no_such_spec.toml: cannot read"):
        spec.load(CASES / "no_such_spec.toml")


def test_missing_pdk_root_stops(monkeypatch):
    print("spec: an unset PDK_ROOT must stop")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spec.SpecError, match="PDK_ROOT is not set"):
        spec.load(CASES / "spec_good.toml")


def rows_by_name():
    limits = tomllib.loads(LIMITS.read_text())
    return {row["name"]: row for row in limits["spec"]}, limits["corner"]


def test_spec_agrees_with_limits():
    print("spec: comparing spec/pdro.toml with the specification table")
    data = spec.load()
    rows, corners = rows_by_name()

    # Frequency, temperature and supply rows
    assert data["frequency"]["min_khz"] == rows["f_nominal"]["min"]
    assert data["frequency"]["max_khz"] == rows["f_nominal"]["max"]
    assert data["frequency"]["temperature_deviation_pct"] == rows["f_temperature"]["max"]
    assert data["frequency"]["supply_deviation_pct"] == rows["f_supply"]["max"]
    assert data["current"]["budget_ua"] == rows["idd"]["max"]
    assert data["area"]["budget_um2"] == rows["area"]["max"]
    assert rows["f_temperature"]["at"]["vdd"] == data["supply"]["nominal_v"]
    assert rows["f_supply"]["at"]["temp"] == data["temperature"]["nominal_c"]

    # Corners span the supply and temperature ranges
    supplies = {corner["vdd"] for corner in corners}
    temperatures = {corner["temp"] for corner in corners}
    assert min(supplies) == data["supply"]["min_v"]
    assert max(supplies) == data["supply"]["max_v"]
    assert min(temperatures) == data["temperature"]["min_c"]
    assert max(temperatures) == data["temperature"]["max_c"]
    processes = {corner["process"] for corner in corners}
    assert processes == set(data["kit"]["corners"])

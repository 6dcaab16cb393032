"""Composite resistor layout tests"""

import re

import pytest

from elk_trim import sizing
from elk_trim.layout import rcomp

PLACED = re.compile(r"^put_device \$(\w+) (\S+) (-?\d+) (-?\d+)(.*)$")


def placements(data, tmp_path):
    """Device name to its origin in nm and any turn, from the Tcl for this sizing."""
    script, _ = rcomp.write(data, tmp_path)
    placed = {}
    for line in script.read_text().splitlines():
        match = PLACED.match(line)
        if match:
            _, name, x, y, turn = match.groups()
            placed[name] = (int(x) * 5, int(y) * 5, turn.strip())
    return placed


def test_fold_keeps_each_stack_under_its_gate_line():
    print("rcomp layout: the chain folds into rows of ROW_UNITS units, and each stack's gate "
          "line crosses a gate of that stack in every row it fills")
    switches = rcomp.Plan(sizing.load()).switches
    sizes = [len(units) for units in switches.rows]
    print(f"rcomp layout: {len(sizes)} rows of {set(sizes)} units")
    assert set(sizes) == {rcomp.ROW_UNITS}
    for gate, x, rows in switches.gate_lines():
        print(f"rcomp layout: {gate} at {x} nm through rows {rows[0]} to {rows[-1]}")
        assert rows == list(range(rows[0], rows[-1] + 1))
        for row in rows:
            crossed = [unit for unit in switches.units(row)
                       if abs(unit.x - x) < switches.up.pad_half_width]
            assert [unit.gate for unit in crossed] == [gate]


def test_fold_past_its_limit_stops(monkeypatch):
    print("rcomp layout: rows of 9 units leave bit 3 no column in every row, which must stop")
    monkeypatch.setattr(rcomp, "ROW_UNITS", 9)
    with pytest.raises(rcomp.LayoutError, match=r"leaves the G\[3\] stack no column"):
        rcomp.build(sizing.load())


@pytest.mark.parametrize("length, fits", [(4.0, True), (8.0, True), (2.31, True), (2.3, False)])
def test_switch_length_and_gate_line_room(length, fits):
    print(f"rcomp layout: switches {length} um long must "
          f"{'draw' if fits else 'stop, two gate lines no longer fit in one column'}")
    data = sizing.load()
    data["psa"]["l_um"] = length
    if fits:
        _, (width, height) = rcomp.build(data)
        print(f"rcomp layout: {width / 1000:.2f} x {height / 1000:.2f} um")
    else:
        with pytest.raises(rcomp.LayoutError, match="has no room for the"):
            rcomp.build(data)


@pytest.mark.parametrize("devices", [2, 3, 4])
def test_correction_row_is_matched(devices, tmp_path):
    print(f"rcomp layout: {devices} correction devices stand between their dummies in one row, "
          "one orientation and one pitch")
    data = sizing.load()
    data["correction"]["devices"] = devices
    placed = placements(data, tmp_path)
    names = ["XCD1"] + [f"XC_{index}" for index in range(1, devices + 1)] + ["XCD2"]
    xs = [placed[name][0] for name in names]
    print(f"rcomp layout: {names} at x {xs} nm")
    assert len({placed[name][1] for name in names}) == 1
    assert {placed[name][2] for name in names} == {""}
    assert len({right - left for left, right in zip(xs, xs[1:])}) == 1
    lowest_switch = min(y for name, (_, y, _) in placed.items() if name.startswith("XS"))
    assert placed["XC_1"][1] < lowest_switch


@pytest.mark.parametrize("change, message", [
    ({"devices": "two"}, r"correction.devices must be a whole count of at least 1, not 'two'"),
    ({"devices": 0}, r"correction.devices must be a whole count"),
    ({"l_um": 0.155}, r"correction.l_um = 0.155 um cannot be drawn"),
    ({"device": "sky130_fd_pr__nfet_01v8"}, r"correction.device is sky130_fd_pr__nfet_01v8"),
])
def test_garbled_correction_entry_stops(change, message):
    print(f"rcomp layout: a correction entry {change} must stop")
    data = sizing.load()
    data["correction"].update(change)
    with pytest.raises(rcomp.LayoutError, match=message):
        rcomp.build(data)


def test_missing_correction_section_stops():
    print("rcomp layout: a sizing file without [correction] must stop")
    data = sizing.load()
    del data["correction"]
    with pytest.raises(rcomp.LayoutError, match=r"the sizing file has no \[correction\] section"):
        rcomp.build(data)

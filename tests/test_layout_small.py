"""Regulator and start-up layout tests"""

import re
from pathlib import Path

import pytest

from elk_trim import netlist, sizing
from elk_trim.layout import startup, vreg
from elk_trim.layout.common import LayoutError

GENERATORS = [vreg, startup]
MADE = re.compile(r"^set (\w+) \[make_device (\S+) ", re.MULTILINE)
PLACED = re.compile(r"^put_device \$(\w+) (\S+) ", re.MULTILINE)
MODEL = re.compile(r"\bsky130_fd_pr__\S+")


def by_name(value):
    """Name a generator by its cell; other values keep pytest's own id."""
    return getattr(value, "CELL", None)


def placed_models(script):
    """Each placed instance's name and the generator that drew it, in order."""
    text = script.read_text()
    models = dict(MADE.findall(text))
    return [(name, models[variable]) for variable, name in PLACED.findall(text)]


def netlist_models(cell, data):
    """Each device of the rendered schematic and its model."""
    text = netlist.render(Path(f"cells/{cell}.spice").read_text(), data)
    return {line.split()[0]: MODEL.search(line).group()
            for line in text.splitlines() if line.startswith("X")}


@pytest.mark.parametrize("generator", GENERATORS, ids=by_name)
def test_places_every_netlist_device_once(generator, tmp_path):
    print(f"layout: the {generator.CELL} Tcl places each netlist device once, as its model")
    data = sizing.load()
    script, (width, height) = generator.write(data, tmp_path)
    placed = placed_models(script)
    names = [name for name, _ in placed]
    expected = netlist_models(generator.CELL, data)
    print(f"layout: placed {names}; netlist {sorted(expected)}; "
          f"{width / 1000:.2f} x {height / 1000:.2f} um")
    assert len(names) == len(set(names)), "a device is placed twice"
    assert dict(placed) == expected


@pytest.mark.parametrize("generator", GENERATORS, ids=by_name)
def test_labels_every_port_in_order(generator, tmp_path):
    print(f"layout: the {generator.CELL} Tcl labels each schematic port, in order")
    script, _ = generator.write(sizing.load(), tmp_path)
    lines = script.read_text().splitlines()
    labels = [re.match(r"label \{(.+)\} c", line).group(1) for line in lines
              if line.startswith("label ")]
    indices = [int(line.split()[-1]) for line in lines if line.startswith("port make")]
    subckt = next(line for line in Path(f"cells/{generator.CELL}.spice").read_text().splitlines()
                  if line.startswith(".subckt"))
    print(f"layout: labels {labels}")
    assert tuple(subckt.split()[2:]) == generator.PORTS
    assert [generator.PORTS[index - 1] for index in indices] == labels == list(generator.PORTS)


@pytest.mark.parametrize("generator, table, key", ids=by_name, argvalues=[
    (vreg, "vreg", "diode_w_um"),
    (vreg, "vreg", "diode_l_um"),
    (startup, "startup", "kick_l_um"),
    (startup, "startup", "buffer_pfet_w_um"),
    (startup, "startup", "buffer_nfet_l_um"),
])
def test_missing_sizing_entry_stops(generator, table, key):
    print(f"layout: {generator.CELL} without {table}.{key} must stop with LayoutError")
    data = sizing.load()
    del data[table][key]
    with pytest.raises(LayoutError, match=rf"the sizing file has no {table}\.{key}"):
        generator.build(data)


@pytest.mark.parametrize("generator, table", [(vreg, "vreg"), (startup, "startup")],
                         ids=by_name)
def test_missing_sizing_section_stops(generator, table):
    print(f"layout: {generator.CELL} without a [{table}] section must stop with LayoutError")
    data = sizing.load()
    del data[table]
    with pytest.raises(LayoutError, match=rf"the sizing file has no \[{table}\] section"):
        generator.build(data)


@pytest.mark.parametrize("generator, table, key, value, message", ids=by_name, argvalues=[
    (vreg, "vreg", "diode_l_um", "long", "must be a number"),
    (vreg, "vreg", "diode_w_um", True, "must be a number"),
    (vreg, "vreg", "diode_l_um", 17.005, "cannot be drawn"),
    (vreg, "vreg", "diode_w_um", -0.42, "must be above zero"),
    (startup, "startup", "kick_w_um", [0.42], "must be a number"),
    (startup, "startup", "buffer_pfet_l_um", 1.005, "cannot be drawn"),
    (startup, "startup", "buffer_nfet_w_um", 0.2, "below 0.29 um"),
])
def test_garbled_sizing_entry_stops(generator, table, key, value, message):
    print(f"layout: {generator.CELL} with {table}.{key} = {value!r} must stop with LayoutError")
    data = sizing.load()
    data[table][key] = value
    with pytest.raises(LayoutError, match=message):
        generator.build(data)


@pytest.mark.parametrize("generator", GENERATORS, ids=by_name)
def test_real_magic_writes_the_cell(generator, tmp_path):
    print(f"layout: running the real magic on {generator.CELL} for the start sizing")
    generator.main(build_dir=tmp_path)
    gds = tmp_path / f"{generator.CELL}.gds"
    print(f"layout: {gds.name} holds {gds.stat().st_size} bytes")
    assert gds.stat().st_size > 0
    assert (tmp_path / f"{generator.CELL}.mag").is_file()

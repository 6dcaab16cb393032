"""Layout generator tests"""

import os
import re
from collections import Counter
from pathlib import Path

import pytest

from elk_trim import layout, netlist, sizing
from elk_trim.layout import bias, comp, ff, rcomp, startup, vreg

CASES = Path(__file__).parent / "cases"
PLACED = re.compile(r"^put_device \$(\w+) (\S+) ")
MADE = re.compile(r"^set (\w+) \[make_device (\S+) ")
CELLS = [rcomp, comp, ff, bias, vreg, startup]

# Netlist device name to the generated cell that draws it
CELL_OF_DEVICE = {
    "sky130_fd_pr__res_high_po_0p35": "resistor",
    "sky130_fd_pr__nfet_01v8_lvt": "nfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet",
    "sky130_fd_pr__pfet_01v8": "standard-threshold pfet",
}


def test_missing_sizing_file_stops(tmp_path):
    print("layout: a missing sizing file must stop with LayoutError")
    with pytest.raises(rcomp.LayoutError, match="cannot read"):
        rcomp.main(CASES / "no_such_sizing.toml", build_dir=tmp_path)


def test_garbled_sizing_file_stops(tmp_path):
    print("layout: a garbled sizing file must stop with LayoutError")
    with pytest.raises(rcomp.LayoutError, match="sizing_garbled.toml: not valid TOML"):
        rcomp.main(CASES / "sizing_garbled.toml", build_dir=tmp_path)


def test_size_off_the_grid_stops(tmp_path):
    print("layout: a switch length off the 10 nm grid must stop")
    with pytest.raises(rcomp.LayoutError, match=r"psa.l_um = 6.005 um cannot be drawn"):
        rcomp.main(CASES / "layout_off_grid.toml", build_dir=tmp_path)


def test_odd_main_segments_stop():
    print("layout: an odd number of main segments must stop")
    data = sizing.load()
    data["rcomp"]["main_segments"] = 25
    with pytest.raises(rcomp.LayoutError, match="main_segments must be even, so that RBOT"):
        rcomp.build(data)


def test_missing_magic_stops(tmp_path, monkeypatch):
    print("layout: with no magic on PATH the run must stop")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(rcomp.LayoutError, match="magic is not on PATH"):
        rcomp.main(build_dir=tmp_path)
    assert not (tmp_path / "pdro_rcomp.gds").exists()


def test_failing_magic_stops(tmp_path, monkeypatch):
    print("layout: a magic that exits with an error must stop")
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error parsing script' >&2\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(rcomp.LayoutError, match="magic exited with 1"):
        rcomp.main(build_dir=tmp_path / "layout")


def rendered_devices(cell, data):
    """Netlist device name to the type that draws it, from the cell's template."""
    text = netlist.render(Path(f"cells/{cell}.spice").read_text(), data)
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            model = next(field for field in line.split() if field.startswith("sky130_fd_pr__"))
            devices[line.split()[0]] = CELL_OF_DEVICE[model]
    return devices


@pytest.mark.parametrize("generator", CELLS, ids=lambda generator: generator.CELL)
def test_cell_places_every_netlist_device(generator, tmp_path):
    print(f"layout: the {generator.CELL} Tcl places each netlist device once, by type")
    data = sizing.load()
    script, (width, height) = generator.write(data, tmp_path)
    made, placed = {}, {}
    for line in script.read_text().splitlines():
        match = MADE.match(line)
        if match:
            made[match.group(1)] = CELL_OF_DEVICE[match.group(2)]
        match = PLACED.match(line)
        if match:
            variable, name = match.groups()
            assert name not in placed, f"{name} is placed twice"
            placed[name] = made[variable]
    expected = rendered_devices(generator.CELL, data)
    print(f"layout: {len(placed)} placed, {len(expected)} in the netlist, "
          f"by type {dict(Counter(placed.values()))}; {width / 1000:.2f} x {height / 1000:.2f} um")
    assert Counter(placed.values()) == Counter(expected.values())
    assert placed == expected


@pytest.mark.parametrize("generator", CELLS, ids=lambda generator: generator.CELL)
def test_cell_labels_every_port(generator, tmp_path):
    print(f"layout: the {generator.CELL} Tcl labels each schematic port as a port, in order")
    script, _ = generator.write(sizing.load(), tmp_path)
    lines = script.read_text().splitlines()
    labels = [re.match(r"label \{(.+)\} c", line).group(1) for line in lines
              if line.startswith("label ")]
    indices = [int(line.split()[-1]) for line in lines if line.startswith("port make")]
    subckt = next(line for line in Path(f"cells/{generator.CELL}.spice").read_text().splitlines()
                  if line.startswith(".subckt"))
    print(f"layout: labels {labels}")
    assert tuple(subckt.split()[2:]) == generator.PORTS
    assert sorted(labels) == sorted(generator.PORTS)
    assert [generator.PORTS[index - 1] for index in indices] == labels


def test_comparator_needs_an_odd_number_of_load_pairs():
    print("layout: comparator load units that make an even number of rows must stop")
    data = sizing.load()
    data["comparator"]["load_units"] = 8
    with pytest.raises(comp.LayoutError, match="odd number of pairs"):
        comp.build(data)


def test_comparator_size_off_the_grid_stops():
    print("layout: a comparator input length off the 10 nm grid must stop")
    data = sizing.load()
    data["comparator"]["input_l_um"] = 2.005
    with pytest.raises(comp.LayoutError, match=r"comparator.input_l_um = 2.005 um cannot be drawn"):
        comp.build(data)


def test_comparator_input_row_ends_in_one_inp_and_one_inn_unit():
    print("layout: the comparator's input row has a dummy at each end, one INP and one INN unit "
          "next to them, and its centroids within a fifth of a pair")
    _, _, inputs, _ = comp.rows(sizing.load())
    units = inputs.units
    ends = [units[0].name, units[-1].name]
    inner = {units[1].gate, units[-2].gate}
    centroids = {net: sum(unit.x for unit in units if unit.gate == net)
                 / sum(unit.gate == net for unit in units) for net in ("INP", "INN")}
    pair = 2 * units[0].device.pitch
    print(f"layout: ends {ends}, next to them {units[1].name} and {units[-2].name}; centroids "
          f"INP {centroids['INP']} nm, INN {centroids['INN']} nm, a pair is {pair} nm")
    assert [name.rsplit("_", 1)[0] for name in ends] == ["XDI", "XDI"]
    assert inner == {"INP", "INN"}
    assert abs(centroids["INP"] - centroids["INN"]) <= pair / 5


def test_comparator_matched_rows_start_and_end_with_a_dummy():
    print("layout: every matched row of the comparator starts and ends with a dummy and holds "
          "no other")
    upper, lower, inputs, loads = comp.rows(sizing.load())
    for row in [upper, lower, inputs] + loads:
        names = [unit.name for unit in row.units[:row.matched]]
        dummies = [index for index, name in enumerate(names) if name.startswith("XD")]
        print(f"layout: {names[0]} ... {names[-1]}, {len(names)} units, then "
              f"{[unit.name for unit in row.units[row.matched:]]}")
        assert dummies == [0, len(names) - 1]
    assert [unit.name for unit in loads[0].units[loads[0].matched:]] == ["XS2", "XS"]


def test_flip_flop_size_off_the_grid_stops():
    print("layout: a flip-flop width off the 10 nm grid must stop")
    data = sizing.load()
    data["logic"]["nfet_w_um"] = 0.425
    with pytest.raises(ff.LayoutError, match=r"XLN2 w = 0.425 um cannot be drawn"):
        ff.build(data)


@pytest.mark.parametrize("generator", CELLS, ids=lambda generator: generator.CELL)
def test_cell_real_magic_writes_the_gds(generator, tmp_path):
    print(f"layout: running the real magic on {generator.CELL} for the start sizing")
    generator.main(build_dir=tmp_path)
    gds = tmp_path / f"{generator.CELL}.gds"
    print(f"layout: {gds} holds {gds.stat().st_size} bytes")
    assert gds.stat().st_size > 0
    assert (tmp_path / f"{generator.CELL}.mag").is_file()


def test_layout_command_draws_every_cell(tmp_path):
    print("layout: the layout command draws every cell that has a generator")
    layout.main(build_dir=tmp_path)
    for cell in (generator.CELL for generator in CELLS):
        gds = tmp_path / f"{cell}.gds"
        print(f"layout: {gds.name} holds {gds.stat().st_size} bytes")
        assert gds.stat().st_size > 0

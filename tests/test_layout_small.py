"""Regulator and start-up layout tests"""

import pytest

from elk_trim import sizing
from elk_trim.layout import startup, vreg
from elk_trim.layout.channel import DROP_REACH, Channel
from elk_trim.layout.common import LayoutError

GENERATORS = [vreg, startup]


def by_name(value):
    """Name a generator by its cell; other values keep pytest's own id."""
    return getattr(value, "CELL", None)


@pytest.mark.parametrize("generator, table, key", ids=by_name, argvalues=[
    (vreg, "vreg", "diode_w_um"),
    (vreg, "vreg", "diode_l_um"),
    (vreg, "vreg", "vgb_diode_w_um"),
    (vreg, "vreg", "vgb_diodes"),
    (startup, "startup", "kick_l_um"),
    (startup, "startup", "buffer_pfet_w_um"),
    (startup, "startup", "buffer_nfet_l_um"),
    (startup, "startup", "sink_l_um"),
    (startup, "startup", "keeper_w_um"),
])
def test_missing_sizing_entry_stops(generator, table, key):
    print(f"layout: {generator.CELL} without {table}.{key} must stop with LayoutError")
    data = sizing.load()
    del data[table][key]
    with pytest.raises(LayoutError, match=rf"the sizing file has no {table}\.{key}"):
        generator.build(data)


# The start-up layout reads its devices from the rendered netlist, which names the first size
# that it misses
@pytest.mark.parametrize("generator, table, message", ids=by_name, argvalues=[
    (vreg, "vreg", r"the sizing file has no \[vreg\] section"),
    (startup, "startup", r"the sizing file has no startup\.sense_pfet_w_um"),
])
def test_missing_sizing_section_stops(generator, table, message):
    print(f"layout: {generator.CELL} without a [{table}] section must stop with LayoutError")
    data = sizing.load()
    del data[table]
    with pytest.raises(LayoutError, match=message):
        generator.build(data)


@pytest.mark.parametrize("generator, table, key, value, message", ids=by_name, argvalues=[
    (vreg, "vreg", "diode_l_um", "long", "must be a number"),
    (vreg, "vreg", "diode_w_um", True, "must be a number"),
    (vreg, "vreg", "diode_l_um", 17.005, "cannot be drawn"),
    (vreg, "vreg", "diode_w_um", -0.42, "must be above zero"),
    (vreg, "vreg", "vgb_diodes", 0, "must be a whole count of at least 1"),
    (vreg, "vreg", "vgb_diodes", 2.0, "must be a whole count of at least 1"),
    (vreg, "vreg", "vgb_diode_l_um", 2.005, "cannot be drawn"),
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


@pytest.mark.parametrize("diodes", [1, 4, 5])
def test_vgb_diodes_stand_in_one_row(diodes):
    print(f"layout: {diodes} VGB diodes stand right of the VGA diode, one orientation and one "
          "pitch")
    data = sizing.load()
    data["vreg"]["vgb_diodes"] = diodes
    units = vreg.diode_row(data).units
    names = [unit.name for unit in units]
    xs = [unit.x for unit in units[1:]]
    print(f"layout: {names} at x {[unit.x for unit in units]} nm")
    assert names == ["XDA"] + [f"XDB_{index}" for index in range(1, diodes + 1)]
    assert {(unit.left, unit.gate, unit.right) for unit in units[1:]} == {("VGB", "VGB", "VSS")}
    assert len({right - left for left, right in zip(xs, xs[1:])}) <= 1


@pytest.mark.parametrize("generator", GENERATORS, ids=by_name)
def test_real_magic_writes_the_cell(generator, tmp_path):
    print(f"layout: running the real magic on {generator.CELL} for the start sizing")
    generator.main(build_dir=tmp_path)
    gds = tmp_path / f"{generator.CELL}.gds"
    print(f"layout: {gds.name} holds {gds.stat().st_size} bytes")
    assert gds.stat().st_size > 0
    assert (tmp_path / f"{generator.CELL}.mag").is_file()


@pytest.mark.parametrize("offset, routed", [(0, True), (425, False), (-425, False), (430, True)])
def test_drops_of_one_net_from_both_sides(offset, routed):
    print(f"channel: drops of A from above and below {offset} nm apart must "
          f"{'route' if routed else 'stop with LayoutError'}; the reach is {DROP_REACH} nm")
    channel = Channel("test")
    channel.above = [("A", 1000), ("B", 3000)]
    channel.below = [("A", 1000 + offset), ("B", 5000)]
    if routed:
        channel.assign()
    else:
        with pytest.raises(LayoutError, match="come too close"):
            channel.assign()


@pytest.mark.parametrize("key, prefix, row", [("copy_units", "XQC_", 1),
                                              ("kick_nb_units", "XKB_", 0)])
def test_start_up_repeated_units_follow_the_sizing(key, prefix, row):
    print(f"layout: the start-up cell places every unit that startup.{key} asks, 1, 3 and 6")
    data = sizing.load()
    for count in (1, 3, 6):
        data["startup"][key] = count
        names = [unit.name for unit in startup.rows(data)[row].units
                 if unit.name.startswith(prefix)]
        print(f"layout: {count} units give {names}")
        assert names == [f"{prefix}{k}" for k in range(1, count + 1)]

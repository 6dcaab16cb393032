"""Bias cell layout tests"""

import re
from pathlib import Path

import pytest

from elk_trim import sizing
from elk_trim.layout import bias

CASES = Path(__file__).parent / "cases"
PLACED = re.compile(r"^put_device \$(\w+) (\S+) (-?\d+) (-?\d+)")
MADE = re.compile(r"^set (\w+) \[make_device (\S+) ")
KIND = {
    "sky130_fd_pr__res_high_po_0p35": "resistor",
    "sky130_fd_pr__nfet_01v8_lvt": "nfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet",
}


def placements(data, tmp_path):
    """Device name to its kind and origin in nm, from the Tcl for this sizing."""
    script, _ = bias.write(data, tmp_path)
    made, placed = {}, {}
    for line in script.read_text().splitlines():
        match = MADE.match(line)
        if match:
            made[match.group(1)] = KIND[match.group(2)]
        match = PLACED.match(line)
        if match:
            variable, name, x, y = match.groups()
            assert name not in placed, f"{name} is placed twice"
            placed[name] = (made[variable], int(x) * 5, int(y) * 5)
    return placed


def test_mirror_columns_give_i1_and_i2_one_centroid(tmp_path):
    print("bias layout: the mirror columns follow D A B R B A G V D and I1, I2 share a centroid")
    placed = placements(sizing.load(), tmp_path)

    def centroid(prefixes):
        points = [(x, y) for name, (_, x, y) in placed.items()
                  if name.rsplit("_", 1)[0] in prefixes]
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    top_row = sorted((x, name.rsplit("_", 1)[0]) for name, (_, x, _) in placed.items()
                     if re.fullmatch(r"X(MDA|MDB|IA|IB|JA|JB|RF|GA|GB)_1", name))
    letters = {"XMDA": "D", "XMDB": "D", "XIA": "A", "XIB": "A", "XJA": "B", "XJB": "B",
               "XRF": "R", "XGA": "G", "XGB": "V"}
    order = "".join(letters[prefix] for _, prefix in top_row)
    i1, i2, reference = centroid({"XIA", "XIB"}), centroid({"XJA", "XJB"}), centroid({"XRF"})
    print(f"bias layout: columns {order}; centroids in nm: I1 {i1}, I2 {i2}, reference "
          f"{reference}")
    assert order == "DABRBAGVD"
    assert i1 == i2 == reference


def test_vgb_feed_is_drawn_like_the_vga_feed(tmp_path):
    print("bias layout: the VGB feed's units stand in the column beside the VGA feed's, row by "
          "row, and its cascode in the pfet row beside the VGA cascode")
    placed = placements(sizing.load(), tmp_path)
    for position in range(1, 5):
        vga, vgb = placed[f"XGA_{position}"], placed[f"XGB_{position}"]
        print(f"bias layout: position {position}: XGA at {vga[1:]}, XGB at {vgb[1:]} nm")
        assert vgb[2] == vga[2] and vgb[1] > vga[1]
    assert placed["XGBC"][2] == placed["XGAC"][2]
    assert placed["XGBC"][1] > placed["XGAC"][1]


def test_m1_stands_in_the_middle_of_m2(tmp_path):
    print("bias layout: XMN1 stands at the centroid of the XMN2 units, in their row")
    placed = placements(sizing.load(), tmp_path)
    units = [(x, y) for name, (_, x, y) in placed.items() if name.startswith("XMN2_")]
    _, m1_x, m1_y = placed["XMN1"]
    middle = sum(x for x, _ in units) / len(units)
    print(f"bias layout: {len(units)} units of M2 centred at {middle} nm, M1 at {m1_x} nm")
    assert middle == m1_x
    assert {y for _, y in units} == {m1_y}


def test_garbled_sizing_entry_stops():
    print("bias layout: a mirror width that is not a number must stop")
    data = sizing.load()
    data["mirror"]["unit_w_um"] = "seven"
    with pytest.raises(bias.LayoutError, match=r"XRF_1 w must be a number, not 'seven'"):
        bias.build(data)


def test_missing_sizing_entry_stops():
    print("bias layout: a missing resistor segment length must stop")
    data = sizing.load()
    del data["bias"]["rb_segment_l_um"]
    with pytest.raises(bias.LayoutError, match=r"the sizing file has no bias.rb_segment_l_um"):
        bias.build(data)


def test_garbled_sizing_file_stops(tmp_path):
    print("bias layout: a garbled sizing file must stop")
    with pytest.raises(bias.LayoutError, match="sizing_garbled.toml: not valid TOML"):
        bias.main(CASES / "sizing_garbled.toml", build_dir=tmp_path)


def test_size_off_the_grid_stops():
    print("bias layout: a core length off the 10 nm grid must stop")
    data = sizing.load()
    data["bias"]["nfet_l_um"] = 4.005
    with pytest.raises(bias.LayoutError, match=r"XMN1 l = 4.005 um cannot be drawn"):
        bias.build(data)


def test_odd_ratio_stops():
    print("bias layout: an odd number of M2 units cannot stand symmetrically around M1")
    data = sizing.load()
    data["bias"]["n_ratio"] = 7
    with pytest.raises(bias.LayoutError, match="two equal halves"):
        bias.build(data)


def test_real_magic_writes_the_gds(tmp_path):
    print("bias layout: running the real magic for the start sizing")
    bias.main(build_dir=tmp_path)
    gds = tmp_path / "pdro_bias.gds"
    print(f"bias layout: {gds.name} holds {gds.stat().st_size} bytes")
    assert gds.stat().st_size > 0
    assert (tmp_path / "pdro_bias.mag").is_file()

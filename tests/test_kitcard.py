"""Kit model card tests"""

import pytest

from elk_trim import kitcard

LVT = "sky130_fd_pr__nfet_01v8_lvt"


def holds(found, w_um, l_um):
    """Return whether the bin range holds W and L, bounds counted in to 1 nm."""
    # 0.42 * 1e-6 falls just below the card's 4.2E-7
    slack = 1e-9
    return (found.lmin - slack <= l_um * 1e-6 <= found.lmax + slack
            and found.wmin - slack <= w_um * 1e-6 <= found.wmax + slack)


def test_high_po_body_tc1_as_written():
    print("kitcard: res_high_po body tc1 at tt")
    card = kitcard.resistor_tc("sky130_fd_pr__res_high_po")
    assert card.body_model == "rbody_model"
    # continuous/models_resistors.spice line 79: tc1sky130_fd_pr__res_generic_pobody= 0.514e-3
    assert card.tc1 == pytest.approx(0.514e-3, rel=1e-12)


def test_xhigh_po_tc1_resolves_sheet_term():
    print("kitcard: res_xhigh_po body tc1 at tt, through the wrapper")
    card = kitcard.resistor_tc("sky130_fd_pr__res_xhigh_po_0p35")
    assert card.body_device == "sky130_fd_pr__res_xhigh_po"
    # continuous/models_resistors.spice line 195: tc1 = {-1.47e-3-5e-7*sw_..._xhigh_po_rs}
    # continuous/parameters_res_nom.spice line 18: sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+...}
    assert card.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2000.0, rel=1e-12)


def test_generic_nd_tc1():
    print("kitcard: res_generic_nd body tc1 at tt")
    card = kitcard.resistor_tc("sky130_fd_pr__res_generic_nd")
    assert card.body_model == "rndiff"
    # continuous/models_resistors.spice line 30: tc1rsn=  1.422E-03
    assert card.tc1 == pytest.approx(1.422e-3, rel=1e-12)


def test_short_lvt_bin():
    print("kitcard: nfet_01v8_lvt bin at W 0.42 um, L 0.5 um")
    found = kitcard.mos_bin(LVT, 0.42, 0.5)
    assert found.model == "nlowvt_model.38"
    assert holds(found, 0.42, 0.5)
    # continuous/models_fet.spice line 7373 (nlowvt_model.38): u0 = 0.023397527957844
    assert found.u0 == pytest.approx(0.023397527957844, rel=1e-12)


def test_long_lvt_bin_differs():
    print("kitcard: nfet_01v8_lvt bin at W 0.42 um, L 17 um")
    found = kitcard.mos_bin(LVT, 0.42, 17)
    assert found.model != kitcard.mos_bin(LVT, 0.42, 0.5).model
    assert holds(found, 0.42, 17)
    # continuous/models_fet.spice line 6845 (nlowvt_model.33): u0 = 0.0312064
    assert found.u0 == pytest.approx(0.0312064, rel=1e-12)


def test_short_lvt_binned_mobility():
    print("kitcard: nfet_01v8_lvt u0 with its L, W and P terms from the card numbers")
    found = kitcard.mos_bin(LVT, 0.42, 0.5)
    # continuous/models_fet.spice line 7357: lint = {1.2025E-8-sw_polycd}; line 7355: wint = {2.6E-8+...}
    leff = 0.5e-6 - 2 * 1.2025e-8
    weff = 0.42e-6 - 2 * 2.6e-8
    # continuous/models_fet.spice line 7374: lu0, wu0, pu0 of nlowvt_model.38 (binunit = 2, metres)
    hand = (0.023397527957844 - 2.295854944047906e-9 / leff + 3.222275889747675e-9 / weff
            + 2.690455976019205e-16 / (leff * weff))
    assert found.u0_effective == pytest.approx(hand, rel=1e-12)


def test_size_outside_every_bin():
    print("kitcard: W 0.3 um is below every nlowvt bin")
    with pytest.raises(kitcard.KitCardError, match="no bin of nlowvt_model holds"):
        kitcard.mos_bin(LVT, 0.3, 0.5)


def test_unknown_device():
    print("kitcard: an unknown device must stop")
    with pytest.raises(kitcard.KitCardError, match="device 'nokit' not found"):
        kitcard.resistor_tc("nokit")


def test_made_up_kit_root(tmp_path):
    print("kitcard: a made-up kit root must stop")
    with pytest.raises(kitcard.KitCardError, match="no SKY130 kit"):
        kitcard.mos_bin(LVT, 0.42, 0.5, pdk_root=tmp_path / "nokit")


def test_unset_pdk_root(monkeypatch):
    print("kitcard: an unset PDK_ROOT must stop")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitcard.KitCardError, match="PDK_ROOT: not set"):
        kitcard.resistor_tc("sky130_fd_pr__res_high_po")


def test_garbled_expression():
    print("kitcard: a garbled expression must stop")
    with pytest.raises(kitcard.KitCardError, match="tc1 of nokit"):
        kitcard.evaluate("{-1.47e-3 -* (5e-7}", {}, "tc1 of nokit")

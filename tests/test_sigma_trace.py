"""Mismatch trace tests"""

import math

import pytest

from elk_trim import crossings, sigma_trace
from elk_trim.sigma_trace import Group, TraceError

CELL = """* Generated for a test
.subckt cell A B VDD VSS
XP_1 A G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP_2 B G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP_10 B H VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XN A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XR A B VSS sky130_fd_pr__res_high_po_0p35 l=40
.ends cell
"""


def test_pfet_group_gates_are_raised_and_its_area_summed():
    print("sigma-trace: two 2/4 um pfets on G get G_trace, 2 mV above G, and 16 um2 of gate")
    text, area, device = sigma_trace.offset_netlist(CELL, Group("pair", "cell", r"XP_[12]"),
                                                    0.002)
    assert "XP_1 A G_trace VDD VDD" in text and "XP_2 B G_trace VDD VDD" in text
    assert "XP_10 B H VDD VDD" in text
    assert "VTRACE G_trace G 0.002\n.ends cell" in text
    assert area == pytest.approx(16.0)
    assert device == "pfet_01v8_lvt"


def test_nfet_group_gate_is_lowered():
    print("sigma-trace: an nfet's gate goes 2 mV below its net, so its threshold rises")
    text, area, device = sigma_trace.offset_netlist(CELL, Group("n", "cell", r"XN"), 0.002)
    assert "XN A B_trace VSS VSS" in text and "VTRACE B_trace B -0.002" in text
    assert area == pytest.approx(0.84)
    assert device == "nfet_01v8_lvt"


@pytest.mark.parametrize("group, message", [
    (Group("none", "cell", r"XQ"), "no instance"),
    (Group("resistor", "cell", r"XR"), "not an lvt MOSFET"),
    (Group("two gates", "cell", r"XP_\d+"), "mixes devices or gate nets"),
    (Group("mixed", "cell", r"X[PN]_?1?"), "mixes devices or gate nets"),
], ids=["unmatched", "resistor", "two_gates", "mixed"])
def test_groups_that_cannot_be_traced_fail(group, message):
    print(f"sigma-trace: the group '{group.label}' fails with '{message}'")
    with pytest.raises(TraceError, match=message):
        sigma_trace.offset_netlist(CELL, group, 0.002)


def test_garbled_instance_and_missing_ends_fail():
    print("sigma-trace: an instance without sizes, or a cell without .ends, fails")
    with pytest.raises(TraceError, match="w and l"):
        sigma_trace.offset_netlist(CELL.replace("w=0.42 l=2", "w=0.42"), Group("n", "c", "XN"),
                                   0.002)
    with pytest.raises(TraceError, match="no .ends"):
        sigma_trace.offset_netlist(CELL.replace(".ends cell\n", ""), Group("n", "c", "XN"),
                                   0.002)


def test_pelgrom_sigma_by_hand():
    print("sigma-trace: 10.89 mV um over the root of 170 um2 is 0.835 mV")
    assert sigma_trace.pelgrom_sigma_v(10.89e-3, 170.0) == pytest.approx(0.8352e-3, abs=1e-7)
    for coefficient, area in ((0.0, 170.0), (10.89e-3, 0.0), (10.89e-3, -1.0)):
        with pytest.raises(TraceError):
            sigma_trace.pelgrom_sigma_v(coefficient, area)


@pytest.mark.parametrize("swap", [False, True])
def test_sensitivity_by_hand_in_both_orders(swap):
    low = {"f_khz": 129.0, "t_delay_ns": 150.0}
    high = {"f_khz": 131.0, "t_delay_ns": 146.0}
    if swap:
        low, high = high, low
    print(f"sigma-trace: f from {low['f_khz']} to {high['f_khz']} kHz over 4 mV is "
          f"{'+' if not swap else '-'}0.385%/mV")
    f_per_v, delay_per_v = sigma_trace.sensitivity(low, high, 0.002)
    sign = -1 if swap else 1
    assert f_per_v == pytest.approx(sign * 2.0 / 0.004 / 130.0)
    assert delay_per_v == pytest.approx(sign * -4.0 / 0.004)


def test_sensitivity_needs_both_runs():
    print("sigma-trace: a run without figures fails the trace")
    with pytest.raises(TraceError):
        sigma_trace.sensitivity(None, {"f_khz": 130.0, "t_delay_ns": 150.0}, 0.002)


def test_contributions_take_magnitudes_and_root_sum_square():
    print("sigma-trace: 3 and 4 parts in a thousand add to 5, whatever the signs")
    terms, total_f, total_delay = sigma_trace.contributions(
        [("a", 0.001, -3.0, 1000.0), ("b", 0.002, 2.0, -1500.0)])
    assert terms == [("a", 0.003, 1.0), ("b", 0.004, 3.0)]
    assert total_f == pytest.approx(0.005)
    assert total_delay == pytest.approx(math.sqrt(10.0))


GOOD = "f_khz = 130\nperiod_us = 7.7\nduty_pct = 50\nt_delay_ns = 150\n"


@pytest.mark.parametrize("text", ["", GOOD.replace("t_delay_ns = 150\n", ""),
                                  GOOD.replace("= 130", "= 1e3x")],
                         ids=["empty", "missing", "garbled"])
def test_missing_or_garbled_run_output_fails(text):
    print("sigma-trace: a run's output without its figures, or garbled, fails")
    with pytest.raises(crossings.CrossingsError):
        crossings.read_figures(text, "run", sigma_trace.FIGURES,
                               sigma_trace.solver_sweep.REFUSAL)


def test_every_group_matches_the_block(tmp_path):
    print("sigma-trace: every group finds its devices in the netlists the templates give")
    from elk_trim import netlist, sizing
    data = sizing.load()
    for group in sigma_trace.GROUPS:
        text = netlist.render((netlist.TEMPLATE_DIR / f"{group.cell}.spice").read_text(), data)
        _, area, _ = sigma_trace.offset_netlist(text, group, 0.002)
        assert area > 0


def test_every_run_has_its_own_folder():
    print("sigma-trace: no two groups or signs share a run folder")
    names = [sigma_trace.folder_name(group, sign) for group in sigma_trace.GROUPS
             for sign in (-1, 1)]
    assert len(set(names)) == len(names) == 2 * len(sigma_trace.GROUPS)
    assert "comparator_input_v_c_side_-1" in names

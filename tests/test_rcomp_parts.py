"""Trim code and segment tests"""

import pytest

from elk_trim import cli, rcomp_parts, sizing

# Stacks that no binary code could mistake for one another
PSA = {"g0_stack": 2, "bit_stacks": [1, 3, 5, 7, 11, 13, 17, 19]}


@pytest.fixture
def data():
    return sizing.load()


def test_code_0_is_g0_alone():
    print("rcomp parts: code 0 turns on g0 alone and drives every D low")
    assert rcomp_parts.code_switches(0) == ["g0"]
    assert rcomp_parts.code_pins(0) == "0 0 0 0 0 0 0 0"
    assert rcomp_parts.code_conductance(PSA, 0) == pytest.approx(1 / 2)


def test_code_255_is_every_switch():
    print("rcomp parts: code 255 turns on every switch and drives every D high")
    assert rcomp_parts.code_switches(255) == list(rcomp_parts.SWITCHES)
    assert rcomp_parts.code_pins(255) == " ".join(["VDD"] * 8)
    assert rcomp_parts.code_conductance(PSA, 255) == pytest.approx(
        sum(1 / n for n in (2, 1, 3, 5, 7, 11, 13, 17, 19)))


def test_code_165_by_hand():
    print("rcomp parts: code 165 (1010 0101) is g0 and bits 7, 5, 2 and 0")
    assert rcomp_parts.code_switches(165) == ["g0", "bit0", "bit2", "bit5", "bit7"]
    # D[7] first, so the pins read as the code in binary
    assert rcomp_parts.code_pins(165) == "VDD 0 VDD 0 0 VDD 0 VDD"
    # g0 2, bit 0 1, bit 2 5, bit 5 13, bit 7 19 units in series
    assert rcomp_parts.code_conductance(PSA, 165) == pytest.approx(
        1 / 2 + 1 / 1 + 1 / 5 + 1 / 13 + 1 / 19)


def test_code_129_lists_its_switches():
    print("rcomp parts: code 129 is g0, bit 0 and bit 7")
    assert rcomp_parts.code_switches(129) == ["g0", "bit0", "bit7"]


@pytest.mark.parametrize("code, message", [(-1, "outside 0 to 255"), (256, "outside 0 to 255"),
                                           ("12", "not a whole number"),
                                           (12.0, "not a whole number"),
                                           (None, "not a whole number"),
                                           (True, "not a whole number")])
def test_code_outside_the_range_or_garbled_stops(code, message):
    print(f"rcomp parts: code {code!r} must stop")
    for helper in (rcomp_parts.code_switches, rcomp_parts.code_pins):
        with pytest.raises(rcomp_parts.CodeError, match=message):
            helper(code)
    with pytest.raises(rcomp_parts.CodeError, match=message):
        rcomp_parts.code_conductance(PSA, code)


def test_switch_stacks_follow_the_sizing(data):
    print("rcomp parts: stack lengths of the sizing file, g0 first")
    stacks = rcomp_parts.switch_stacks(data["psa"])
    assert list(stacks) == list(rcomp_parts.SWITCHES)
    assert [stacks[f"bit{k}"] for k in range(8)] == data["psa"]["bit_stacks"]


def test_code_conductance_of_the_sizing(data):
    print("rcomp parts: bit k adds 2^k / 128 of g0 in the sizing file")
    values = [rcomp_parts.code_conductance(data["psa"], code) for code in (0, 1, 2, 128, 255)]
    assert values == pytest.approx([1, 1 + 1 / 128, 1 + 2 / 128, 2, 1 + 255 / 128])


def test_segment_against_hand_value():
    print("rcomp parts: one 40 um segment against the model card equation")
    # weff = 0.35 - 0.001 - 0.0672 * 0.34 = 0.326152 um
    hand = 325 * 40.247 / 0.326152 + 345.8312 / (0.326152 + 0.1558)
    assert rcomp_parts.segment_ohm(40.0) == pytest.approx(hand, rel=1e-9)
    assert rcomp_parts.segment_ohm(40.0) == pytest.approx(40.82e3, rel=2e-3)
    body, head = rcomp_parts.segment_parts(40.0)
    assert head == pytest.approx(345.8312 / (0.326152 + 0.1558), rel=1e-9)
    assert body + head == pytest.approx(hand, rel=1e-9)


def test_command_line_reports_a_bad_code(monkeypatch, capsys):
    print("rcomp parts: a bad code inside a command is reported, not raised")
    monkeypatch.setitem(cli.COMMANDS, "rcomp-table",
                        ("code 256", lambda: rcomp_parts.code_pins(256)))
    assert cli.main(["rcomp-table"]) == 1
    assert "elk-trim rcomp-table: code 256 is outside 0 to 255" in capsys.readouterr().err

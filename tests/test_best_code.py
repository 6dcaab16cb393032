"""Best trim code comparison tests"""

import pytest

from elk_trim import best_code


def test_deviation_by_hand():
    print("best-code: deviation of 99, 100 and 101.5 kOhm about 100 kOhm is 1.5%")
    assert best_code.deviation_pct({-20: 99e3, 27: 100e3, 100: 101.5e3}) == pytest.approx(1.5)


@pytest.mark.parametrize("table, message", [
    ({-20: 99e3, 100: 101e3}, "no resistance at 27 C"),
    ({-20: float("nan"), 27: 100e3}, "positive numbers"),
    ({-20: "99k", 27: 100e3}, "positive numbers"),
    ({-20: 0.0, 27: 100e3}, "positive numbers"),
])
def test_bad_resistances_stop(table, message):
    print(f"best-code: {table} must stop")
    with pytest.raises(best_code.BestCodeError, match=message):
        best_code.deviation_pct(table)


def test_least_in_both_orders():
    print("best-code: the least deviation wins whichever code comes first")
    assert best_code.least({3: 0.2, 7: 0.1}) == (7, 0.1)
    assert best_code.least({3: 0.1, 7: 0.2}) == (3, 0.1)
    assert best_code.least({7: 0.1, 3: 0.1}) == (3, 0.1)


def test_no_codes_stop():
    print("best-code: an empty table must stop")
    with pytest.raises(best_code.BestCodeError, match="no code"):
        best_code.least({})


EVERY = {60: 0.30, 61: 0.12, 62: 0.10, 63: 0.15}


def test_bench_on_the_least_code_passes():
    print("best-code: the bench's code is the least")
    assert best_code.judge({"best_code": 62, "dev_pct": 0.10}, EVERY) is None


def test_bench_just_past_the_tie_fails():
    print("best-code: a code 0.006% worse than the least fails, 0.004% passes")
    every = {**EVERY, 61: 0.106}
    assert "code 62 gives" in best_code.judge({"best_code": 61, "dev_pct": 0.106}, every)
    every = {**EVERY, 61: 0.104}
    assert best_code.judge({"best_code": 61, "dev_pct": 0.104}, every) is None


def test_bench_figure_that_disagrees_fails():
    print("best-code: the bench's own figure must match every-code at its code")
    assert "where every-code gives" in best_code.judge({"best_code": 62, "dev_pct": 0.2}, EVERY)


def test_bench_code_outside_the_range_fails():
    print("best-code: a code that was not measured fails")
    assert "not a code" in best_code.judge({"best_code": 256, "dev_pct": 0.1}, EVERY)


def values(codes, length=None):
    result = {"code": [float(c) for c in codes]}
    for t in best_code.TEMPERATURES_C:
        result[f"r_t{t + 20}"] = [1e5] * (length or len(codes))
        result[f"i1_t{t + 20}"] = [0.5e-6] * len(codes)
    return result


def test_every_table_reads_all_codes():
    print("best-code: 256 codes in order give a table")
    table = best_code.every_table(values(range(256)))
    assert len(table) == 256 and table[255][27] == 1e5


def test_every_table_with_a_gap_stops():
    print("best-code: a missing code or a short column must stop")
    with pytest.raises(best_code.BestCodeError, match="not 0 to 255"):
        best_code.every_table(values([c for c in range(256) if c != 100]))
    with pytest.raises(best_code.BestCodeError, match="values at"):
        best_code.every_table(values(range(256), length=255))


def test_every_table_with_a_resting_bias_stops():
    print("best-code: an I1 of 0.29 uA at one point means the bias rested, 0.31 uA passes")
    data = values(range(256))
    data["i1_t120"][17] = 0.31e-6
    assert best_code.every_table(data)[17][100] == 1e5
    data["i1_t120"][17] = 0.29e-6
    with pytest.raises(best_code.BestCodeError, match="bias cell rested"):
        best_code.every_table(data)


def test_every_deck_sets_each_code():
    print("best-code: the every-code deck holds 256 codes with D pins set by bit")
    text = best_code.every_deck("/kit/lib.spice", [])
    assert text.count('echo "code = ') == 256
    block = text.split('echo "code = 165"')[0].rsplit('echo "code = 164"', 1)[1]
    assert "alter vd0 dc = 1.2" in block and "alter vd1 dc = 0" in block
    assert "alter vd7 dc = 1.2" in block and "alter vd6 dc = 0" in block


def test_merged_keeps_the_order_of_the_runs():
    print("best-code: codes 0 to 1 and 2 to 3 join in order")
    parts = [{"code": [0.0, 1.0], "r_t0": [5.0, 6.0]}, {"code": [2.0, 3.0], "r_t0": [7.0, 8.0]}]
    assert best_code.merged(parts) == {"code": [0.0, 1.0, 2.0, 3.0], "r_t0": [5.0, 6.0, 7.0, 8.0]}


def test_every_deck_of_a_range_holds_only_its_codes():
    print("best-code: the deck of codes 64 to 127 holds those 64 codes")
    text = best_code.every_deck("/kit/lib.spice", [], range(64, 128))
    assert text.count('echo "code = ') == 64
    assert 'echo "code = 64"' in text and 'echo "code = 127"' in text
    assert 'echo "code = 63"' not in text

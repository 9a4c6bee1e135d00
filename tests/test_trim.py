import pytest

from benches import trim
from benches.trim import TEST_ZERO, figures, thresholds, trip_point
from benches.waves import BenchError

DONE_BIT = 11


def record(v, code, test=TEST_ZERO, decision=None, round_=0):
    return {"v": v, "after_a": 0.0, "code": code, "test": test, "round": round_,
            "decision": int(v > 0.0004) if decision is None else decision}


def bench_records(trip=0.0004, trim_code=20, step=0.002, offset=0.0031):
    """Ideal receiver in the tester's bit order: input at the comparator is offset - (code - 15.5) step
    plus the test current, and the decision flips at trip."""
    null = max(trim_code - trim.STEP, 0)

    def level(code):
        return offset - (code - 15.5) * step

    records = [record(-0.01, 16) for _ in range(DONE_BIT)]
    records.append(record(level(trim_code), trim_code))
    records.append(record(level(trim_code), trim_code))
    records.append(record(level(trim_code), trim_code))
    for test in (64, 80, 72, 68, 70, 71):
        v = level(null) + (test - TEST_ZERO) * 4e-5
        records.append(record(v, null, test, int(v > trip)))
    for code in (16, 0, 31):
        records.append(record(level(code), code))
    return records, level


def test_ideal_trim_gives_the_residue_of_the_null():
    records, level = bench_records()
    found = thresholds(records, DONE_BIT, trim_code=20)
    assert found["null_code"] == 17
    assert found["null"] == pytest.approx(0.0004 - level(17), abs=4e-5)
    result = figures(found)
    assert result["error_after_mv"] == pytest.approx(abs(1e3 * (0.0004 - level(17))), abs=0.04)
    assert result["offset_before_mv"] == pytest.approx(1e3 * (0.0004 - level(16)), abs=0.04)
    assert result["room_below_mv"] == pytest.approx(17 * 2.0, abs=1e-6)
    assert result["room_above_mv"] == pytest.approx((31 - 20) * 2.0, abs=1e-6)


def test_null_at_the_low_end_is_code_zero():
    records, level = bench_records(trim_code=2, offset=-0.0307)
    found = thresholds(records, DONE_BIT, trim_code=2)
    assert found["null_code"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_trip_point_is_between_the_closest_opposite_decisions(order):
    pairs = [(0.001, 1), (0.0003, 1), (-0.002, 0), (0.0001, 0)][::order]
    trip, overlap = trip_point(pairs)
    assert trip == pytest.approx(0.0002)
    assert overlap == 0.0


def test_overlapping_decisions_are_reported():
    trip, overlap = trip_point([(0.0002, 1), (0.0003, 0), (0.001, 1), (-0.001, 0)])
    assert trip == pytest.approx(0.00025)
    assert overlap == pytest.approx(0.0001)


def test_no_flip_fails():
    with pytest.raises(BenchError):
        trip_point([(0.001, 1), (0.002, 1)])


def test_wrong_rest_code_fails():
    records, _ = bench_records()
    records[DONE_BIT + trim.LOW]["code"] = 1
    with pytest.raises(BenchError):
        thresholds(records, DONE_BIT, trim_code=20)


def test_short_run_fails():
    records, _ = bench_records()
    with pytest.raises(BenchError):
        thresholds(records[:-1], DONE_BIT, trim_code=20)


def test_code_moving_during_flip_fails():
    records, _ = bench_records()
    records[DONE_BIT + trim.FLIPS[-1]]["code"] = 18
    with pytest.raises(BenchError):
        thresholds(records, DONE_BIT, trim_code=20)


def test_rounding_left_on_fails():
    records, _ = bench_records()
    records[DONE_BIT + trim.MID]["round"] = 1
    with pytest.raises(BenchError):
        thresholds(records, DONE_BIT, trim_code=20)

import pytest

from benches.windows import window_mismatch
from benches.waves import BenchError


def readings(alone_mid, both_mid, alone_offset, both_offset):
    samples = [0.0] * 8
    samples[1], samples[3], samples[5], samples[7] = alone_mid, both_mid, alone_offset, both_offset
    return samples


def test_equal_windows_give_no_mismatch():
    mismatch, window_a = window_mismatch(readings(0.002, 0.001, -0.098, 0.001))
    assert mismatch == pytest.approx(0.0, abs=1e-12)
    assert window_a == pytest.approx(-0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_short_window_a_reads_as_a_positive_share(sign):
    # window A 2% short: B less A is 2% of A, opposite in sign to the crossed window A alone
    mismatch, _ = window_mismatch(readings(0.0, 0.0, -sign * 0.098, sign * 0.002))
    assert mismatch == pytest.approx(0.002 / 0.098)


def test_no_current_fails():
    with pytest.raises(BenchError):
        window_mismatch(readings(0.001, 0.0, 0.0015, 0.0))

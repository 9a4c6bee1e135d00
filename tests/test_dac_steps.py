import pytest

from benches.dac_steps import steps
from benches.waves import BenchError


def test_falling_levels_give_positive_steps():
    assert steps([4.0, 2.0, 1.0]).tolist() == pytest.approx([2.0, 1.0])


def test_a_reversed_step_is_negative():
    assert steps([1.0, 2.0]).tolist() == pytest.approx([-1.0])


def test_one_code_fails():
    with pytest.raises(BenchError):
        steps([1.0])


@pytest.mark.parametrize("levels", [[10.0, 7.0, 6.0], [10.0, 9.0, 6.0]])
def test_largest_step_found_in_either_place(levels):
    assert max(abs(steps(levels))) == pytest.approx(3.0)

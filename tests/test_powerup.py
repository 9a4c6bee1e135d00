import re

import pytest

from benches import patterns
from benches.powerup import RATED_WAIT_NS, clock_fall_ns, emf_source, stop_ns


def centres_ns(text):
    return sorted({float(value) * 1e9 for value in re.findall(r"\(time-([0-9.e+-]+)\)", text)})


@pytest.mark.parametrize("release", [patterns.RESET_RELEASE_NS, *patterns.POWERUP_WAITS_NS])
def test_release_sits_where_the_other_benches_put_it(release):
    after_fall = (release - clock_fall_ns(release)) % patterns.CLOCK_PERIOD_NS
    assert after_fall == pytest.approx(patterns.RESET_RELEASE_NS - patterns.FIRST_FALL_NS)


def test_settled_start_places_pulses_as_the_other_benches():
    first = patterns.POWERUP_NULL_BITS
    ones = [index for index, symbol in enumerate(patterns.POWERUP_PATTERN) if symbol != "0"]
    expected = [patterns.window_b_ns(first + index) + patterns.PULSE_AFTER_WINDOW_NS for index in ones]
    assert centres_ns(emf_source(patterns.RESET_RELEASE_NS)) == pytest.approx(expected)


def test_pulses_follow_the_release():
    shift = 500 - patterns.RESET_RELEASE_NS
    settled = centres_ns(emf_source(patterns.RESET_RELEASE_NS))
    assert centres_ns(emf_source(500)) == pytest.approx([centre + shift for centre in settled])
    assert stop_ns(500) - stop_ns(patterns.RESET_RELEASE_NS) == pytest.approx(shift)


def test_every_weak_one_follows_a_strong_one():
    pattern = patterns.POWERUP_PATTERN
    assert pattern.startswith("SW")
    assert all(pattern[index - 1] == "S" for index, symbol in enumerate(pattern) if symbol == "W")
    assert RATED_WAIT_NS in patterns.POWERUP_WAITS_NS

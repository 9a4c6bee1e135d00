import pytest

from benches.logic_tb import parse
from benches.waves import BenchError

GOOD = """FAIL case 3 bit 7 at 412.301 ns: TRIM_CODE 9 TRIM_RANGE 0 for a null at 5.49, expected 8 and 0
272 cases in 9110 bits, 272 squarer nulls and 422 search results checked
failures = 1
unknown_after_reset = 0
logic_tb done
"""


def test_good_output_gives_the_counts():
    assert parse(GOOD) == {"failures": 1, "unknown_after_reset": 0}


@pytest.mark.parametrize("text", [
    GOOD.replace("logic_tb done\n", ""),
    GOOD.replace("logic_tb done\n", "") + "logic_tb done, early\n",
    GOOD.replace("failures = 1\n", ""),
    GOOD.replace("unknown_after_reset = 0\n", ""),
    GOOD.replace("failures = 1\n", "failures = 1\nfailures = 1\n"),
    GOOD.replace("failures = 1\n", "failures = one\n"),
    GOOD.replace("unknown_after_reset = 0\n", "unknown_after_reset = 0x\n"),
    GOOD.replace("failures = 1\n", "failures = -1\n"),
    "",
], ids=["no_done_line", "garbled_done_line", "no_failures", "no_unknowns", "repeated_failures",
        "word_for_number", "trailing_letter", "negative", "empty"])
def test_bad_output_is_refused(text):
    with pytest.raises(BenchError):
        parse(text)

"""Bit patterns and bench timing shared by the stimulus generator and the bit checks."""

# BENCH TIMING
# CLK falls at 2 ns and every 25 ns; RST_N is released at 13 ns, so the phase block opens window A of
# bit 0 on the falling edge at 77 ns.
CLOCK_PERIOD_NS = 25.0
BIT_NS = 2 * CLOCK_PERIOD_NS
FIRST_FALL_NS = 2.0
RESET_RELEASE_NS = 13.0
BIT0_NS = 77.0
WINDOW_NS = 6.0

# A run ends this long after the last bit start its checks read, which BITCLK crosses about 0.2 ns late at tt.
STOP_AFTER_BIT_NS = 3.0

# pulse centre after window B opens: half the window, plus the gate delay to the switches, less the
# delay from the antenna EMF to the squarer output
PULSE_AFTER_WINDOW_NS = 0.5 * WINDOW_NS + 0.2 - 0.4
PULSE_SIGMA_NS = 0.7
CARRIER_GHZ = 4.5

TRIM_BITS = 12
SPARE_BITS = 2

WEAK_MV = 20.0
STRONG_MV = 400.0

# W is a 20 mV one, S a 400 mV one, 0 a zero
MIXED = "WS0WSW00SS0W0S00WWS0W0SW"
WEAK = MIXED.replace("S", "W")

DAC_FIRST_BIT = 1
DAC_BITS = DAC_FIRST_BIT + 32

LAW_BURSTS_MV = (8.0, 12.7, 20.0, 32.0, 50.0, 80.0)

# DRIFT RUNS
# after a reset the squarer null takes bits 0 to 5; W 0 W 0 follows at the low supply, the supply moves
# to its high limit during bit 10, and W 0 W 0 follows again
DRIFT_NULL_BITS = 6
DRIFT_PATTERN = "W0W0"
DRIFT_LOW_FIRST = DRIFT_NULL_BITS
DRIFT_HIGH_FIRST = DRIFT_NULL_BITS + len(DRIFT_PATTERN) + 1
DRIFT_BITS = DRIFT_HIGH_FIRST + len(DRIFT_PATTERN)
DRIFT_SUPPLY_STEP_NS = (BIT0_NS + (DRIFT_HIGH_FIRST - 1) * BIT_NS + 5, BIT0_NS + (DRIFT_HIGH_FIRST - 1) * BIT_NS + 35)

# POWER-UP RUNS
# the null takes bits 0 to 5 after the release, and every 400 mV one of the first data bits is followed by a
# 20 mV one, which a part whose integrator has not settled reads low
POWERUP_NULL_BITS = DRIFT_NULL_BITS
POWERUP_PATTERN = "SW0SW0SW0SW0"
POWERUP_RAMP_NS = 5.0
POWERUP_WAITS_NS = (50, 100, 200, 500, 1000, 2000)


def amplitudes_mv(pattern):
    """EMF peak of every data bit of a pattern, in mV."""
    table = {"W": WEAK_MV, "S": STRONG_MV, "0": 0.0}
    return [table[symbol] for symbol in pattern]


def expected_bits(pattern):
    return [0 if symbol == "0" else 1 for symbol in pattern]


def window_b_ns(bit):
    """Opening of window B of a bit, counted from bit 0 after reset."""
    return BIT0_NS + bit * BIT_NS + CLOCK_PERIOD_NS


def law_schedule():
    """Bit index and amplitude of each core_law burst, with an empty bit before, between and after."""
    return [(2 * index + 1, amplitude) for index, amplitude in enumerate(LAW_BURSTS_MV)]


def law_bits():
    return 2 * len(LAW_BURSTS_MV) + 1

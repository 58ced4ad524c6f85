# =============================================================================
# test_errors.py  bus sampling and PRBS error count
# =============================================================================

import numpy as np
import pytest

from wadiq.errors import bytes_to_bits, count_errors, sample_bus
from wadiq.prbs import prbs7

VDD = 1.2
PERIOD = 1e-9
EDGE = 40e-12
RISING = 0.5e-9
HOLD = 400e-12


# -----------------------------------------------------------------------------
# Synthetic bus
# -----------------------------------------------------------------------------

def ramp_wave(time, switches, levels):
    """Levels joined by straight EDGE-long ramps centred on the switch times."""
    corners_time, corners_volts = [time[0]], [levels[0]]
    for switch, before, after in zip(switches, levels[:-1], levels[1:]):
        corners_time += [switch - EDGE / 2, switch + EDGE / 2]
        corners_volts += [before, after]
    corners_time.append(time[-1])
    corners_volts.append(levels[-1])
    return np.interp(time, corners_time, corners_volts)


def bus_case(columns):
    """Clock rising at RISING + n * PERIOD and falling half a period later.
    Each bit holds its value for HOLD after a rising edge and its complement
    for the rest of the cycle, so a wrong edge or a wrong delay sign reads the
    complement."""
    cycles = len(columns[0])
    generator = np.random.default_rng(5)
    time = np.sort(np.concatenate([np.linspace(0, cycles * PERIOD, 801),
                                   generator.uniform(0, cycles * PERIOD, 3000)]))
    rises = RISING + PERIOD * np.arange(cycles)
    clock_switches = np.ravel(np.column_stack([rises - PERIOD / 2, rises]))[1:]
    clock_levels = [VDD * (index % 2) for index in range(clock_switches.size + 1)]
    clock = ramp_wave(time, clock_switches, clock_levels)

    waves = []
    for column in columns:
        switches, levels = [], [VDD * (1 - column[0])]
        for rise, bit in zip(rises, column):
            switches += [rise, rise + HOLD]
            levels += [VDD * bit, VDD * (1 - bit)]
        waves.append(ramp_wave(time, switches, levels))
    return time, waves, clock


COLUMNS = [[1, 0, 1, 1, 0, 0], [0, 0, 1, 0, 1, 1], [1, 1, 0, 1, 0, 1]]


# -----------------------------------------------------------------------------
# Sampling
# -----------------------------------------------------------------------------

def test_sample_bus_reads_known_bits_after_rising_edges():
    time, waves, clock = bus_case(COLUMNS)
    values = sample_bus(time, waves, clock, VDD / 2, 200e-12, 0.0, VDD)
    assert values.shape == (6, 3)
    assert np.array_equal(values, np.array(COLUMNS).T)


def test_sample_bus_start_skips_earlier_edges():
    time, waves, clock = bus_case(COLUMNS)
    values = sample_bus(time, waves, clock, VDD / 2, 200e-12, RISING + 2.5 * PERIOD, VDD)
    assert np.array_equal(values, np.array(COLUMNS).T[3:])


def test_sample_bus_drops_sample_past_the_end():
    time, waves, clock = bus_case(COLUMNS)
    room = time[-1] - (RISING + 5 * PERIOD)
    assert sample_bus(time, waves, clock, VDD / 2, room - 1e-12, 0.0, VDD).shape == (6, 3)
    assert sample_bus(time, waves, clock, VDD / 2, room + 1e-12, 0.0, VDD).shape == (5, 3)


def test_sample_bus_rejects_half_level():
    time, waves, clock = bus_case(COLUMNS)
    waves[1] = np.full(time.size, 0.6)
    with pytest.raises(ValueError, match="wave 1 is at 0.600 V"):
        sample_bus(time, waves, clock, VDD / 2, 200e-12, 0.0, VDD)
    waves[1] = np.full(time.size, 0.83)
    with pytest.raises(ValueError, match="wave 1"):
        sample_bus(time, waves, clock, VDD / 2, 200e-12, 0.0, VDD)


def test_sample_bus_band_edges():
    time, waves, clock = bus_case(COLUMNS)
    waves[1] = np.full(time.size, 0.35)
    assert not sample_bus(time, waves, clock, VDD / 2, 200e-12, 0.0, VDD)[:, 1].any()
    waves[1] = np.full(time.size, 0.85)
    assert sample_bus(time, waves, clock, VDD / 2, 200e-12, 0.0, VDD)[:, 1].all()


def test_sample_bus_rejects_missing_and_garbled_input():
    time, waves, clock = bus_case(COLUMNS)
    with pytest.raises(ValueError, match="no waveform"):
        sample_bus(time, [], clock, VDD / 2, 200e-12, 0.0, VDD)
    with pytest.raises(ValueError, match="clock is missing"):
        sample_bus(time, waves, None, VDD / 2, 200e-12, 0.0, VDD)
    with pytest.raises(ValueError, match="not sorted"):
        sample_bus(time[::-1], waves, clock, VDD / 2, 200e-12, 0.0, VDD)
    shuffled = time.copy()
    shuffled[[200, 201]] = shuffled[[201, 200]]
    with pytest.raises(ValueError, match="not sorted"):
        sample_bus(shuffled, waves, clock, VDD / 2, 200e-12, 0.0, VDD)
    garbled = waves[0].copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        sample_bus(time, [garbled], clock, VDD / 2, 200e-12, 0.0, VDD)
    with pytest.raises(ValueError, match="points"):
        sample_bus(time, [waves[0][:-1]], clock, VDD / 2, 200e-12, 0.0, VDD)
    with pytest.raises(ValueError, match="no rising edge"):
        sample_bus(time, waves, np.zeros(time.size), VDD / 2, 200e-12, 0.0, VDD)


# -----------------------------------------------------------------------------
# Byte rows
# -----------------------------------------------------------------------------

def test_bytes_to_bits_puts_byte0_first():
    rows = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1]]
    assert list(bytes_to_bits(rows)) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1]


def test_bytes_to_bits_rejects_wrong_shape():
    for rows in (None, [], [1, 0, 1], [[1, 0, 1, 0, 1, 0, 1]]):
        with pytest.raises(ValueError):
            bytes_to_bits(rows)


# -----------------------------------------------------------------------------
# Error count
# -----------------------------------------------------------------------------

def delayed(sent, latency, length, flips=()):
    generator = np.random.default_rng(11)
    received = generator.integers(0, 2, length).astype(np.uint8)
    received[latency:] = sent[:length - latency]
    for index in flips:
        received[index] ^= 1
    return received


def test_count_errors_prbs_with_latency_and_flips():
    sent = prbs7(600)
    received = delayed(sent, 37, 560, flips=(40, 200, 555))
    assert count_errors(sent, received, 100, 400) == (3, 523, 37)
    assert count_errors(sent, delayed(sent, 37, 560), 100, 400) == (0, 523, 37)


def test_count_errors_no_latency():
    sent = prbs7(300)
    result = count_errors(sent, sent.copy(), 60, 200)
    assert (result.errors, result.compared, result.latency) == (0, 300, 0)


def test_count_errors_inverted_stream():
    sent = prbs7(254)
    result = count_errors(sent, 1 - sent, 0, 100)
    assert result == (254, 254, 0)


def periodic_case(flip):
    """PRBS-7 repeats every 127 bits, so a received stream 10 bits late also
    matches at latency 137. Latency 10 compares received bits 10 to 263 and
    latency 137 compares bits 137 to 390, so a flip on one side of that overlap
    counts against one latency only."""
    sent = prbs7(254)
    received = np.resize(np.roll(prbs7(127), 10), 391)
    received[flip] ^= 1
    return sent, received


@pytest.mark.parametrize("flip, expected", [(300, (0, 254, 10)),
                                            (50, (0, 254, 137)),
                                            (200, (1, 254, 10))])
def test_count_errors_picks_fewest_errors_in_both_orders(flip, expected):
    sent, received = periodic_case(flip)
    assert count_errors(sent, received, 140, 250) == expected


def test_count_errors_skips_short_overlaps():
    sent = prbs7(300)
    received = delayed(sent, 37, 300)
    assert count_errors(sent, received, 100, 263) == (0, 263, 37)
    assert count_errors(sent, received, 100, 264).errors > 50
    with pytest.raises(ValueError, match="fewer than 301 bits"):
        count_errors(sent, received, 100, 301)


def test_count_errors_rejects_missing_and_garbled_input():
    sent = prbs7(300)
    with pytest.raises(ValueError, match="sent is missing"):
        count_errors(None, sent, 10, 100)
    with pytest.raises(ValueError, match="received"):
        count_errors(sent, [], 10, 100)
    for garbled in ([0, 1, 2], [0, 1, 0.5], [0, 1, np.nan], [-1, 0, 1]):
        with pytest.raises(ValueError, match="other than 0 and 1"):
            count_errors(sent, np.resize(garbled, 300), 10, 100)
    with pytest.raises(ValueError, match="max_latency"):
        count_errors(sent, sent, -1, 100)
    with pytest.raises(ValueError, match="min_compared"):
        count_errors(sent, sent, 10, 0)

import math

import numpy as np
import pytest

from gorcdc import MeasurementError
from gorcdc.counting import (
    CountingError, PHASE_OF_PATTERN, advance, count_steps, count_steps_from_waveforms,
    counts_from_frequency, decode, pattern_from_bits, sample_patterns, span_from_counts)

VDD = 1.8
NS = 1e-9
PS = 1e-12

# steps of ring_count.txt: phi rises at S_n = FIRST_STEP + n * STEP, and phase n + 1 begins
FIRST_STEP = (20 + 250.9) * NS
STEP = 252 * NS

TWO_HIGH = {0b00101: 0, 0b10100: 1, 0b10010: 2, 0b01010: 3, 0b01001: 4}
THREE_HIGH = {0b10101: 1, 0b10110: 2, 0b11010: 3, 0b01011: 4, 0b01101: 0}
PATTERN_OF_PHASE = {phase: pattern for pattern, phase in TWO_HIGH.items()}


def step_time(n):
    return FIRST_STEP + n * STEP


# decoding

def test_decodes_the_table():
    assert PHASE_OF_PATTERN == {**TWO_HIGH, **THREE_HIGH}
    for pattern in range(32):
        assert decode(pattern) == {**TWO_HIGH, **THREE_HIGH}.get(pattern)
    assert sum(decode(pattern) is None for pattern in range(32)) == 22


def test_bits_are_phi_order():
    assert pattern_from_bits([1, 0, 1, 0, 0]) == 0b00101
    assert decode(pattern_from_bits([0, 1, 0, 0, 1])) == 2
    with pytest.raises(CountingError):
        pattern_from_bits([1, 0, 1, 0])
    with pytest.raises(CountingError):
        pattern_from_bits([1, 0, 2, 0, 0])


@pytest.mark.parametrize("pattern", [-1, 32, 1.0, True, "5"])
def test_rejects_bad_pattern(pattern):
    with pytest.raises(CountingError):
        decode(pattern)


def test_zero_advance_reads_as_five():
    assert advance(3, 3) == 5
    assert advance(1, 4) == 2
    assert advance(4, 0) == 4


# counting sampled patterns

def test_counts_steady_ring():
    phases = [(4 * clock) % 5 for clock in range(11)]
    result = count_steps([PATTERN_OF_PHASE[phase] for phase in phases], 10)
    assert result.steps == 40
    assert result.errors == 0
    assert result.advances == (4,) * 10


def test_three_high_inside_dead_time():
    # 10101 is caught while phase 1 is entered, 01101 while phase 0 is
    patterns = [0b00101, 0b10101, 0b10110, 0b01001, 0b01101]
    result = count_steps(patterns, 4)
    assert result.advances == (1, 1, 2, 1)
    assert result.steps == 5


def test_frozen_ring_counts_five():
    result = count_steps([0b10010] * 4, 3)
    assert result.advances == (5, 5, 5)
    assert result.steps == 15


def test_illegal_pattern_repeats_last_advance():
    patterns = [0b00101, 0b10010, 0b11111, 0b00101]
    result = count_steps(patterns, 3)
    assert result.advances == (2, 2, 1)
    assert result.steps == 5
    assert result.errors == 1


def test_history_before_window():
    patterns = [0b00101, 0b01010, 0b00000, 0b01001]
    result = count_steps(patterns, 2, start=1)
    assert result.advances == (3, 3)
    assert result.errors == 1


def test_window_counts_only_its_clocks():
    patterns = [PATTERN_OF_PHASE[(2 * clock) % 5] for clock in range(20)]
    assert count_steps(patterns, 5, start=7).steps == 10


@pytest.mark.parametrize("patterns, n_clocks, message", [
    ([0b11111, 0b00101], 1, "first sample"),
    ([0b00101, 0b00000, 0b10100], 2, "before any advance"),
    ([0b00101, 0b10100], 2, "needs 3"),
    ([0b00101, 0b10100], 0, "n_clocks"),
])
def test_rejects_bad_sequences(patterns, n_clocks, message):
    with pytest.raises(CountingError, match=message):
        count_steps(patterns, n_clocks)


# counting analog phases

def window(load_ring, first, last, early, late, clocks=8):
    t, _, phi = load_ring("ring_count.txt")
    edges = np.linspace(step_time(first) + early, step_time(last) + late, clocks + 1)
    return t, phi, edges


def test_window_catches_both_end_steps(load_ring):
    t, phi, edges = window(load_ring, 3, 35, -5 * PS, 5 * PS)
    result = count_steps_from_waveforms(t, phi, edges, VDD)
    assert result.steps == 33
    assert result.errors == 0

    # one step above the ideal 32, which the phase at the window start explains
    f_clk = 1 / (edges[1] - edges[0])
    phase = (edges[0] - step_time(2)) / STEP
    assert math.floor((edges[-1] - edges[0]) / STEP) == 32
    assert counts_from_frequency(1 / (5 * STEP), 8, f_clk, phase) == 33


def test_window_misses_both_end_steps(load_ring):
    t, phi, edges = window(load_ring, 3, 35, 5 * PS, -5 * PS)
    patterns = sample_patterns(t, phi, edges, VDD)
    assert patterns[0] in THREE_HIGH
    result = count_steps(patterns, 8)
    assert result.steps == 31
    assert result.errors == 0

    f_clk = 1 / (edges[1] - edges[0])
    phase = (edges[0] - step_time(3)) / STEP
    assert counts_from_frequency(1 / (5 * STEP), 8, f_clk, phase) == 31


def test_one_megahertz_clock_on_ring(load_ring):
    t, _, phi = load_ring("ring_count.txt")
    edges = 0.5e-6 + np.arange(11) * 1e-6
    result = count_steps_from_waveforms(t, phi, edges, VDD)
    assert result.errors == 0
    assert set(result.advances) <= {3, 4}
    assert result.steps == sum(1 for n in range(45) if edges[0] < step_time(n) <= edges[-1])


def test_rejects_edges_outside_waveform(load_ring):
    t, _, phi = load_ring("ring_count.txt")
    with pytest.raises(CountingError, match="outside"):
        count_steps_from_waveforms(t, phi, [1e-6, 20e-6], VDD)
    with pytest.raises(CountingError, match="increasing"):
        count_steps_from_waveforms(t, phi, [2e-6, 1e-6], VDD)


# ideal counter and span

def test_counts_from_frequency():
    assert counts_from_frequency(400e3, 1000, 1e6) == 2000
    assert counts_from_frequency(800e3, 1000, 1e6) == 4000
    assert counts_from_frequency(400e3, 1000, 1e6, phase=0.999) == 2000
    assert counts_from_frequency(400.0004e3, 1000, 1e6) == 2000
    assert counts_from_frequency(400.0004e3, 1000, 1e6, phase=0.999) == 2001


@pytest.mark.parametrize("f, n_clocks, f_clk, phase", [
    (0.0, 1000, 1e6, 0.0),
    (400e3, 0, 1e6, 0.0),
    (400e3, 1000.0, 1e6, 0.0),
    (400e3, 1000, math.nan, 0.0),
    (400e3, 1000, 1e6, 1.0),
    (400e3, 1000, 1e6, -0.1),
])
def test_counts_from_frequency_rejects(f, n_clocks, f_clk, phase):
    with pytest.raises(CountingError):
        counts_from_frequency(f, n_clocks, f_clk, phase)


def test_span_from_counts():
    assert span_from_counts(2000, 4000, 1000, 1e6) == pytest.approx(400e3)
    assert span_from_counts(2000, 4001, 1000, 1e6) == pytest.approx(400.2e3)


@pytest.mark.parametrize("n_low, n_high, n_clocks", [
    (4000, 2000, 1000), (2000, 2000, 1000), (-1, 2000, 1000), (2000, 4000.0, 1000), (2000, 4000, 0),
])
def test_span_rejects(n_low, n_high, n_clocks):
    with pytest.raises(CountingError):
        span_from_counts(n_low, n_high, n_clocks, 1e6)


def test_error_is_a_measurement_error():
    assert issubclass(CountingError, MeasurementError)


def test_illegal_patterns_before_the_window_are_not_errors():
    # 11111 at sample 2 is before the window of samples 3 and 4: it repeats the last
    # advance (2) but is no error of the counted window
    patterns = [0b00101, 0b10010, 0b11111, 0b00101, 0b10010]
    result = count_steps(patterns, 2, start=2)
    assert result.errors == 0
    assert result.advances == (1, 2)
    assert count_steps(patterns, 3, start=1).errors == 1

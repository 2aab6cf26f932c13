import math

import numpy as np
import pytest

from gorcdc import MeasurementError
from gorcdc.spectrum import MIN_WORDS, SpectrumError, sndr_sfdr, window

FS = 8000.0
TONE = 490.0


def record(amplitude=1.0, noise_snr_db=None, spurs=(), words=MIN_WORDS, seed=3):
    """A tone on a DC level with spurs (Hz, dBc) and white noise, levels against a unit tone."""
    time = np.arange(words) / FS
    signal = 40000.0 + amplitude * np.sin(2 * np.pi * TONE * time + 0.3)
    for frequency, level_db in spurs:
        signal += 10 ** (level_db / 20) * np.sin(2 * np.pi * frequency * time + 1.1)
    if noise_snr_db is not None:
        # the 2 kHz band holds half of the noise up to fs/2
        sigma = math.sqrt(2 * 0.5 * 10 ** (-noise_snr_db / 10))
        signal += sigma * np.random.default_rng(seed).standard_normal(words)
    return signal


def expected_sndr(noise_snr_db, distortion_dbc):
    return -10 * math.log10(10 ** (-noise_snr_db / 10) + 10 ** (distortion_dbc / 10))


def test_window_is_blackman_harris():
    shape = window(8)
    assert shape[0] == pytest.approx(6e-5)
    assert shape[4] == pytest.approx(1.0)
    assert shape[1] == pytest.approx(shape[7])


def test_known_sndr_and_second_harmonic():
    result = sndr_sfdr(record(noise_snr_db=50, spurs=[(2 * TONE, -55)]))
    assert result.sndr_db == pytest.approx(expected_sndr(50, -55), abs=0.5)
    assert result.hd2_db == pytest.approx(-55, abs=0.5)
    assert result.sfdr_db == pytest.approx(55, abs=0.5)
    assert result.spur_hz == pytest.approx(2 * TONE, abs=2 * FS / MIN_WORDS)
    assert result.tone_hz == pytest.approx(TONE, abs=0.1)
    assert result.words == MIN_WORDS


def test_third_harmonic_and_noise_free_record():
    result = sndr_sfdr(record(spurs=[(3 * TONE, -70)]))
    assert result.hd3_db == pytest.approx(-70, abs=0.5)
    assert result.hd2_db < -100
    assert result.sndr_db == pytest.approx(70, abs=0.5)
    assert result.thd_db == pytest.approx(-70, abs=0.5)


def test_double_amplitude_reads_6_db_more():
    small = sndr_sfdr(record(amplitude=1.0, noise_snr_db=50))
    large = sndr_sfdr(record(amplitude=2.0, noise_snr_db=50))
    assert large.sndr_db - small.sndr_db == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_off_the_harmonic_bin_is_not_hd2():
    result = sndr_sfdr(record(noise_snr_db=60, spurs=[(2 * TONE + 40, -55)]))
    assert result.hd2_db < -70
    assert result.sfdr_db == pytest.approx(55, abs=0.5)
    assert result.spur_hz == pytest.approx(2 * TONE + 40, abs=2 * FS / MIN_WORDS)
    assert result.sndr_db == pytest.approx(expected_sndr(60, -55), abs=0.5)


def test_settling_words_are_dropped():
    words = record(words=MIN_WORDS + 10, noise_snr_db=60)
    words[:10] = 0.0
    assert sndr_sfdr(words, settle=10).sndr_db == pytest.approx(60, abs=0.5)
    with pytest.raises(SpectrumError):
        sndr_sfdr(words, settle=11)


def test_integer_words():
    words = np.round(record(amplitude=20000.0)).astype(np.int64)
    assert sndr_sfdr(words).sndr_db > 80


@pytest.mark.parametrize("words", [MIN_WORDS - 1, 100, 0])
def test_short_record_fails(words):
    with pytest.raises(SpectrumError):
        sndr_sfdr(record(words=MIN_WORDS)[:words])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_word_fails(bad):
    words = record(noise_snr_db=60)
    words[1234] = bad
    with pytest.raises(SpectrumError):
        sndr_sfdr(words)


def test_harmonics_outside_the_band_are_not_read():
    time = np.arange(MIN_WORDS) / FS
    result = sndr_sfdr(np.sin(2 * np.pi * 1500.0 * time), tone_hz=1500.0)
    assert result.hd2_db is None and result.hd3_db is None
    assert result.sndr_db > 100


def test_tone_elsewhere_fails():
    with pytest.raises(SpectrumError, match="expected"):
        sndr_sfdr(record(noise_snr_db=60), tone_hz=700.0)


def test_missing_tone_fails():
    words = 40000.0 + np.random.default_rng(5).standard_normal(MIN_WORDS)
    with pytest.raises(SpectrumError):
        sndr_sfdr(words)


def test_errors_are_measurement_errors():
    assert issubclass(SpectrumError, MeasurementError)
    with pytest.raises(MeasurementError):
        sndr_sfdr(np.ones((64, 64)))

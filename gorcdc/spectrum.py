"""SNDR, SFDR and harmonics of the decimated words, from one windowed FFT."""

from dataclasses import dataclass
import math
import numbers

import numpy as np

from gorcdc import MeasurementError

MIN_WORDS = 4096
# Every tone (signal, harmonic or spur) is the power in the bins within LOBE of its centre. The
# window's main lobe is 4 bins each side, and a tone between bins moves it by up to half a bin.
LOBE = 5
HARMONICS = 10           # highest order looked for, folded into the band
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class SpectrumError(MeasurementError):
    pass


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_db: float
    thd_db: float
    harmonics_db: dict       # order: level in dBc, for every order that folds into the band
    tone_hz: float           # centroid of the signal bins
    spur_hz: float           # largest bin of the largest spur
    words: int               # words in the FFT

    # None where the harmonic falls outside the band
    @property
    def hd2_db(self):
        return self.harmonics_db.get(2)

    @property
    def hd3_db(self):
        return self.harmonics_db.get(3)


def window(length):
    """Periodic 4-term Blackman-Harris window, sidelobes at -92 dB."""
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** term * a * np.cos(term * phase) for term, a in enumerate(BLACKMAN_HARRIS))


def _folded(frequency, fs):
    frequency = frequency % fs
    return fs - frequency if frequency > fs / 2 else frequency


def _decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def sndr_sfdr(words, fs=8000.0, band=2000.0, tone_hz=490.0, settle=0, harmonics=HARMONICS):
    """Signal against everything else in 0 to band (SNDR) and against its largest spur (SFDR).

    The first settle words are dropped and all the rest go into the FFT. Bins within LOBE of DC
    are left out. The signal is the bins within LOBE of the largest bin in band, which must lie
    within LOBE of tone_hz. Harmonics are looked for where they fold, at multiples of the
    signal's centroid, and are part of the noise and distortion like any other bin.
    """
    words = np.asarray(words, dtype=float)
    if words.ndim != 1:
        raise SpectrumError("words must be a flat sequence")
    if isinstance(settle, bool) or not isinstance(settle, numbers.Integral) or settle < 0:
        raise SpectrumError(f"settle must be a whole number of words, got {settle!r}")
    words = words[settle:]
    if words.size < MIN_WORDS:
        raise SpectrumError(f"{words.size} words after {settle} settling words, need {MIN_WORDS}")
    if not np.all(np.isfinite(words)):
        raise SpectrumError("a word is not finite")
    if not 0 < band <= fs / 2:
        raise SpectrumError(f"band {band} Hz must lie in 0 to fs/2 = {fs / 2} Hz")

    # power spectrum
    length = words.size
    resolution = fs / length
    power = np.abs(np.fft.rfft((words - words.mean()) * window(length))) ** 2
    top = int(math.floor(band / resolution))
    inside = np.arange(LOBE + 1, top + 1)
    if inside.size <= 4 * LOBE:
        raise SpectrumError(f"band of {band} Hz holds too few bins at {resolution:.3g} Hz a bin")

    # signal
    expected = tone_hz / resolution
    peak = int(inside[np.argmax(power[inside])])
    if abs(peak - expected) > LOBE:
        raise SpectrumError(f"largest bin in band at {peak * resolution:.1f} Hz, "
                            f"the tone was expected at {tone_hz} Hz")
    if peak - LOBE <= LOBE or peak + LOBE > top:
        raise SpectrumError(f"tone at {peak * resolution:.1f} Hz is too near DC or the band edge")
    signal_bins = np.arange(peak - LOBE, peak + LOBE + 1)
    signal = power[signal_bins].sum()
    centroid = (signal_bins * power[signal_bins]).sum() / signal * resolution

    # noise and distortion
    rest = np.zeros(top + 1)
    rest[inside] = power[inside]
    rest[signal_bins] = 0.0
    noise_and_distortion = rest.sum()
    if not noise_and_distortion > 0:
        raise SpectrumError("nothing in band besides the tone")

    # harmonics, skipped where they fold onto DC or the signal
    harmonics_db = {}
    distortion = 0.0
    for order in range(2, harmonics + 1):
        centre = round(_folded(order * centroid, fs) / resolution)
        if centre - LOBE <= LOBE or centre + LOBE > top or abs(centre - peak) <= 2 * LOBE:
            continue
        level = power[centre - LOBE:centre + LOBE + 1].sum()
        harmonics_db[order] = _decibels(level / signal)
        distortion += level

    # largest spur, summed like the signal
    sums = np.convolve(rest, np.ones(2 * LOBE + 1), mode="same")
    sums[:LOBE + 1] = 0.0
    centre = int(np.argmax(sums))
    spur = centre - LOBE + int(np.argmax(rest[centre - LOBE:centre + LOBE + 1]))

    return Spectrum(sndr_db=_decibels(signal / noise_and_distortion),
                    sfdr_db=_decibels(signal / sums[centre]),
                    thd_db=_decibels(distortion / signal),
                    harmonics_db=harmonics_db, tone_hz=float(centroid),
                    spur_hz=spur * resolution, words=length)

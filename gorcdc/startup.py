"""Start-up time of the ring: from en rising to every cell's period settling for good."""

import numpy as np

from gorcdc import MeasurementError, real_number
from gorcdc.waveform import WaveformError, check_reaches, check_trace, edges

CELLS = 5
FINAL_PERIODS = 3
MIN_RISES = 6


class StartupError(MeasurementError):
    pass


def _real(value, label):
    return real_number(value, label, StartupError)

def start_time(t, phi, vdd, t_en, t_stop, within=0.02):
    """Time in s from en rising at t_en to the moment after which every cell's period
    stays within `within` of its final period for good.

    For each cell, the periods between rising edges (vdd/2) of phi[k] after
    t_en are compared with the final period, the mean of the last three; the
    cell has settled at the rising edge that ends its last period outside the
    band (or at its first edge if none is). The start time is that of the
    latest cell. The run must reach t_stop, and the ring must still toggle
    there: every phi's last rising edge lies within 1.5 final periods of t_stop.
    """
    vdd, t_en, t_stop = _real(vdd, "vdd"), _real(t_en, "t_en"), _real(t_stop, "t_stop")
    within = _real(within, "within")
    if vdd <= 0:
        raise StartupError(f"vdd must be positive, got {vdd}")
    if not 0 < within < 1:
        raise StartupError(f"within must be a fraction between 0 and 1, got {within}")
    if not t_en < t_stop:
        raise StartupError(f"en rises at {t_en:.6g} s, not before the stop time {t_stop:.6g} s")
    if len(phi) != CELLS:
        raise StartupError(f"expected {CELLS} phi waveforms, got {len(phi)}")
    try:
        check_reaches(t, t_stop)
        waves = [check_trace(t, wave) for wave in phi]
    except WaveformError as error:
        raise StartupError(str(error)) from None

    starts = []
    for cell, (times, wave) in enumerate(waves):
        rises = edges(times, wave, vdd, "rising", start=t_en)
        rises = rises[rises <= t_stop]
        if rises.size < MIN_RISES:
            raise StartupError(
                f"phi[{cell}] rose {rises.size} times after en, need {MIN_RISES}")
        periods = np.diff(rises)
        final = float(np.mean(periods[-FINAL_PERIODS:]))
        gap = t_stop - rises[-1]
        if gap > 1.5 * final:
            raise StartupError(
                f"phi[{cell}] last rose at {rises[-1]:.6g} s, {gap / final:.1f} final periods "
                f"before the stop at {t_stop:.6g} s: the ring stopped toggling")
        off = np.nonzero(np.abs(periods / final - 1) > within)[0]
        if off.size and off[-1] >= periods.size - FINAL_PERIODS:
            raise StartupError(
                f"phi[{cell}]: a period among the last {FINAL_PERIODS} lies more than "
                f"{100 * within:.3g}% off their mean, so the ring has not settled by "
                f"{t_stop:.6g} s")
        # periods[i] ends at rises[i + 1], where the settled run begins
        starts.append(rises[off[-1] + 1] if off.size else rises[0])
    return float(max(starts) - t_en)

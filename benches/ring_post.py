"""Cell dead times, the dead-time law and the ring current from the ring bench's runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # noqa: E402

from gorcdc import MeasurementError
from gorcdc.deadtime import cell_delays, fit_dead_time, ramp_currents, switching_level
from gorcdc.lawfit import fit_law
from gorcdc.waveform import check_reaches, echoed, edges, read_wrdata

CURRENTS_NA = (200, 250, 300, 350, 400)
SETTLE = 5e-6
LEVEL_RAMP = (1e-6, 21e-6)     # s, the ramp of the level run, as the deck sets it


def plan(current_na):
    """Stop time and window of the run at one current, as the deck sets them."""
    stop = 5.6e-6 + 14.4e-6 * 200 / current_na
    return stop, (SETTLE, stop - 0.6e-6)
MIM_UNITS = 3
ROOT = Path(__file__).resolve().parent.parent


def period_mean(wave, vdd, current):
    """Mean of a current over whole periods of phi0 in the window."""
    t = wave["time"]
    begin, end = plan(CURRENTS_NA[-1])[1]
    rises = edges(t, wave["v(phi0)"], vdd, "rising", start=begin)
    rises = rises[rises <= end]
    keep = (t >= rises[0]) & (t <= rises[-1])
    return np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def ring_figures(run, vdd, log):
    """Every figure of the ring bench, in print order, from its runs in the folder run and its log."""
    figures = {}
    unit = echoed(log, "mim_unit_ff") * 1e-15
    cell = (ROOT / "spice" / "ccro.spice").read_text().split(".ends ccro_cell")[0]
    if cell.count("sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8") != MIM_UNITS:
        raise MeasurementError(f"spice/ccro.spice no longer has {MIM_UNITS} MIM units of 3.8 um a cell")

    # each cell's switching level, from the first run's ramp of every x (after its 1 us hold);
    # an extracted ring is flat, so a cell's b comes back as x<k>_b
    ramp = read_wrdata(run / "ring_levels")
    check_reaches(ramp["time"], LEVEL_RAMP[1])
    on_ramp = (ramp["time"] > LEVEL_RAMP[0]) & (ramp["time"] <= LEVEL_RAMP[1])
    levels = []
    for k in range(5):
        probe = [name for name in (f"v(xring.x{k}.b)", f"v(xring.x{k}_b)") if name in ramp]
        if len(probe) != 1:
            raise MeasurementError(f"the level run holds {len(probe)} of cell {k}'s b, expected one")
        levels.append(switching_level(ramp["v(level)"][on_ramp], ramp[probe[0]][on_ramp], vdd))
    level = float(np.mean(levels))

    currents, delays, frequencies = [], [], []
    for current in CURRENTS_NA:
        wave = read_wrdata(run / f"ring_{current}")
        t = wave["time"]
        stop, window = plan(current)
        check_reaches(t, stop)
        x = [wave[f"v(x{k})"] for k in range(5)]
        phi = [wave[f"v(phi{k})"] for k in range(5)]
        mirror = [wave[f"i(vp{k})"] for k in range(5)]
        delay = cell_delays(t, x, phi, vdd, levels, *window)
        currents.append(ramp_currents(t, mirror, x, phi, vdd, levels, *window))
        delays.append(delay.per_cell)
        frequencies.append(1 / delay.period)
        figures[f"f_{current}n_khz"] = 1e-3 / delay.period
        figures[f"i_cell_{current}n_na"] = 1e9 * np.mean(currents[-1])
    top = wave

    fit = fit_dead_time(currents, delays)
    law = fit_law([np.mean(row) for row in currents], frequencies)
    mean = float(np.mean(fit.dead_time))
    capacitance = law.charge / level
    figures["switching_level_v"] = level
    for cell in range(5):
        figures[f"switching_level_cell{cell}_v"] = levels[cell]
    for cell in range(5):
        figures[f"dead_time_cell{cell}_ns"] = fit.dead_time[cell] * 1e9
    figures["dead_time_ns"] = fit.worst * 1e9
    figures["switching_offset_mv"] = 1e3 * np.mean(fit.charge) / capacitance
    figures["cell_fit_residual_ps"] = max(fit.residual) * 1e12
    figures["law_dead_time_ns"] = law.dead_time * 1e9
    figures["law_ratio"] = law.dead_time / mean
    figures["law_residual_ppm"] = law.residual * 1e6
    figures["q_fc"] = law.charge * 1e15
    figures["q_over_cmim_vsw"] = law.charge / (MIM_UNITS * unit * level)

    # ring current at full scale, whole periods; the outputs' share comes from the mirror supply
    outputs = period_mean(top, vdd, sum(top[f"i(vp{k})"] for k in range(5)))
    figures["mirror_outputs_ua"] = outputs * 1e6
    figures["ring_supply_ua"] = -period_mean(top, vdd, top["i(vring)"]) * 1e6
    figures["ring_total_ua"] = (outputs - period_mean(top, vdd, top["i(vring)"])) * 1e6
    return figures, law


# decimals of each printed figure, by the end of its name
DECIMALS = (("_khz", 4), ("_na", 3), ("_v", 4), ("_ns", 4), ("_mv", 3), ("_ps", 2),
            ("_ratio", 4), ("_ppm", 2), ("_fc", 3), ("_vsw", 4), ("_ua", 4))


def show(name, value):
    places = next(places for end, places in DECIMALS if name.endswith(end))
    print(f"{name} = {value:.{places}f}")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures, _ = ring_figures(run, vdd, (run / "run.log").read_text())
    for name, value in figures.items():
        show(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"ring_post: {error}")

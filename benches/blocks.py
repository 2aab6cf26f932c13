"""Block runs that give the real-number model its parameters at one corner."""

import re

from channel_sim import FULL_SCALE, ROOT, corner, extracted_ring, run_deck
from gorcdc.waveform import echoed
from ring_post import CURRENTS_NA, ring_figures
from trimlaw import I_IN, alpha_table


def signoff_deck(path, title):
    """A deck of benches/ with the corner's models and cells in place of its own includes."""
    c = corner()
    lines = (ROOT / path).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include spice/")]
    deck = "\n".join([title, f".include {c['header']}", f".include {c['netlist']}", *body]) + "\n"
    if extracted_ring(c["netlist"]):
        deck = re.sub(r"xring\.x(\d)\.", r"xring.x\1_", deck)
    return deck


def front_end():
    """Conveyor gain and offset, and the mirror's change of gain with its input current."""
    log = run_deck("frontend", signoff_deck("benches/frontend.sp", "gorcdc front end for the model"))
    offset = echoed(log, "ib_na") * 1e-9
    gain = 1 + echoed(log, "gain_error_pct") / 100
    low, high = offset, offset + gain * FULL_SCALE
    alpha_low = echoed(log, "cell_0_na") * 1e-9 / low
    alpha_high = echoed(log, "cell_200_na") * 1e-9 / high
    return {"conveyor_gain": gain, "conveyor_offset": offset,
            "mirror_slope": (alpha_high / alpha_low - 1) / (high - low)}


def ring_law():
    """The ring bench at this corner: its figures and the law fit of the period against the cell current."""
    c = corner()
    log = run_deck("ring", signoff_deck("benches/ring.sp", "gorcdc ring for the model"))
    return ring_figures(c["dir"], c["vdd"], log)


# the ring bench runs the mirror at this code
RING_CODE = 15


def model_parameters():
    """Every parameter of the model but its noise, from the block runs at this corner.

    The ring bench reads each cell's current between the mirror and x, so the charge that
    the mirror's own output drains take on every ramp is not in it, and its law's Q is
    smaller by the same ratio. The model takes the cell current as the mirror's DC run
    gives it, so Q is scaled by the ratio of that current to the measured one at the ring
    bench's five currents. t_d does not change with the scale of the current.
    """
    figures, law = ring_law()
    parameters = front_end()
    alpha = alpha_table()
    ratios = []
    for current_na in CURRENTS_NA:
        current = current_na * 1e-9
        mirror = alpha[RING_CODE] * current * (1 + parameters["mirror_slope"] * (current - I_IN))
        ratios.append(mirror / (figures[f"i_cell_{current_na}n_na"] * 1e-9))
    ratio = sum(ratios) / len(ratios)
    figures["drain_charge_ratio"] = ratio
    figures["drain_charge_ratio_spread"] = max(ratios) - min(ratios)
    parameters.update({
        "alpha": alpha,
        "mirror_center": I_IN,
        "charge": law.charge * ratio,
        "dead_time": law.dead_time,
        "current_noise": 0.0,
        "jitter": 0.0,
        "start_delay": 0.0,
        "seed": 1,
    })
    return parameters, figures, law

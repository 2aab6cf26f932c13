"""Decks and runs shared by the trim and channel benches."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gorcdc.counting import counts_from_frequency  # noqa: E402
from gorcdc.waveform import WaveformError, check_reaches, read_wrdata, window_edges  # noqa: E402

F_CLK = 1e6
SPAN_TARGET = 400e3
FULL_SCALE = 200e-9
TRIM_CLOCKS = 1000
CONVERGED_WITHIN = 0.011


class BenchError(RuntimeError):
    pass


def run_bench(name, main):
    """Run a bench's main; any failure exits non-zero with its reason, so signoff voids the run."""
    try:
        main()
    except Exception as error:
        sys.exit(f"{name}: {type(error).__name__}: {error}")


def corner():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing}") from None


def run_deck(name, text):
    """Write and run one ngspice deck in the run folder; any error stops the bench."""
    run = corner()["dir"]
    deck = run / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error\s*[:!]|error on line|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {'; '.join(errors[:3]) or result.returncode}")
    return log


def extracted_ring(netlist):
    """True when the ring in netlist is its flat extraction, where cell k's net b is xk_b."""
    return not re.search(r"^\s*\.subckt\s+ccro_cell\b", Path(netlist).read_text(), re.I | re.M)


def pins(code, vdd):
    """Trim pins held through 10 kOhm, as from a register."""
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"vtrim{bit} trim{bit}_src 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_src trim{bit} 10k")
    return "\n".join(lines)


def common(title):
    c = corner()
    return f"""{title}
.include {c['header']}
.include {c['netlist']}
.include {ROOT / 'spice' / 'gorcdc.spice'}
.param vdd={c['vdd']}
vdd vdda 0 {c['vdd']}
"""


SENSOR = """* sensor: current with real edges, 10 pF and 10 GOhm
isensor iin 0 pwl({pwl})
csensor iin 0 10p
rsensor iin 0 10G
* reference and clock
iref vdda iref 200n
vclk clk_src 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk clk_src clk 50
"""

# en with a real edge through 1k: on the analog en node it stands for the decimator's
# synchronised enable, on en_pin for the macro's pin
ENABLE = """ven en_src 0 pwl(0 0 {t_en} 0 {t_en_end} {vdd})
ren en_src {node} 1k
"""


def enable(node, t_en, vdd):
    return ENABLE.format(node=node, vdd=vdd, t_en=f"{t_en:g}", t_en_end=f"{t_en + 2e-9:g}")


# With a 5 ns step limit the period at 0 nA read 0.7% high and scattered by 0.3% from
# cycle to cycle (code 0, tt); at 3 ns and trtol=3 it agrees with 1 ns within 0.05%.
MAX_STEP = 3e-9


def channel_transient(name, code, sensor, t_en, t_stop, extra="", saves="", control="",
                      max_step=MAX_STEP):
    """The whole analog channel, its input current given as PWL points; the run must reach t_stop.

    With t_en None, extra must drive the analog en node.
    """
    c = corner()
    text = common(f"gorcdc channel {name}") + SENSOR.format(pwl=sensor, vdd=c["vdd"])
    if t_en is not None:
        text += enable("en", t_en, c["vdd"])
    text += pins(code, c["vdd"]) + "\n"
    text += ("xchan vdda 0 iin iref en trim0 trim1 trim2 trim3 trim4 clk "
             "ph0 ph1 ph2 ph3 ph4 gorcdc\n")
    text += extra
    phis = " ".join(f"v(xchan.phi{k})" for k in range(5))
    text += f""".save {phis} {saves}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2n {t_stop:g} 0 {max_step:g}
wrdata {name} {phis} {saves}
{control}
.endc
.end
"""
    run_deck(name, text)
    wave = read_wrdata(c["dir"] / name)
    check_reaches(wave["time"], t_stop)
    return wave


def step_transient(name, code, t_en, t_step, t_stop, **options):
    """A 0 to 200 nA step at t_step."""
    sensor = f"0 0 {t_step:g} 0 {t_step + 100e-9:g} {FULL_SCALE:g}"
    return channel_transient(name, code, sensor, t_en, t_stop, **options)


def level_transient(name, code, level, t_en, t_stop, **options):
    """A constant input current, settled from the operating point on."""
    return channel_transient(name, code, f"0 {level:g}", t_en, t_stop, **options)


def ring_rate(wave, begin, end):
    """Ring frequency and step times, from phi rising edges of all cells in [begin, end].

    Fails when a cell's period drifts by more than 0.2% inside the window or the
    ring stops toggling before its end.
    """
    vdd = corner()["vdd"]
    t = wave["time"]
    periods, steps = [], []
    for k in range(5):
        try:
            rises = window_edges(t, wave[f"v(xchan.phi{k})"], vdd, begin, end)
        except WaveformError as error:
            raise BenchError(f"phi{k}: {error}") from None
        periods.extend(np.diff(rises))
        steps.extend(rises)
    return 1.0 / float(np.mean(periods)), np.sort(np.array(steps))


def counted(frequency, steps):
    """Phase counter reading over TRIM_CLOCKS clocks from the first clock edge after a step."""
    edge = np.ceil((steps[0] - 500e-9) * F_CLK + 1e-9) / F_CLK + 500e-9
    before, after = steps[steps <= edge], steps[steps > edge]
    if before.size == 0 or after.size == 0:
        raise BenchError(f"no ring step around the clock edge at {edge:g} s")
    phase = (edge - before[-1]) / (after[0] - before[-1])
    return counts_from_frequency(frequency, TRIM_CLOCKS, F_CLK, phase)


# time plan of the trim runs, one at 0 nA and one at 200 nA, each settled from the
# operating point on
# The ring starts more slowly at 0 nA, so the low window starts later than the high one.
T_EN = 0.5e-6
LOW = (10.5e-6, 26.5e-6)
HIGH = (6.5e-6, 14.5e-6)


def _level_rate(code, level, window):
    wave = level_transient(f"trim_code{code}_{'high' if level else 'low'}", code, level, T_EN,
                           window[1])
    return ring_rate(wave, *window)


def measure_code(code):
    """Timed frequencies at 0 and 200 nA, and the 1,000-clock counts they give.

    The two runs are independent single-thread ngspice runs, so they go at once.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda job: _level_rate(code, *job), ((0, LOW), (FULL_SCALE, HIGH)))
    (f_low, steps_low), (f_high, steps_high) = low, high
    return {
        "code": code,
        "f_low": f_low,
        "f_high": f_high,
        "span": f_high - f_low,
        "n_low": counted(f_low, steps_low),
        "n_high": counted(f_high, steps_high),
    }


def production_trim():
    """Counts at code 0, the computed code, then its neighbours towards the target; the nearest is kept.

    Every decision is taken from 1,000-clock counts, which the bench derives from the
    timed ring period; edge timing itself is only reported.
    """
    from gorcdc.counting import span_from_counts
    from gorcdc.trim import search

    results = {}

    def counted_span(code):
        result = measure_code(code)
        result["counted"] = span_from_counts(result["n_low"], result["n_high"], TRIM_CLOCKS, F_CLK)
        results[code] = result
        return result["counted"]

    computed, span0, _, chosen = search(counted_span, SPAN_TARGET)
    return {"code0": results[0], "span0": span0, "computed": computed, "results": results,
            "chosen": results[chosen]}


def print_trim(trim):
    """The trim's figures; the trim register resets to code 0, so code 0 gives the untrimmed span."""
    best, untrimmed = trim["chosen"], trim["code0"]
    print(f"span_code0_counted_khz = {trim['span0'] / 1e3:.3f}")
    print(f"code = {best['code']}")
    print(f"code_computed = {trim['computed']}")
    print(f"span_counted_khz = {best['counted'] / 1e3:.3f}")
    print(f"span_khz = {best['span'] / 1e3:.3f}")
    print(f"f_low_khz = {best['f_low'] / 1e3:.3f}")
    print(f"f_high_khz = {best['f_high'] / 1e3:.3f}")
    print(f"span_untrimmed_khz = {untrimmed['span'] / 1e3:.3f}")
    print(f"converged = {int(abs(best['counted'] / SPAN_TARGET - 1) <= CONVERGED_WITHIN)}")

"""Generates the datasheet's plots in doc/plots/ from one sign-off run; python3 doc/plots.py [BUILD]."""

import csv
import io
import math
import os
import re
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from gorcdc import MeasurementError
from gorcdc.model import Model
from gorcdc.spectrum import sndr_sfdr, window
from gorcdc.waveform import check_reaches, echoed, read_wrdata
from spectrum import AMPLITUDE, OFFSET, SETTLING_WORDS, TONE, WORDS  # the spectrum bench's tone

BUILD = ROOT / "build" / "signoff" / "gorcdc"
PLOTS = ROOT / "doc" / "plots"
LIMITS = (ROOT / "signoff" / "gorcdc.limits.toml", ROOT / "signoff" / "gorcdc.toml")

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:green"}
SENSORS = ("1p", "20p")

# model bench
MODEL_CODE = 15
CURRENTS_NA = (0, 50, 100, 150, 200)

# spectrum bench, its tone and words
SPECTRUM_CORNERS = ("ss_cold", "ss_hot")
RATE = 8000.0
BAND = 2000.0

# startup deck
T_EN = 1e-6
T_STOP = {"startup_warm": 20e-6, "startup_cold": 100e-6}


class PlotError(Exception):
    pass


# Inputs

def text_of(path):
    try:
        return path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None


def printed(path, name):
    try:
        return echoed(text_of(path), name)
    except MeasurementError as error:
        raise PlotError(f"{path}: {error}") from None


def limits():
    """Limits of the rows drawn, from the locked limits and the project's own rows."""
    rows = {}
    for path in LIMITS:
        try:
            document = tomllib.loads(text_of(path))
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
        rows.update({spec["name"]: spec for spec in document.get("spec", [])})
    needed = {"span": ("min", "max"), "startup": ("max",), "trim_code_centred": ("min", "max"),
              "model_agreement": ("max",)}
    for name, keys in needed.items():
        if name not in rows or any(key not in rows[name] for key in keys):
            raise PlotError(f"no limit {'/'.join(keys)} for row {name} in {', '.join(map(str, LIMITS))}")
    return rows


def read_values(build, wanted):
    """values.csv as {(row, where): value}, for the rows named in wanted."""
    path = build / "spec" / "values.csv"
    lines = text_of(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if not header or not {"row", "where", "value"} <= set(header):
        raise PlotError(f"{path}: header {header!r} lacks row, where and value")
    column = {name: header.index(name) for name in ("row", "where", "value")}
    values = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        row, where = fields[column["row"]], fields[column["where"]]
        if row not in wanted:
            continue
        try:
            value = float(fields[column["value"]])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {row} at {where} is {fields[column['value']]!r}, not a number")
        if (row, where) in values:
            raise PlotError(f"{path}:{number}: {row} at {where} appears twice")
        values[row, where] = value

    missing = [f"{row} at {corner}" for row in wanted for corner in CORNERS
               if (row, corner) not in values]
    if missing:
        raise PlotError(f"{path}: no figure for {', '.join(missing)}")
    return values


def read_model(build):
    """f_channel and f_model in kHz at each corner, as arrays over CURRENTS_NA."""
    result = {}
    for corner in CORNERS:
        log = build / "spec" / "model" / corner / "command.log"
        channel = [printed(log, f"f_channel_{current}n_khz") for current in CURRENTS_NA]
        model = [printed(log, f"f_model_{current}n_khz") for current in CURRENTS_NA]
        result[corner] = np.array(channel), np.array(model)
    return result


def read_startup(build):
    """phi0 over vdd against time after en, and the printed start times, for every record kept."""
    warm, cold = {}, {}
    for corner in CORNERS:
        for sensor in SENSORS:
            folder = build / "spec" / "startup" / f"{corner}_csensor_{sensor}"
            deck = folder / "run.sp"
            found = re.findall(r"^\.param vdd=(\S+)\s*$", text_of(deck), re.M)
            try:
                vdd = float(found[0]) if len(set(found)) == 1 else math.nan
            except ValueError:
                vdd = math.nan
            if not (math.isfinite(vdd) and vdd > 0):
                raise PlotError(f"{deck}: expected '.param vdd=' lines that agree on a positive supply, "
                                f"found {found}")

            records = [("startup_warm", "start_us", warm)]
            # the deck runs the cold start with the 20 pF sensor only
            if sensor == "20p":
                records.append(("startup_cold", "cold_start_us", cold))
            for name, figure, into in records:
                path = folder / name
                try:
                    wave = read_wrdata(path, names=["v(xchan.phi0)"])
                except MeasurementError as error:
                    raise PlotError(str(error)) from None
                try:
                    check_reaches(wave["time"], T_STOP[name])
                except MeasurementError as error:
                    raise PlotError(f"{path}: {error}") from None
                into[corner, sensor] = ((wave["time"] - T_EN) * 1e6, wave["v(xchan.phi0)"] / vdd,
                                        printed(folder / "post.log", figure))
    return warm, cold


class KeptModel(Model):
    """The run's own compiled spectrum testbench. We rerun it rather than recompile, so that
    later edits of the model or the RTL cannot change what is drawn."""

    def __init__(self, folder, program):
        if not program.is_file():
            raise PlotError(f"{program}: no such file")
        self.folder = Path(folder)
        self.programs = {"spectrum": program.resolve()}


def rerun_spectrum(build, corner):
    """The spectrum bench's words at a corner, rerun from its kept parameters and testbench,
    as the power of each FFT bin relative to the tone's largest bin."""
    folder = build / "spec" / "spectrum" / corner
    log = folder / "command.log"
    code = printed(log, "code")
    if code != int(code):
        raise PlotError(f"{log}: code = {code} is not a whole number")
    params = folder / "spectrum.params"
    if not params.is_file():
        raise PlotError(f"{params}: no such file")

    with tempfile.TemporaryDirectory(prefix="gorcdc_plots_") as scratch:
        model = KeptModel(scratch, folder / "spectrum_tb.vvp")
        try:
            words = model.spectrum_words(params, int(code), SETTLING_WORDS + WORDS, offset=OFFSET,
                                         amplitude=AMPLITUDE, tone_hz=TONE)
            result = sndr_sfdr(words, fs=RATE, band=BAND, tone_hz=TONE, settle=SETTLING_WORDS)
        except MeasurementError as error:
            raise PlotError(f"{folder}: rerun of the kept model failed: {error}") from None

    # the bench printed both to 0.01 dB, so anything further off is some other spectrum
    sndr, sfdr = printed(log, "sndr_db"), printed(log, "sfdr_db")
    if abs(result.sndr_db - sndr) > 0.0051 or abs(result.sfdr_db - sfdr) > 0.0051:
        raise PlotError(
            f"{folder}: the rerun gives SNDR {result.sndr_db:.2f} dB and SFDR {result.sfdr_db:.2f} dB "
            f"where the run printed {sndr:.2f} and {sfdr:.2f}, so it is not the run's spectrum")

    settled = words[SETTLING_WORDS:].astype(float)
    power = np.abs(np.fft.rfft((settled - settled.mean()) * window(settled.size))) ** 2
    frequency = np.arange(power.size) * RATE / settled.size
    level = 10 * np.log10(np.maximum(power / power.max(), 1e-30))
    return frequency[1:], level[1:], sndr, sfdr, int(code)


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def save(figure, name, build):
    """Write through a temporary file, so that a failed write never leaves a cut PNG."""
    from PIL import Image, PngImagePlugin

    PLOTS.mkdir(parents=True, exist_ok=True)
    target = PLOTS / name
    partial = target.with_suffix(".partial.png")
    figure.tight_layout()
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=100)

    # a 256-colour palette keeps each plot near a third of matplotlib's RGBA size
    metadata = PngImagePlugin.PngInfo()
    metadata.add_text("Software", "doc/plots.py")
    metadata.add_text("Source", str(build))
    metadata.add_text("Description", f"Generated by doc/plots.py from the sign-off run in {build}")
    image = Image.open(drawn).convert("RGB").quantize(colors=256)
    image.save(partial, pnginfo=metadata, optimize=True)
    os.replace(partial, target)
    pyplot().close(figure)
    print(f"{target.relative_to(ROOT)}: {target.stat().st_size / 1e3:.1f} kB")


def plot_model(frequencies, rows, build):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 3.5))
    currents = np.array(CURRENTS_NA)
    for corner in CORNERS:
        channel, model = frequencies[corner]
        colour = COLOURS[corner]
        left.plot(currents, channel, "o", color=colour, markerfacecolor="none")
        left.plot(currents, model, "-", color=colour, linewidth=1)
        right.plot(currents, 100 * (model / channel - 1), "o-", color=colour, linewidth=1, label=corner)
    left.set_xlabel("Input current (nA)")
    left.set_ylabel("Ring frequency (kHz)")
    left.set_title(f"f at code {MODEL_CODE}", fontsize=10)
    left.legend(handles=[plt.Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none"),
                         plt.Line2D([], [], color="grey")],
                labels=["transistors", "model"], fontsize=7, loc="upper left")
    right.axhline(0, color="grey", linewidth=0.5)
    right.set_xlabel("Input current (nA)")
    right.set_ylabel("Model over transistors - 1 (%)")
    right.set_title(f"limit \u00b1{rows['model_agreement']['max']:g}%", fontsize=10)
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.set_xticks(currents)
        axes.grid(linewidth=0.3)
    save(figure, "model_frequency.png", build)


def plot_spectrum(spectra, build):
    plt = pyplot()
    figure, panels = plt.subplots(1, len(SPECTRUM_CORNERS), figsize=(6, 3.5), sharey=True)
    for axes, corner in zip(panels, SPECTRUM_CORNERS):
        frequency, level, sndr, sfdr, code = spectra[corner]
        axes.plot(frequency / 1e3, level, color=COLOURS[corner], linewidth=0.5)
        axes.axvline(BAND / 1e3, color="grey", linestyle="--", linewidth=0.8)
        axes.set_title(f"{corner}, code {code}\nSNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dB", fontsize=8)
        axes.set_xlabel("Frequency (kHz)")
        axes.set_xlim(0, RATE / 2e3)
        axes.set_ylim(-150, 5)
        axes.grid(linewidth=0.3)
    panels[0].set_ylabel("Power relative to the tone (dB)")
    save(figure, "spectrum.png", build)


def plot_trim(values, rows, build):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 3.5), gridspec_kw={"width_ratios": [3, 2]})
    places = np.arange(len(CORNERS))
    untrimmed = [values["untrimmed_span", corner] for corner in CORNERS]
    trimmed = [values["span", corner] for corner in CORNERS]
    codes = [values["trim_code", corner] for corner in CORNERS]

    low, high = rows["span"]["min"], rows["span"]["max"]
    left.axhspan(low, high, color="tab:green", alpha=0.2, label=f"limit {low:g} to {high:g}")
    left.bar(places - 0.2, untrimmed, 0.4, color="lightgrey", edgecolor="black", label="code 0")
    left.bar(places + 0.2, trimmed, 0.4, color="tab:blue", label="trimmed")
    left.set_ylim(250, 450)
    left.set_ylabel("Span f(200 nA) - f(0) (kHz)")
    left.legend(fontsize=7, loc="upper left")

    low, high = rows["trim_code_centred"]["min"], rows["trim_code_centred"]["max"]
    right.axhspan(low, high, color="tab:green", alpha=0.2, label=f"tt row {low:g} to {high:g}")
    right.bar(places, codes, 0.5, color="tab:blue")
    for place, code in zip(places, codes):
        right.text(place, code + 0.5, f"{code:.0f}", ha="center", fontsize=8)
    right.set_ylim(0, 31)
    right.set_ylabel("Trim code found")
    right.legend(fontsize=7, loc="upper left")

    for axes in (left, right):
        axes.set_xticks(places, CORNERS, fontsize=8)
    save(figure, "trim.png", build)


def plot_startup(records, name, title, stop, limit_us, build):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.set_title(title, fontsize=9)
    labels = []
    for position, ((corner, sensor), (time_us, phi0, start_us)) in enumerate(records.items()):
        offset = 1.3 * (len(records) - 1 - position)
        axes.plot(time_us, phi0 + offset, color=COLOURS[corner], linewidth=0.5)
        axes.plot([start_us], [offset + 1.1], "v", color=COLOURS[corner], markersize=4)
        labels.append((offset + 0.5, f"{corner} {sensor.replace('p', ' pF')}"))
    if limit_us is not None:
        axes.axvline(limit_us, color="tab:red", linestyle="--", linewidth=1)
        axes.text(limit_us, 1.3 * len(records) - 0.1, f"limit {limit_us:g} us ", color="tab:red",
                  fontsize=7, ha="right", va="bottom")
    axes.axvline(0, color="grey", linewidth=0.5)
    axes.set_yticks([place for place, _ in labels], [text for _, text in labels], fontsize=7)
    right = max((stop - T_EN) * 1e6, limit_us or 0)
    axes.set_xlim(-T_EN * 1e6, 1.02 * right)
    axes.set_ylim(-0.2, 1.3 * len(records))
    axes.set_xlabel("Time after en (us)")
    axes.set_ylabel("phi0 / vdd")
    save(figure, name, build)


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD
    if len(sys.argv) > 2:
        sys.exit("usage: python3 doc/plots.py [BUILD]")
    build = build.resolve()
    try:
        if not (build / "spec").is_dir():
            raise PlotError(f"{build}: not a sign-off run folder (no spec/ in it)")

        # read and check every input before anything is drawn
        rows = limits()
        values = read_values(build, ("span", "untrimmed_span", "trim_code"))
        frequencies = read_model(build)
        warm, cold = read_startup(build)
        with ThreadPoolExecutor(2) as pool:
            spectra = dict(zip(SPECTRUM_CORNERS,
                               pool.map(lambda corner: rerun_spectrum(build, corner), SPECTRUM_CORNERS)))

        plot_model(frequencies, rows, build)
        plot_spectrum(spectra, build)
        plot_trim(values, rows, build)
        plot_startup(warm, "startup_warm.png", "en rising at 0 nA (\u25bc settled within 2%)",
                     T_STOP["startup_warm"], rows["startup"]["max"], build)
        plot_startup(cold, "startup_cold.png", "iref and en rising together (\u25bc settled within 2%)",
                     T_STOP["startup_cold"], None, build)
    except PlotError as error:
        sys.exit(f"doc/plots.py: {error}")


if __name__ == "__main__":
    main()

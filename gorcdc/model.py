"""Runs of the real-number channel model (model/gorcdc_model.sv) with the decimator in Icarus."""

import atexit
from dataclasses import dataclass
import math
import numbers
import os
from pathlib import Path
import shutil
import subprocess
import tempfile

import numpy as np

from gorcdc import MeasurementError, real_number
from gorcdc.counting import CountingError, span_from_counts
from gorcdc.trim import CODES, MAX_WALK, TrimError, search

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "gorcdc_model.sv", ROOT / "rtl" / "decimator.sv")
BENCHES = {"count": "model_tb", "spectrum": "spectrum_tb"}

F_CLK = 1e6              # clock of both testbenches
COUNT_WRAP = 1 << 16     # the decimator's count is 16 bits
SCALARS = ("conveyor_gain", "conveyor_offset", "mirror_center", "mirror_slope", "charge",
           "dead_time", "current_noise", "jitter", "start_delay", "seed")

# production trim, as benches/channel_sim.py runs it on the transistor channel
SPAN_TARGET = 400e3
FULL_SCALE = 200e-9
TRIM_CLOCKS = 1000


class ModelError(MeasurementError):
    pass


@dataclass(frozen=True)
class CountResult:
    steps: int               # decimator count over the window, unwrapped
    phase_steps: float       # model phase advance over the same window
    frequency_hz: float      # mean ring frequency over the window
    three_high_clocks: int   # clocks whose sample was a three-high pattern
    pattern_changes: int     # clocks whose sample differed from the one before
    last_pattern: int


@dataclass(frozen=True)
class ModelTrim:
    code: int                # chosen code
    span_hz: float           # its counted span f(200 nA) - f(0)
    computed: int            # code computed from the counts at code 0
    span0_hz: float          # counted span at code 0
    spans: dict              # counted span of every code tried after code 0


# Parameter file

def _finite(value, label):
    return real_number(value, label, ModelError)

def write_params(path, params):
    """Write params (the scalar names and alpha, a list of 32 gains) as 'name value' lines."""
    names = set(params)
    missing = (set(SCALARS) | {"alpha"}) - names
    unknown = names - set(SCALARS) - {"alpha"}
    if missing or unknown:
        raise ModelError(f"model parameters missing {sorted(missing)}, unknown {sorted(unknown)}")
    alpha = list(params["alpha"])
    if len(alpha) != CODES:
        raise ModelError(f"alpha needs {CODES} gains, got {len(alpha)}")
    seed = params["seed"]
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not -2**31 <= seed < 2**31:
        raise ModelError(f"seed must be a 32-bit integer, got {seed!r}")

    lines = []
    for name in SCALARS:
        if name == "seed":
            lines.append(f"seed {int(seed)}")
        else:
            lines.append(f"{name} {_finite(params[name], name)!r}")
    lines += [f"alpha_{code} {_finite(gain, f'alpha_{code}')!r}" for code, gain in enumerate(alpha)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameters of a file written by write_params, in the same form."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] in values:
            raise ModelError(f"{path} line {number} is not a new 'name value': {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path} line {number}: {fields[1]!r} is not a number") from None
    params = {name: values.pop(name, None) for name in SCALARS}
    params["alpha"] = [values.pop(f"alpha_{code}", None) for code in range(CODES)]
    if values or None in params.values() or None in params["alpha"]:
        raise ModelError(f"{path} does not hold exactly the model parameters")
    if params["seed"] != int(params["seed"]):
        raise ModelError(f"seed in {path} is not an integer")
    params["seed"] = int(params["seed"])
    return params


# Icarus runs

def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise ModelError(f"trim code must be an integer 0 to {CODES - 1}, got {code!r}")
    return int(code)


def _whole(value, label, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < minimum:
        raise ModelError(f"{label} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _printed(stdout, names):
    """Values of 'name = value' lines; every name exactly once."""
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in names:
            if name in found:
                raise ModelError(f"{name} printed twice")
            found[name] = value.strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"model run printed no {', '.join(missing)}")
    return found


def _integer(text, label):
    try:
        return int(text)
    except ValueError:
        raise ModelError(f"{label} = {text!r} is not an integer") from None


def _real(text, label):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{label} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{label} = {text!r} is not finite")
    return value


def parse_count(stdout, clocks):
    """The CountResult printed by the count testbench over a window of clocks clocks."""
    names = ("steps", "phase_steps", "frequency_hz", "three_high_clocks", "pattern_changes",
             "last_pattern", "error")
    printed = _printed(stdout, names)
    if _integer(printed["error"], "error") != 0:
        raise ModelError("the decimator flagged an illegal pattern")
    wrapped = _integer(printed["steps"], "steps")
    phase_steps = _real(printed["phase_steps"], "phase_steps")
    try:
        last_pattern = int(printed["last_pattern"], 2)
    except ValueError:
        raise ModelError(f"last_pattern = {printed['last_pattern']!r} is not binary") from None

    # The count wraps at 16 bits, so we take the unwrapping nearest the model's own phase.
    # The decimator reads each end to within a step, so 2 steps or more apart means it
    # missed steps (5 or more a clock, or none).
    steps = wrapped + COUNT_WRAP * round((phase_steps - wrapped) / COUNT_WRAP)
    if abs(steps - phase_steps) >= 2:
        raise ModelError(f"decimator counted {steps} steps while the model ran "
                         f"{phase_steps:.3f}, {phase_steps / clocks:.3f} a clock")
    return CountResult(steps=steps, phase_steps=phase_steps,
                       frequency_hz=_real(printed["frequency_hz"], "frequency_hz"),
                       three_high_clocks=_integer(printed["three_high_clocks"], "three_high_clocks"),
                       pattern_changes=_integer(printed["pattern_changes"], "pattern_changes"),
                       last_pattern=last_pattern)


class Model:
    """Both testbenches compiled once into folder; every run gets its own subfolder there."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.programs = {}
        for kind, top in BENCHES.items():
            program = self.folder / f"{top}.vvp"
            command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program),
                       *map(str, SOURCES), str(ROOT / "model" / f"{top}.sv")]
            try:
                result = subprocess.run(command, capture_output=True, text=True)
            except FileNotFoundError:
                raise ModelError("iverilog is not installed") from None
            if result.returncode != 0:
                raise ModelError(f"iverilog failed on {top}:\n{result.stderr.strip()}")
            self.programs[kind] = program

    def _run(self, kind, params, arguments, workdir):
        # params is a dict, or the path of a file that write_params wrote
        if isinstance(params, (str, os.PathLike)):
            params_file = Path(params).resolve()
            if not params_file.is_file():
                raise ModelError(f"no parameter file {params_file}")
        else:
            params_file = workdir / "params.txt"
            write_params(params_file, params)
        command = ["vvp", "-n", str(self.programs[kind]), f"+params={params_file}",
                   *(f"+{name}={value}" for name, value in arguments.items())]
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
        except FileNotFoundError:
            raise ModelError("vvp is not installed") from None
        if result.returncode != 0:
            text = (result.stdout + result.stderr).strip().splitlines()
            raise ModelError(f"{BENCHES[kind]} exited with {result.returncode}: " + " | ".join(text[-4:]))
        return result.stdout

    def run_count(self, params, code, iin, clocks, settle=20, enable=True):
        """Count the ring at a constant input over clocks clocks, settle clocks after en rises."""
        arguments = {"code": _code(code), "iin": repr(_finite(iin, "iin")),
                     "clocks": _whole(clocks, "clocks", 1), "settle": _whole(settle, "settle", 0),
                     "enable": int(bool(enable))}
        with tempfile.TemporaryDirectory(dir=self.folder) as workdir:
            stdout = self._run("count", params, arguments, Path(workdir))
        return parse_count(stdout, clocks)

    def count(self, params, code, iin, clocks, settle=20):
        result = self.run_count(params, code, iin, clocks, settle)
        return result.steps, result.frequency_hz

    def spectrum_words(self, params, code, words, offset=100e-9, amplitude=100e-9, tone_hz=490.0):
        """The first words valid data words on a sine input, settling words included."""
        words = _whole(words, "words", 1)
        arguments = {"code": _code(code), "words": words, "out": "words.txt",
                     "offset": repr(_finite(offset, "offset")),
                     "amplitude": repr(_finite(amplitude, "amplitude")),
                     "tone": repr(_finite(tone_hz, "tone_hz"))}
        with tempfile.TemporaryDirectory(dir=self.folder) as workdir:
            stdout = self._run("spectrum", params, arguments, Path(workdir))
            lines = (Path(workdir) / "words.txt").read_text().split()

        printed = _printed(stdout, ("words", "error"))
        if _integer(printed["error"], "error") != 0:
            raise ModelError("the decimator flagged an illegal pattern")
        if _integer(printed["words"], "words") != words or len(lines) != words:
            raise ModelError(f"asked for {words} words, the run wrote {len(lines)}")
        return np.array([_integer(line, "data word") for line in lines], dtype=np.int64)

    def trim(self, params, target_hz=SPAN_TARGET, full_scale=FULL_SCALE, clocks=TRIM_CLOCKS,
             walk=MAX_WALK):
        """Production trim of the model from counts, as the transistor channel is trimmed."""
        def counted_span(code):
            low, _ = self.count(params, code, 0.0, clocks)
            high, _ = self.count(params, code, full_scale, clocks)
            return span_from_counts(low, high, clocks, F_CLK)

        try:
            computed, span0, spans, chosen = search(counted_span, target_hz, walk)
        except (CountingError, TrimError) as error:
            raise ModelError(f"model trim failed: {error}") from None
        return ModelTrim(code=chosen, span_hz=spans[chosen], computed=computed, span0_hz=span0,
                         spans=dict(sorted(spans.items())))


# One compiled model a folder for the module-level calls; None is a temporary folder.
_models = {}


def model_in(folder=None):
    if folder is None:
        if None not in _models:
            temporary = tempfile.mkdtemp(prefix="gorcdc_model_")
            atexit.register(shutil.rmtree, temporary, ignore_errors=True)
            _models[None] = Model(temporary)
        return _models[None]
    key = Path(folder).resolve()
    if key not in _models:
        _models[key] = Model(key)
    return _models[key]


def count(params, code, iin, clocks, settle=20, folder=None):
    """(steps, frequency_hz) over clocks clocks at a constant input iin (A)."""
    return model_in(folder).count(params, code, iin, clocks, settle)


def spectrum_words(params, code, words, offset=100e-9, amplitude=100e-9, tone_hz=490.0,
                   folder=None):
    return model_in(folder).spectrum_words(params, code, words, offset, amplitude, tone_hz)


def model_trim(params, target_hz=SPAN_TARGET, full_scale=FULL_SCALE, clocks=TRIM_CLOCKS,
               walk=MAX_WALK, folder=None):
    return model_in(folder).trim(params, target_hz, full_scale, clocks, walk)

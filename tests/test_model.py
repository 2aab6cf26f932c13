import math
import subprocess

import numpy as np
import pytest

from gorcdc import MeasurementError
from gorcdc.model import (CODES, F_CLK, Model, ModelError, count, parse_count, read_params,
                          write_params)
from gorcdc.spectrum import sndr_sfdr
from gorcdc.trim import gain_ratio

# a channel near the typical one: code 0 spans about 300 kHz, code 15 about 400 kHz
ALPHA_0 = 0.79


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    # no skip: a machine without Icarus fails here
    return Model(tmp_path_factory.mktemp("model"))


def channel(**changes):
    params = {
        "conveyor_gain": 0.9995, "conveyor_offset": 201e-9,
        "alpha": [ALPHA_0 * gain_ratio(code) for code in range(CODES)],
        "mirror_center": 300e-9, "mirror_slope": -2e3,
        "charge": 105e-15, "dead_time": 1.5e-9,
        "current_noise": 0.0, "jitter": 0.0, "start_delay": 5e-6, "seed": 11,
    }
    params.update(changes)
    return params


def law(params, code, iin):
    conveyed = params["conveyor_gain"] * iin + params["conveyor_offset"]
    cell = params["alpha"][code] * conveyed * (
        1 + params["mirror_slope"] * (conveyed - params["mirror_center"]))
    return cell / (5 * (params["charge"] + cell * params["dead_time"]))


# Parameter file

def test_params_round_trip(tmp_path):
    params = channel()
    write_params(tmp_path / "params.txt", params)
    assert read_params(tmp_path / "params.txt") == params
    text = (tmp_path / "params.txt").read_text().splitlines()
    assert text[0] == "conveyor_gain 0.9995"
    assert "seed 11" in text and "alpha_31 " + repr(params["alpha"][31]) in text


@pytest.mark.parametrize("changes", [
    {"charge": float("nan")}, {"dead_time": float("inf")}, {"seed": 1.5},
    {"alpha": [1.0] * 31}, {"extra": 1.0},
])
def test_write_params_refuses(tmp_path, changes):
    with pytest.raises(ModelError):
        write_params(tmp_path / "params.txt", channel(**changes))


# Icarus runs

@pytest.mark.parametrize("iin", [0.0, 200e-9])
def test_frequency_follows_law(model, iin):
    params = channel()
    result = model.run_count(params, 15, iin, 1000)
    expected = law(params, 15, iin)
    assert result.frequency_hz == pytest.approx(expected, rel=1e-6)
    assert abs(result.steps - 5 * expected * 1000 / F_CLK) < 2
    assert model.count(params, 15, iin, 1000) == (result.steps, result.frequency_hz)


def test_parameter_file_in_place_of_a_dict(model, tmp_path):
    path = tmp_path / "params.txt"
    write_params(path, channel())
    expected = model.count(channel(), 15, 100e-9, 300)
    assert model.count(path, 15, 100e-9, 300) == expected
    assert count(str(path), 15, 100e-9, 300, folder=model.folder) == expected
    with pytest.raises(ModelError):
        model.count(tmp_path / "missing.txt", 15, 100e-9, 300)


def test_no_dead_time_gives_no_three_high(model):
    result = model.run_count(channel(dead_time=0.0), 15, 100e-9, 1000)
    assert result.three_high_clocks == 0
    assert result.pattern_changes > 900


def test_long_dead_time_gives_three_high_at_its_share(model):
    # 220 ns ramp and 150 ns dead time at 201 nA: 2.7 steps a clock, a share of 0.405
    params = channel(alpha=[1.0] * CODES, mirror_slope=0.0, conveyor_gain=1.0,
                     charge=201e-9 * 220e-9, dead_time=150e-9)
    result = model.run_count(params, 0, 0.0, 2000)
    assert result.frequency_hz == pytest.approx(law(params, 0, 0.0), rel=1e-6)
    assert result.three_high_clocks / 2000 == pytest.approx(150 / 370, abs=0.02)


def test_en_low_freezes_the_ring(model):
    result = model.run_count(channel(), 15, 200e-9, 200, enable=False)
    assert result.steps == 0
    assert result.phase_steps == 0
    assert result.frequency_hz == 0
    assert result.pattern_changes == 0
    assert result.last_pattern == 0b00101


def test_a_late_ring_is_counted_from_its_first_step(model):
    # The ring starts 30 us after en, inside the counted window. The decimator holds its count
    # until the pattern leaves the preset, so count and model phase agree; a decimator that
    # counted the frozen preset would read it as 5 steps a clock, which the runner catches.
    late = channel(start_delay=30e-6)
    result = model.run_count(late, 15, 0.0, 100, settle=12)
    assert 0 < result.phase_steps < 5 * law(late, 15, 0.0) * 100 / F_CLK
    assert abs(result.steps - result.phase_steps) < 1
    settled = model.run_count(late, 15, 0.0, 100, settle=40)
    assert settled.frequency_hz == pytest.approx(law(late, 15, 0.0), rel=1e-6)


def test_seed_fixes_the_noise(model):
    noisy = channel(current_noise=5e-12, jitter=20e-12)
    first = model.run_count(noisy, 15, 100e-9, 1000)
    again = model.run_count(noisy, 15, 100e-9, 1000)
    other = model.run_count(dict(noisy, seed=12), 15, 100e-9, 1000)
    assert first == again
    assert other.phase_steps != first.phase_steps
    assert first.frequency_hz == pytest.approx(law(noisy, 15, 100e-9), rel=1e-3)


def test_words_at_constant_input(model):
    params = channel()
    words = model.spectrum_words(params, 15, 20, offset=50e-9, amplitude=0.0)
    assert words.shape == (20,)
    steady = 15625 * 5 * law(params, 15, 50e-9) / F_CLK
    assert words.mean() == pytest.approx(steady, abs=1)
    assert abs(words - steady).max() < 10


def test_model_trim_on_the_design_law(model):
    trim = model.trim(channel())
    assert trim.computed == trim.code
    assert 392e3 <= trim.span_hz <= 408e3
    assert 250e3 < trim.span0_hz < 350e3


def test_model_trim_walks_past_a_short_law(model):
    # a mirror whose gain rises as the 0.9th power of its design law leaves the computed code
    # two codes short, so the trim walks up one code at a time
    params = channel(alpha=[ALPHA_0 * gain_ratio(code) ** 0.9 for code in range(CODES)])
    trim = model.trim(params)
    assert list(trim.spans) == list(range(trim.computed, trim.computed + len(trim.spans)))
    assert trim.code == trim.computed + 2
    assert 392e3 <= trim.span_hz <= 408e3
    spans = sorted(trim.spans.values())
    assert spans[0] < 400e3 <= spans[-1]


def test_too_fast_a_ring_is_caught(model):
    # 13.7 steps a clock, which the decimator reads modulo 5
    with pytest.raises(ModelError, match="a clock"):
        model.run_count(channel(charge=40e-15), 31, 200e-9, 100)


@pytest.mark.parametrize("edit", ["drop charge", "drop alpha_7", "garble dead_time", "repeat seed"])
def test_bad_parameter_file_stops_the_run(model, tmp_path, edit):
    path = tmp_path / "params.txt"
    write_params(path, channel())
    action, name = edit.split()
    lines = path.read_text().splitlines()
    line = next(line for line in lines if line.split()[0] == name)
    if action == "drop":
        lines.remove(line)
    elif action == "garble":
        lines[lines.index(line)] = f"{name} 1.5e-9ns"
    else:
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")

    result = subprocess.run(["vvp", "-n", str(model.programs["count"]), f"+params={path}",
                             "+code=15", "+iin=0", "+clocks=10"], capture_output=True, text=True)
    assert result.returncode != 0
    assert name in result.stdout + result.stderr
    assert "steps = " not in result.stdout


def test_missing_parameter_fails_the_runner(model):
    params = channel()
    del params["jitter"]
    with pytest.raises(MeasurementError):
        model.count(params, 15, 0.0, 10)


# Spectrum

SETTLE = 8
OFFSET = AMPLITUDE = 100e-9


def sinc2(frequency):
    x = math.pi * frequency * 125 / F_CLK
    return (math.sin(x) / (125 * math.sin(x / 125))) ** 2


@pytest.fixture(scope="module")
def quiet_spectrum(model):
    return sndr_sfdr(model.spectrum_words(channel(), 15, 4096 + SETTLE), settle=SETTLE)


def test_second_harmonic_follows_the_law(quiet_spectrum):
    # harmonics of the law's frequency over one period of the tone, through the sinc2
    angle = 2 * np.pi * np.arange(4096) / 4096
    lines = np.abs(np.fft.rfft(law(channel(), 15, OFFSET + AMPLITUDE * np.sin(angle))))
    expected = 20 * math.log10(lines[2] / lines[1] * sinc2(980) / sinc2(490))
    assert quiet_spectrum.hd2_db == pytest.approx(expected, abs=0.3)
    assert quiet_spectrum.sfdr_db == pytest.approx(-expected, abs=0.5)


def test_current_noise_sets_the_sndr(model, quiet_spectrum):
    density = 5e-12
    noisy = sndr_sfdr(model.spectrum_words(channel(current_noise=density), 15, 4096 + SETTLE),
                      settle=SETTLE)
    # white noise in 2 kHz, shaped by the sinc2 like the tone is
    shaping = np.mean([sinc2(f) ** 2 for f in np.linspace(1, 2000, 400)]) / sinc2(490) ** 2
    noise = density ** 2 * 2000 * shaping / (AMPLITUDE ** 2 / 2)
    expected = -10 * math.log10(noise + 10 ** (-quiet_spectrum.sndr_db / 10))
    assert noisy.sndr_db == pytest.approx(expected, abs=0.5)


# Parsing

PRINTED = """steps = 3953
phase_steps = 3952.695755873
frequency_hz = 7.905391512e+05
three_high_clocks = 7
pattern_changes = 1000
last_pattern = 01010
error = 0
"""


def test_parse_count():
    result = parse_count(PRINTED, 1000)
    assert result.steps == 3953 and result.last_pattern == 0b01010
    assert result.frequency_hz == 790539.1512


def test_parse_count_unwraps_the_16_bit_count():
    text = PRINTED.replace("steps = 3953", "steps = 4").replace("3952.695755873", "65539.5")
    assert parse_count(text, 20000).steps == 65540


@pytest.mark.parametrize("old, new", [
    ("frequency_hz = 7.905391512e+05\n", ""),
    ("7.905391512e+05", "nan"),
    ("7.905391512e+05", "inf"),
    ("3952.695755873", "-nan"),
    ("steps = 3953", "steps = x"),
    ("error = 0", "error = 1"),
    ("steps = 3953", "steps = 3956"),
    ("pattern_changes = 1000\n", "pattern_changes = 1000\npattern_changes = 1000\n"),
])
def test_parse_count_is_strict(old, new):
    with pytest.raises(ModelError):
        parse_count(PRINTED.replace(old, new), 1000)

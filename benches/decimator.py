"""Decimator RTL around the channel model with its own reference, and the reset test, in Icarus."""

import os
import subprocess
from pathlib import Path

from channel_sim import ROOT, BenchError, run_bench
from gorcdc.waveform import echoed

PARAMS = ROOT / "tests" / "cases" / "decimator_model.params"


def simulate(run, name, sources, arguments=()):
    vvp = run / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(vvp)] + list(arguments), cwd=run,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    if result.returncode != 0 or "$finish called" not in log:
        raise BenchError(f"{name} stopped early (exit {result.returncode}), see {name}.log")
    return log


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    rtl = ROOT / "rtl" / "decimator.sv"

    log = simulate(run, "decimator_tb", [ROOT / "tests" / "rtl" / "decimator_tb.sv", rtl,
                                         ROOT / "model" / "gorcdc_model.sv"], [f"+params={PARAMS}"])
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line)
    names = ("failures", "checked_outputs", "model_checks", "words_checked", "three_high_samples",
             "illegal_samples", "count_wraps", "samples")
    figures = {name: echoed(log, name) for name in names}

    log = simulate(run, "decimator_reset_tb", [ROOT / "tests" / "rtl" / "decimator_reset_tb.sv", rtl])
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name in ("unknown_outputs", "reset_clocks", "reset_words"):
        figures[name] = echoed(log, name)

    for name, value in figures.items():
        print(f"{name} = {value:.0f}")


if __name__ == "__main__":
    run_bench("decimator", main)

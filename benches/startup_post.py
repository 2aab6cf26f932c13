"""Start-up time: from en rising to the ring period settling within 2% for good."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gorcdc.startup import start_time
from gorcdc.waveform import read_wrdata

T_EN = 1e-6
T_STOP = {"startup_warm": 20e-6, "startup_cold": 100e-6}


def measure(run, name, vdd):
    wave = read_wrdata(run / name)
    phi = [wave[f"v(xchan.phi{k})"] for k in range(5)]
    return start_time(wave["time"], phi, vdd, T_EN, T_STOP[name]) * 1e6


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        print(f"start_us = {measure(run, 'startup_warm', vdd):.3f}")
        # the deck runs the cold start with the 20 pF sensor only
        if os.environ["SIGNOFF_CSENSOR"] == "20p":
            print(f"cold_start_us = {measure(run, 'startup_cold', vdd):.3f}")
    except Exception as error:
        sys.exit(f"startup_post: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main()

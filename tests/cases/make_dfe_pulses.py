#!/usr/bin/env python3
"""DFE pulses for the logic bench"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE.parent))
from pulses import nyquist_pulse  # noqa: E402
from wasatch import model  # noqa: E402

GENERATOR = "tests/cases/make_dfe_pulses.py"

# sampler gains, offsets, latency and wake of the typical corner's parameter file
THRESHOLD_MV = [1.93293, 1.93294, 1.98432] * 2
TRIM_MV = [2.0, 2.0, 3.0] * 2
OFFSETS_MV = [-1.44345, -1.44795, -1.49055] * 2
LATENCY_UI = 111
WAKE_NS = 35.8537

# A low boost code leaves a large first post-cursor. The error thresholds must stay above the
# detect level of 48 codes on both classes, so h0 is 300 mV for an h1 of 60 mV.
BOOST = 0
CURSORS = {-1: 0.008, 0: 0.300, 1: 0.060, 2: 0.012, 3: -0.005}
FILES = {"dfe_h1_plus.params": 1.0, "dfe_h1_minus.params": -1.0}


def write(folder=HERE):
    paths = []
    for name, sign in FILES.items():
        cursors = {**CURSORS, 1: sign * CURSORS[1]}
        paths.append(model.write_params(pathlib.Path(folder) / name, "tt", {BOOST: nyquist_pulse(cursors)},
                                        model.samplers(THRESHOLD_MV, TRIM_MV, OFFSETS_MV), LATENCY_UI, WAKE_NS,
                                        noise_mv=1.0, jitter_ps=0.8, seed=1, generator=GENERATOR))
    return paths


if __name__ == "__main__":
    for path in write():
        print(f"wrote {path}")

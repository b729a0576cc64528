#!/usr/bin/env python3
# Writes the transfer curves curve_*.csv beside this file, which the Fourier tests read.
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VOLTAGES = np.round(np.arange(-1.0, 1.0025, 0.005), 6)

CURVES = {
    "limiter": 100e-6 * np.sign(VOLTAGES),
    "cubic": 1e-3 * VOLTAGES**3,
    "line": 2e-4 * VOLTAGES + 1e-5,
    "half_wave": 1e-3 * np.maximum(VOLTAGES, 0.0),
}

for name, currents in CURVES.items():
    with open(HERE / f"curve_{name}.csv", "w") as out:
        out.write("# written by tests/cases/make_curves.py\n")
        out.write("voltage,current\n")
        for voltage, current in zip(VOLTAGES, currents):
            out.write(f"{voltage:.6f},{current:.9e}\n")

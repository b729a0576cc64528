#!/usr/bin/env python3
# Phase drift that the lock test reads just past a lock edge, from Adler's equation alone.
import math

import numpy as np
from scipy.integrate import solve_ivp

OUTPUT = 1.2e9
REFERENCE_PERIOD = 3 / OUTPUT


def drift(edge, start, step, settle, measured):
    """Range of the phase, sampled once per reference period over the measured periods, after a
    phase-continuous step from a lock at start to step, all as fractions of the output frequency."""
    lock = 2 * math.pi * edge * OUTPUT
    offset = 2 * math.pi * step * OUTPUT
    samples = REFERENCE_PERIOD * np.arange(settle, settle + measured + 1)
    solution = solve_ivp(lambda time, phase: offset - lock * np.sin(phase), (0, samples[-1]),
                         [math.asin(start / edge)], t_eval=samples, rtol=1e-10, atol=1e-12)
    if not solution.success:
        raise RuntimeError(f"Adler's equation did not integrate: {solution.message}")
    return float(np.degrees(np.ptp(solution.y[0])))


CASES = [
    ("lock bench plan, 10 settling and 8 measured periods", 0.029, 0.025, 0.030, 10, 8),
    ("proof, 12 settling and 16 measured periods", 0.029, 0.025, 0.030, 12, 16),
    ("proof, 3% past the edge", 0.029, 0.025, 0.029 * 1.03, 12, 16),
    ("proof, locked at 97% of the edge", 0.029, 0.029 * 0.90, 0.029 * 0.97, 12, 16),
    ("proof, locked at 99% of the edge", 0.029, 0.029 * 0.95, 0.029 * 0.99, 12, 16),
]

if __name__ == "__main__":
    print("| Case | Edge | From | Step | Drift (degrees) |")
    print("|---|---|---|---|---|")
    for name, edge, start, step, settle, measured in CASES:
        value = drift(edge, start, step, settle, measured)
        print(f"| {name} | {edge:.2%} | {start:.2%} | {step:.3%} | {value:.1f} |")

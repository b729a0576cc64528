#!/usr/bin/env python3
# Phase drift that the lock test reads just past a lock edge, from Adler's equation alone.
import math
import sys

OUTPUT = 1.2e9
REFERENCE_PERIOD = 3 / OUTPUT
TIME_STEP = 1e-13


def drift(edge, start, step, settle, measured):
    """Range of the phase, sampled once per reference period over the measured periods, after a
    phase-continuous step from a lock at start to step, all as fractions of the output frequency."""
    lock = 2 * math.pi * edge * OUTPUT
    offset = 2 * math.pi * step * OUTPUT
    phase = math.asin(start / edge)
    samples = []
    steps_per_period = round(REFERENCE_PERIOD / TIME_STEP)
    for period in range(settle + measured + 1):
        if period >= settle:
            samples.append(math.degrees(phase))
        for _ in range(steps_per_period):
            phase += (offset - lock * math.sin(phase)) * TIME_STEP
    return max(samples) - min(samples)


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
    sys.exit(0)

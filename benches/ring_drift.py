#!/usr/bin/env python3
# Free-running frequency of the ring and clipper at rest at one core current, over supply and temperature.
import sys
from pathlib import Path

from kadlocksizer import corners, runner, sizes
from kadlocksizer import measure

CURRENT = 205e-6
SUPPLIES = (1.62, 1.80, 1.98)
TEMPERATURES = (-40, 27, 125)


def main(process="tt", netlist="build/xschem/ring.spice", folder="build/ring_drift"):
    clipper = sizes.load("design/tripler.toml")["clipper"]
    rows = {}
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            corner = corners.Corner(f"{process}_{vdd:g}_{temp}", process, vdd, temp)
            free = measure.free_running(corner, "sky130A", netlist, clipper, CURRENT, 2e-15,
                                        Path(folder) / corner.name)
            rows[vdd, temp] = free.f0
    reference = rows[1.80, 27]
    print(f"| Supply (V) | " + " | ".join(f"{temp} C" for temp in TEMPERATURES) + " |")
    print("|---|" + "---|" * len(TEMPERATURES))
    for vdd in SUPPLIES:
        cells = [f"{rows[vdd, temp] / 1e9:.4f} GHz ({rows[vdd, temp] / reference - 1:+.1%})" for temp in TEMPERATURES]
        print(f"| {vdd:.2f} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:]))
    except runner.ToolError as error:
        print(f"ring_drift: {error}", file=sys.stderr)
        sys.exit(2)

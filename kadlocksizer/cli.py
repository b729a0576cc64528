import argparse
import sys
from pathlib import Path

from kadlocksizer import sizes as sizes_module
from kadlocksizer.errors import ToolError


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def command_sizes_tcl(args):
    sizes = sizes_module.load(args.sizes, args.kit)
    _write(args.out, sizes_module.tcl_arrays(sizes))


def command_layout(args):
    from kadlocksizer import layout

    sizes = sizes_module.load(args.sizes, args.kit)
    _write(args.out, layout.render(args.cell, sizes, args.kit))


def command_ci_time(args):
    from kadlocksizer import citime

    _write(args.out, citime.table(args.report))


def parser():
    top = argparse.ArgumentParser(prog="kadlocksizer")
    top.add_argument("--kit", default="sky130A")
    commands = top.add_subparsers(dest="command", required=True)

    sizes_tcl = commands.add_parser("sizes-tcl", help="write the sizes as Tcl arrays for xschem")
    sizes_tcl.add_argument("--sizes", default="design/tripler.toml")
    sizes_tcl.add_argument("--out", required=True)
    sizes_tcl.set_defaults(run=command_sizes_tcl)

    layout = commands.add_parser("layout", help="write the Magic Tcl that draws a cell")
    layout.add_argument("cell")
    layout.add_argument("--sizes", default="design/tripler.toml")
    layout.add_argument("--out", required=True)
    layout.set_defaults(run=command_layout)

    ci_time = commands.add_parser("ci-time", help="write each signoff check's seconds as CSV")
    ci_time.add_argument("--report", default="build/signoff/tripler/report.json")
    ci_time.add_argument("--out", default="runs/ci_time.csv")
    ci_time.set_defaults(run=command_ci_time)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except ToolError as error:
        print(f"kadlocksizer: {error}", file=sys.stderr)
        return 2
    return 0

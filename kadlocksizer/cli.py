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


def _say(text):
    print(text, file=sys.stderr, flush=True)


def _front(args):
    from kadlocksizer import evaluate

    targets = evaluate.with_corners(evaluate.load_targets(args.targets), args.corners_file, args.corners)
    if getattr(args, "corner_workers", 0):
        targets["tool.workers"] = args.corner_workers
    return targets, evaluate.front_end(targets, args.clipper_netlist, None if args.stand_in else args.buffer_netlist)


def _measured(args, work):
    from kadlocksizer import evaluate

    targets, front = _front(args)
    return targets, front, evaluate.evaluate(targets, front, args.netlist, work, _say)


def command_evaluate(args):
    from kadlocksizer import evaluate, frontend

    _, front, reports = _measured(args, args.work)
    command = " ".join(["kadlocksizer", *args.argv])
    _write(Path(args.out) / "tool_report.csv", evaluate.report_csv(reports))
    _write(Path(args.out) / "tool_report.md", evaluate.report_markdown(reports, command))
    shortfalls = [report.corner for report in reports if report.shortfall > 0]
    if shortfalls:
        _say(f"kadlocksizer: the predicted band falls short of the margin at {', '.join(shortfalls)}")
    unlocked = [f"{report.corner} at {run.amplitude:g} V" for report in reports for run in report.running
                if not run.locked]
    if unlocked:
        _say(f"kadlocksizer: the ring does not lock at f0 through the harmonic generator at {', '.join(unlocked)}")

    # The stand-in has no reference source.
    if front.buffer_netlist is None:
        return
    misses = {report.corner: frontend.reference_current_miss(report.corner, report.buffer.reference_current)
              for report in reports}
    missed = [corner for corner, line in misses.items() if line]
    for corner in missed:
        _say(misses[corner])
    if missed:
        raise frontend.ReferenceCurrentError(f"the mean current out of the reference source exceeds its limit at "
                                             f"{', '.join(missed)}")


def command_proof(args):
    from kadlocksizer import proof

    targets, front, reports = _measured(args, Path(args.work) / "measure")
    workers = args.workers or targets["tool.workers"]
    edges, misses = proof.prove(targets, front, args.netlist, reports, Path(args.work) / "sweeps", workers, _say,
                                args.keep_going)
    rows = proof.table_rows(edges, reports)
    command = " ".join(["kadlocksizer", *args.argv])
    _write(Path(args.out) / "proof.csv", proof.report_csv(rows))
    _write(Path(args.out) / "proof.md", proof.report_markdown(rows, proof.centre_rows(edges, reports), command))
    if not proof.passed(edges, misses):
        raise proof.ProofError("the proof failed" + (f" at its first miss: {misses[0]}" if misses else ""))
    _say("kadlocksizer: the proof passed at every corner")


def command_q_check(args):
    from kadlocksizer import qcheck

    targets, front = _front(args)
    outcome = qcheck.check(targets, front, args.netlist, args.work, _say)
    comparison, misses = qcheck.verdict_lines(outcome)
    command = " ".join(["kadlocksizer", *args.argv])
    _write(Path(args.out) / "q_check.md", qcheck.report_markdown(outcome, comparison, misses, command))
    for line in misses:
        _say(line)
    if misses:
        raise qcheck.CheckError("the Q check failed")
    _say(f"kadlocksizer: implied Q {comparison.implied:.3f} against {outcome.loop.q:.3f}, centre shift "
         f"{outcome.centre.measured:+.3%} against {outcome.centre.predicted:+.3%}; the Q check passed")


def command_mismatch(args):
    from kadlocksizer import mismatch

    targets, front = _front(args)
    workers = args.workers or targets["tool.workers"]
    results = mismatch.run(targets, front, args.netlist, targets["tool.corners"], args.samples, workers, args.work,
                           _say)
    command = " ".join(["kadlocksizer", *args.argv])
    _write(Path(args.out) / "mismatch.csv", mismatch.report_csv(results))
    _write(Path(args.out) / "mismatch.md", mismatch.report_markdown(results, targets, command))
    _say(f"kadlocksizer: {args.samples} seeds at {', '.join(result.corner for result in results)} changed the devices")


def command_sim_time(args):
    from kadlocksizer import simtime

    if args.corners:
        raise simtime.SimTimeError("sim-time times one corner, named by --corner")
    targets, front = _front(args)
    run, load, difference = simtime.time_corner(targets, front, args.netlist, args.corner, args.report,
                                                args.core_current, args.f0, args.length, args.work)
    command = " ".join(["kadlocksizer", *args.argv])
    _write(Path(args.work) / "sim_time.csv", simtime.report_csv(run, load, difference, command))
    print(simtime.summary(run, load, difference), flush=True)


def tool_arguments(command, work):
    command.add_argument("--targets", default="design/targets.toml")
    command.add_argument("--netlist", default="build/xschem/ring.spice")
    command.add_argument("--clipper-netlist", default="build/xschem/injector.spice")
    command.add_argument("--buffer-netlist", default="build/xschem/ref_buffer_three_phase.spice",
                         help="the reference buffer that drives the harmonic generator")
    command.add_argument("--stand-in", action="store_true",
                         help="drive the harmonic generator from the ideal sines of the targets instead of a buffer")
    command.add_argument("--corners-file", help="the corners file in place of the targets' tool.corners_file")
    command.add_argument("--corners", nargs="+", metavar="NAME",
                         help="the corners in place of the targets' tool.corners; all is every corner of the file")
    command.add_argument("--work", default=work)
    command.add_argument("--out", default="runs")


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

    evaluate = commands.add_parser("evaluate", help="measure the ring and clipper at each corner and predict the band")
    tool_arguments(evaluate, "build/tool")
    evaluate.add_argument("--corner-workers", type=int, default=0, help="corners evaluated at once, in place of the targets' tool.workers")
    evaluate.set_defaults(run=command_evaluate)

    proof = commands.add_parser("proof", help="compare predicted lock edges with stepped transient sweeps")
    tool_arguments(proof, "build/proof")
    proof.add_argument("--workers", type=int, default=0)
    proof.add_argument("--keep-going", action="store_true", help="finish every edge after a miss")
    proof.set_defaults(run=command_proof)

    q_check = commands.add_parser("q-check", help="check Q and the centre offset against second simulations")
    tool_arguments(q_check, "build/q_check")
    q_check.set_defaults(run=command_q_check)

    mismatch = commands.add_parser("mismatch", help="run the locked front end under the kit's mismatch models "
                                                    "with fixed seeds")
    tool_arguments(mismatch, "build/mismatch")
    mismatch.add_argument("--samples", type=int, default=8, help="seeds 1 to this count at each corner")
    mismatch.add_argument("--workers", type=int, default=0)
    mismatch.set_defaults(run=command_mismatch, out="runs/mismatch")

    sim_time = commands.add_parser("sim-time", help="time the ring locked through the front end, in CPU seconds "
                                                    "per simulated ns")
    tool_arguments(sim_time, "build/sim_time")
    sim_time.add_argument("--corner", default="tt")
    sim_time.add_argument("--report", default="runs/tool_report.csv",
                          help="the tool report that gives the corner's core current and f0")
    sim_time.add_argument("--core-current", type=float, help="in amperes, in place of the report's")
    sim_time.add_argument("--f0", type=float, help="in hertz, in place of the report's")
    sim_time.add_argument("--length", type=float, default=100.0, help="simulated ns")
    sim_time.set_defaults(run=command_sim_time)

    ci_time = commands.add_parser("ci-time", help="write each signoff check's seconds as CSV")
    ci_time.add_argument("--report", default="build/signoff/tripler/report.json")
    ci_time.add_argument("--out", default="runs/ci_time.csv")
    ci_time.set_defaults(run=command_ci_time)
    return top


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(words)
    args.argv = words
    try:
        args.run(args)
    except ToolError as error:
        print(f"kadlocksizer: {error}", file=sys.stderr)
        return 2
    return 0

"""The lirac command."""

import argparse
import os
import sys

from lirac import pending, release, spice
from lirac.kit import KitError
from lirac.paths import correlate, figures, runs
from lirac.paths.generate import GenerationError
from lirac.paths.timing import StaError
from lirac.report import changes, library
from lirac.report.tables import ReportError
from lirac.study import StudyError, read_study
from lirac.wire import check as wire_check
from lirac.wire.exact import ExactError
from lirac.wire.tree import TreeError


BENCH_FIGURES = ("path_error_pct", "kit_path_error_pct", "case_only_path_error_pct", "sdf_path_error_pct",
                 "sdf_d2m_path_error_pct", "pi_path_error_pct", "pi_change_pct", "prima_path_error_pct",
                 "prima_stage_error_pct", "case_path_error_pct")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lirac")
    commands = parser.add_subparsers(dest="command", required=True)

    for name in ("run", "characterise"):
        command = commands.add_parser(name)
        command.add_argument("study")
        command.add_argument("--jobs", type=int)
        command.add_argument("--keep-waveforms", action="store_true")
        command.add_argument("--committed", metavar="FOLDER",
                             help="characterise only the study's sample afresh and read its other cells from "
                                  "the Liberty of each corner in this folder")
        command.add_argument("--scheduler", metavar="ADDRESS",
                             help="send the characterisation's runs to this dask.distributed scheduler, with "
                                  "build/spice on a path that every worker reads")

    command = commands.add_parser("paths")
    command.add_argument("study")
    command.add_argument("--jobs", type=int)

    command = commands.add_parser("wires")
    command.add_argument("study")
    command.add_argument("--jobs", type=int)
    command.add_argument("--out", default=str(wire_check.BUILD_WIRES))

    command = commands.add_parser("bench")
    command.add_argument("bench", choices=["paths", "wires"])
    command.add_argument("--study", default="studies/release.toml")
    command.add_argument("--corner", help="default: SIGNOFF_CORNER, as signoff sets it")
    command.add_argument("--own-liberty", default="build/lib", help="folder of the written Liberty, by corner")
    command.add_argument("--out", default="build/paths", help="folder for the path files and tables, by corner")
    command.add_argument("--jobs", type=int)

    command = commands.add_parser("report")
    command.add_argument("--paths", default="build/paths")
    command.add_argument("--signoff", default="build/signoff/lirac")
    command.add_argument("--wires", default=str(wire_check.BUILD_WIRES))
    command.add_argument("--out", default="reports")

    command = commands.add_parser("pending")
    command.add_argument("--check", action="store_true")
    command.add_argument("--file", default="signoff/pending")
    command.add_argument("--study", default="studies/release.toml")
    command.add_argument("--limits", default="signoff/lirac.limits.toml")
    command.add_argument("--left-out", default=str(release.BUILD_LIB / "left_out.json"))
    command.add_argument("--paths-run", default=str(runs.BUILD_PATHS / "run.json"))
    command.add_argument("--combinational", default="doc/combinational.json",
                         help="the committed summary of the combinational run")

    command = commands.add_parser("library-report", help="report of a combinational run, and its committed summary")
    command.add_argument("--library", default="build/combinational")
    command.add_argument("--out", default="reports")
    command.add_argument("--summary", default="doc/combinational.json")

    command = commands.add_parser("changes", help="largest table change per cell between two Liberty files")
    command.add_argument("old")
    command.add_argument("new")
    command.add_argument("--corner", default="")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterise":
            return _characterise(arguments)
        if arguments.command == "run":
            study = read_study(arguments.study)
            code = _characterise(arguments)
            code = code or (_paths(arguments) if study.paths else 0)
            return code or (_wires(arguments) if study.wires and study.wires.check else 0)
        if arguments.command == "paths":
            return _paths(arguments)
        if arguments.command == "wires":
            return _wires(arguments)
        if arguments.command == "bench" and arguments.bench == "wires":
            return _bench_wires(arguments)
        if arguments.command == "bench":
            return _bench(arguments)
        if arguments.command == "report":
            return _report(arguments)
        if arguments.command == "library-report":
            folder, found = library.write(arguments.library, arguments.out, arguments.summary)
            print(f"wrote {folder / 'combinational.md'} and {arguments.summary} of run {found['run_id']}: "
                  f"{len(found['left_out'])} cell corners left out, {len(found['kit_findings'])} kit findings")
            return 0
        if arguments.command == "changes":
            print("\n".join(changes.lines(changes.largest(arguments.old, arguments.new), arguments.corner)))
            return 0
        return _pending(arguments)
    except (spice.SpiceError, KitError, StudyError, pending.PendingError, StaError, GenerationError, TreeError,
            ReportError, ExactError, changes.ChangeError, ValueError, OSError) as error:
        print(f"lirac: {error}", file=sys.stderr)
        return 1


def _characterise(arguments):
    study = read_study(arguments.study)
    if arguments.scheduler:
        spice.use_scheduler(arguments.scheduler)
    try:
        report, _ = release.characterise(study, arguments.jobs, arguments.keep_waveforms,
                                         progress=lambda line: print(line, flush=True),
                                         committed=arguments.committed)
    finally:
        spice.stop_scheduler()
    print(f"run {report['run_id']}: characterised {len(report['cells'])} cell corners in {report['seconds']} s: "
          f"{report['runs']} runs ({report['runs_simulated']} simulated), {report['instance_transients']} "
          f"instance transients ({report['instance_transients_simulated']} simulated)")
    for corner, names in report["committed"].items():
        print(f"{corner}: {', '.join(names)} read from {arguments.committed} and written as committed")
    for corner, found in report["corners"].items():
        print(f"{corner}: {found['runs']} runs ({found['runs_simulated']} simulated), "
              f"{found['instance_transients']} instance transients, {found['instance_steps']} instance time steps, "
              f"ngspice {found['setup_seconds']} s to set up and {found['transient_seconds']} s of transients")
    return 0


def _paths(arguments):
    study = read_study(arguments.study)
    report = correlate.run_study(study, arguments.jobs or study.jobs, release.run_id(),
                                 progress=lambda line: print(line, flush=True))
    cost = report["cost"]
    print(f"run {report['run_id']}: {report['paths']} paths at {len(report['figures'])} corners in "
          f"{report['seconds']} s: {cost['ngspice_runs']} ngspice runs ({cost['ngspice_simulated']} simulated), "
          f"{cost['sta_runs']} OpenSTA runs ({cost['sta_run_fresh']} run)")
    for corner, found in report["figures"].items():
        for name, value in found.items():
            print(f"{corner}: {name} = {_figure(value)}")
    for line in report["sweep_cut"]:
        print(f"sweep cut: {line}")
    for corner, lines in report["sweep_untimed"].items():
        for line in lines:
            print(f"sweep not timed at {corner}: {line}")
    for line in report["misses"]:
        print(f"miss: {line}")
    for miss in report["kit_misses"]:
        print(f"kit miss: {figures.describe_kit_miss(miss)}")
    for line in report["sdf_misses"]:
        print(f"sdf miss: {line}")
    for line in report["pi_misses"]:
        print(f"pi miss: {line}")
    for line in report["pi_playback_misses"]:
        print(f"pi playback miss: {line}")
    for name, case in report["cases"].items():
        for corner, timed in case["corners"].items():
            for edge, found in timed["edges"].items():
                print(f"case {name} {corner} input {edge}: ngspice {found['ngspice_ns']:.4f} ns, "
                      f"path_error_pct = {_figure(found['path_error_pct'])}, "
                      f"sdf_path_error_pct = {_figure(found['sdf_path_error_pct'])}, "
                      f"sdf_d2m_path_error_pct = {_figure(found['sdf_d2m_path_error_pct'])}, "
                      f"pi_path_error_pct = {_figure(found['pi_path_error_pct'])}")
    untimed = [corner for corner, found in report["figures"].items() if found["path_error_pct"] is None]
    if untimed:
        print(f"lirac paths: the written Liberty timed no path at {', '.join(untimed)}, so there is no "
              "path_error_pct", file=sys.stderr)
        return 1
    return 0


def _bench(arguments):
    study = read_study(arguments.study)
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise StudyError("lirac bench paths needs --corner or SIGNOFF_CORNER")
    found, untimed, kit_misses, played = correlate.bench(study, corner, arguments.jobs or study.jobs,
                                                         arguments.own_liberty, arguments.out)
    for name in BENCH_FIGURES:
        if found[name] is None:
            print(f"# {name}: no path was timed")
            continue
        print(f"{name} = {abs(found[name]):.4f}")
    if found["sta_wire_error_pct"] is None:
        print("# sta_wire_error_pct: no sweep point was timed")
    else:
        print(f"sta_wire_error_pct = {abs(found['sta_wire_error_pct']):.4f}")
    if found["prima_wire_error_pct"] is None:
        print("# prima_wire_error_pct: no sweep point was timed")
    else:
        print(f"prima_wire_error_pct = {abs(found['prima_wire_error_pct']):.4f}")
    if found["pi_playback_miss_count"] is None:
        print("# pi_playback_miss_count: no stage was played back")
    else:
        print(f"pi_playback_miss_count = {found['pi_playback_miss_count']}")
    for name in ("two_pole_wire_error_pct", "arnoldi_wire_error_pct", "pi_playback_delay_error_pct",
                 "pi_playback_slew_error_pct"):
        print(f"# {name} = {_figure(found[name])}")
    for line in played:
        print(f"# pi playback miss: {line}")
    for line in untimed:
        print(f"# not timed with the written Liberty: {line}")
    for miss in kit_misses:
        print(f"# kit miss: {figures.describe_kit_miss(miss)}")
    if found["path_error_pct"] is None:
        print(f"lirac bench paths: the written Liberty of {corner} timed no path, so there is no path_error_pct",
              file=sys.stderr)
        return 1
    if found["case_path_error_pct"] is None and any(line.startswith("case ") for line in untimed):
        print(f"lirac bench paths: the written Liberty of {corner} timed no case, so there is no "
              "case_path_error_pct", file=sys.stderr)
        return 1
    return 0


def _wires(arguments):
    study = read_study(arguments.study)
    out = getattr(arguments, "out", wire_check.BUILD_WIRES)
    report = wire_check.run_study(study, arguments.jobs or study.jobs, release.run_id(), out)
    cost = report["cost"]
    print(f"run {report['run_id']}: wire check of {report['trees']} trees and {report['ladders']} ladders, "
          f"{report['items']} items, in {report['seconds']} s: {cost['ngspice_runs']} ngspice runs "
          f"({cost['ngspice_simulated']} simulated)")
    _print_wires(report)
    return 0


def _bench_wires(arguments):
    study = read_study(arguments.study)
    report = wire_check.run_study(study, arguments.jobs or study.jobs, release.run_id())
    _print_wires(report)
    return 0


def _print_wires(report):
    found = report["figures"]
    print(f"elmore_moment_error_pct = {abs(found['elmore_moment_error_pct']):.4f}")
    print(f"t50_over_elmore_count = {found['t50_over_elmore_count']}")
    print(f"# worst: {found['worst']}")
    print(f"# t50 / Elmore from {found['t50_over_elmore_least']:.4f} to {found['t50_over_elmore_most']:.4f}")
    print(f"d2m_error_pct = {abs(found['d2m_error_pct']):.4f}")
    print(f"d2m_nearer_pct = {found['d2m_nearer_pct']:.4f}")
    print(f"d2m_over_bound_count = {found['d2m_over_bound_count']}")
    print(f"# D2M worst: {found['d2m_worst']}")
    for line in report["d2m_over_bound"]:
        print(f"# D2M above 0.980 Elmore: {line}")
    for line in report["counterexamples"]:
        print(f"# t50 above Elmore: {line}")
    for line in report["misses"]:
        print(f"# miss: {line}")


def _report(arguments):
    from lirac import report
    folder = report.write_report(arguments.paths, arguments.signoff, arguments.out, release.run_id(), arguments.wires)
    print(f"lirac report: {folder}")
    return 0


def _figure(value):
    if isinstance(value, int):
        return str(value)
    return "none" if value is None else f"{value:+.3f} %"


def _pending(arguments):
    rows = pending.read_rows(arguments.file)
    width = max((len(key) for key, _ in rows), default=0)
    print(f"{arguments.file}: {len(rows)} open")
    for key, reason in rows:
        print(f"  {key:<{width}}  {reason}")
    if not arguments.check:
        return 0
    study = read_study(arguments.study)
    _, found = pending.check(arguments.file, arguments.left_out, study.cells, arguments.limits, arguments.paths_run,
                             arguments.combinational)
    for problem in found:
        print(f"lirac pending: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())

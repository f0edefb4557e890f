"""The lirac command."""

import argparse
import sys

from lirac import pending, release, spice
from lirac.kit import KitError
from lirac.study import StudyError, read_study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lirac")
    commands = parser.add_subparsers(dest="command", required=True)

    for name in ("run", "characterise"):
        command = commands.add_parser(name)
        command.add_argument("study")
        command.add_argument("--jobs", type=int)
        command.add_argument("--keep-waveforms", action="store_true")

    command = commands.add_parser("pending")
    command.add_argument("--check", action="store_true")
    command.add_argument("--file", default="signoff/pending")
    command.add_argument("--study", default="studies/release.toml")
    command.add_argument("--limits", default="signoff/lirac.limits.toml")
    command.add_argument("--left-out", default=str(release.BUILD_LIB / "left_out.json"))

    arguments = parser.parse_args(argv)
    try:
        if arguments.command in ("run", "characterise"):
            return _characterise(arguments)
        return _pending(arguments)
    except (spice.SpiceError, KitError, StudyError, pending.PendingError, ValueError, OSError) as error:
        print(f"lirac: {error}", file=sys.stderr)
        return 1


def _characterise(arguments):
    report, _ = release.characterise(read_study(arguments.study), arguments.jobs, arguments.keep_waveforms,
                                     progress=lambda line: print(line, flush=True))
    print(f"run {report['run_id']}: characterised {len(report['cells'])} cell corners in {report['seconds']} s: "
          f"{report['runs']} runs ({report['runs_simulated']} simulated), {report['instance_transients']} "
          f"instance transients ({report['instance_transients_simulated']} simulated)")
    return 0


def _pending(arguments):
    rows = pending.read_rows(arguments.file)
    width = max((len(key) for key, _ in rows), default=0)
    print(f"{arguments.file}: {len(rows)} open")
    for key, reason in rows:
        print(f"  {key:<{width}}  {reason}")
    if not arguments.check:
        return 0
    study = read_study(arguments.study)
    _, found = pending.check(arguments.file, arguments.left_out, study.cells, arguments.limits)
    for problem in found:
        print(f"lirac pending: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())

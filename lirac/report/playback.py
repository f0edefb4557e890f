"""The pi model played back in ngspice, in the report: each stage's driver into its whole net and its pi."""

import statistics

from lirac.paths import playback
from lirac.report.summary import _count, _table
from lirac.report.tables import ReportError, _number, corner_rows

TEXT = ("corner", "path", "stage", "cell", "net", "edge")
NUMBERS = ("full_delay_ps", "pi_delay_ps", "full_slew_ps", "pi_slew_ps")


def read_playback(folder, corners):
    """{corner: [playback.Row]} from pi_playback.csv of each corner folder of lirac paths."""
    found = {corner: [] for corner in corners}
    for corner, where, row in corner_rows(folder, corners, "pi_playback.csv", playback.COLUMNS, TEXT):
        values = {column: _number(row[column], where, column) for column in NUMBERS}
        for column in ("full_delay_ps", "full_slew_ps"):
            if not values[column] > 0:
                raise ReportError(f"{where}: {column} is {row[column]}; a delay and a slew must be above zero")
        found[corner].append(playback.Row(**{column: row[column] for column in TEXT}, **values))
    return found


def _describe(row):
    return f"{row.path} {row.stage} ({row.cell.removeprefix('sg13g2_')}, net {row.net}, input {row.edge})"


def summary_lines(paths_folder, corners):
    lines = ["## Pi model played back", "",
             f"Each stage's cell, driven by a ramp of the 20 to 80% slew its input had in the path run, drives its "
             f"whole net and the net's pi model side by side in one ngspice run, from `{paths_folder}/<corner>/"
             "pi_playback.csv`. The sink pins are capacitors in both. The error is (pi − whole net) / whole net "
             "at the driver pin.", ""]
    table = []
    for corner, rows in corners.items():
        delay = playback.worst(rows, "delay_error_pct")
        slew = playback.worst(rows, "slew_error_pct")
        table.append([corner, len(rows), f"{delay.delay_error_pct:+.2f}", _describe(delay),
                      f"{statistics.median(abs(row.delay_error_pct) for row in rows):.3f}",
                      f"{slew.slew_error_pct:+.2f}", _describe(slew)])
    lines += _table(["Corner", "Stage edges", "Worst delay (%)", "At", "Median delay magnitude (%)",
                     "Worst slew (%)", "At"], table)
    total = sum(len(rows) for rows in corners.values())
    lines += ["", f"{_count(total, 'stage edge')} in all. The pi's driver delay and slew must agree with the whole "
              f"net's within {playback.LIMIT_PCT:g}% or {playback.FLOOR_PS:g} ps, whichever is larger "
              "(pi_playback_miss_count, a stretch row).", ""]
    missed = [line for rows in corners.values() for line in playback.describe_misses(rows)]
    if missed:
        lines += [f"{_count(len(missed), 'net')} {'misses' if len(missed) == 1 else 'miss'} by corner:", ""]
        lines += [f"- {line}" for line in missed]
    else:
        lines.append("No net misses.")
    return lines + [""]

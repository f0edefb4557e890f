"""The wire check in the report: its figures, the t50 / Elmore histogram and the counterexamples."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from lirac.report.summary import _count
from lirac.report.tables import ReportError, _number, _read_csv
from lirac.wire.check import COLUMNS, GATE_PCT

FIGURES = ("elmore_moment_error_pct", "t50_over_elmore_count", "worst", "t50_over_elmore_least",
           "t50_over_elmore_most", "d2m_t50_error_pct", "d2m_worst")


@dataclass
class Sink:
    kind: str
    tree: str
    sink: str
    estimate: str
    error_pct: float
    ratio: float


@dataclass
class WireCheck:
    run_id: str
    figures: dict
    counterexamples: list
    misses: list
    sinks: list

    @property
    def ratios(self):
        return [sink.ratio for sink in self.sinks if sink.estimate == "elmore"]


def read_wires(folder):
    """run.json and sinks.csv of `lirac wires`; a missing file, key or column fails."""
    folder = Path(folder)
    run, table = folder / "run.json", folder / "sinks.csv"
    for path in (run, table):
        if not path.is_file():
            raise ReportError(f"{path} does not exist; run lirac wires first")
    try:
        report = json.loads(run.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{run} cannot be read: {error}") from error
    if not isinstance(report, dict):
        raise ReportError(f"{run} is not a table")
    for key in ("run_id", "figures", "counterexamples", "misses"):
        if key not in report:
            raise ReportError(f"{run} has no {key}")
    missing = [key for key in FIGURES if key not in report["figures"]]
    if missing:
        raise ReportError(f"{run} has no figure {missing[0]}")

    sinks = [Sink(row["kind"], row["tree"], row["sink"], row["estimate"], _number(row["error_pct"], where, "error_pct"),
                  _number(row["t50_over_elmore"], where, "t50_over_elmore"))
             for where, row in _read_csv(table, COLUMNS)]
    return WireCheck(report["run_id"], report["figures"], report["counterexamples"], report["misses"], sinks)


def summary_lines(check, image):
    found = check.figures
    trees = len({sink.tree for sink in check.sinks if sink.kind == "tree"})
    ladders = len({sink.tree for sink in check.sinks if sink.kind == "ladder"})
    lines = ["## Wire check", "",
             f"From `lirac wires`, run {check.run_id}: {_count(trees, 'tree')} and {_count(ladders, 'ladder')}, "
             f"{_count(len(check.ratios), 'sink')}. The first moment is ngspice's integral of v(root) − v(sink).",
             "",
             "| Figure | Value | Limit |", "|---|---|---|",
             f"| elmore_moment_error_pct | {found['elmore_moment_error_pct']:+.4f}% | {GATE_PCT:g}% |",
             f"| t50_over_elmore_count | {found['t50_over_elmore_count']} | 0 |", "",
             f"Worst item: {found['worst']}.", "",
             f"The exact t50 over Elmore runs from {found['t50_over_elmore_least']:.4f} to "
             f"{found['t50_over_elmore_most']:.4f} over the sinks.", "",
             f"D2M, ln 2 m1² / √m2 from the first two moments, lies up to {found['d2m_t50_error_pct']:+.2f}% from the "
             f"exact t50 (d2m_t50_error_pct, reported and not gated). Its worst sink: {found['d2m_worst']}.", "",
             f"![t50 over Elmore]({image})", ""]
    if check.counterexamples:
        lines += ["Sinks whose exact t50 exceeds Elmore:", ""] + [f"- {line}" for line in check.counterexamples]
    else:
        lines.append("No sink has an exact t50 above its Elmore delay.")
    lines.append("")
    if check.misses:
        lines += [f"Items past {GATE_PCT:g}%:", ""] + [f"- {line}" for line in check.misses] + [""]
    return lines


def plot_ratios(path, check, run_id):
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    from lirac.report.plots import _save

    ratios = check.ratios
    figure = Figure(figsize=(7.5, 3.4), layout="constrained")
    axis = figure.subplots()
    axis.hist(ratios, bins=40, range=(0.0, max(1.05, max(ratios) * 1.02)), color="tab:blue")
    axis.axvline(1.0, color="tab:red", linestyle="--", linewidth=1)
    axis.axvline(math.log(2), color="tab:gray", linestyle=":", linewidth=1)
    axis.set_xlabel("exact t50 / Elmore delay at each sink (one RC: ln 2, dotted; bound 1, dashed)")
    axis.set_ylabel(f"sinks ({len(ratios)})")
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    _save(figure, path, "t50 over Elmore over the wire check's trees and ladders", run_id)

"""The list of unmet figures, signoff/pending, held to what the build left out."""

import json
import re
import tomllib
from pathlib import Path

from lirac.report import library
from lirac.report.tables import ReportError

NAME = "lirac"
# signoff's name of the combinational study's configuration, signoff/combinational.toml
LIBRARY_NAME = "combinational"
GATED_CHECKS = ("arcs", "reference")
ACCURACY_SPECS = ("path_error_pct", "case_path_error_pct", "elmore_moment_error_pct", "t50_over_elmore_count",
                  "pi_path_error_pct", "d2m_over_bound_count")
_PRESENT = re.compile(rf"^{NAME}:liberty:([^/]+)/([^/]+)/present$")
KIT = "kit"
_KIT_PATH = re.compile(r"^kit:path:([A-Za-z_]\w*)$")
_KIT_SLEW = re.compile(r"^kit:slew:([A-Za-z_]\w*):(\w+/\w+)$")
_KIT_TABLE = re.compile(r"^kit:table:(\w+)/(\w+)$")
_LIBRARY_PRESENT = re.compile(rf"^{LIBRARY_NAME}:liberty:([^/]+)/([^/]+)/present$")


class PendingError(Exception):
    pass


def read_rows(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} gives no reason")
        rows.append((parts[0], parts[1]))
    return rows


def locked_cells(limits_path):
    data = tomllib.loads(Path(limits_path).read_text())
    return list(data["library"]["cells"])


def problems(rows, left_out, study_cells, all_cells):
    """Every way in which the rows and the build disagree; empty when they agree."""
    found = []
    keys = [key for key, _ in rows]
    for key in keys:
        parts = key.split(":")
        if len(parts) >= 2 and parts[0] in (NAME, LIBRARY_NAME, "*") and parts[1] in GATED_CHECKS:
            found.append(f"{key}: an accuracy check may not stand on the list")
        if "spec" in parts and any(part.startswith(spec) for part in parts for spec in ACCURACY_SPECS):
            found.append(f"{key}: an accuracy spec row may not stand on the list")
    if len(set(keys)) != len(keys):
        found.append("a key stands on the list twice")

    expected = {f"{NAME}:liberty:{entry['cell']}/{entry['corner']}/present" for entry in left_out}
    expected |= {f"{NAME}:liberty:{cell}/*/present" for cell in all_cells if cell not in study_cells}
    present = {key for key in keys if _PRESENT.match(key)}
    for key in sorted(expected - present):
        found.append(f"{key}: left out of the Liberty but not on the list")
    for key in sorted(present - expected):
        found.append(f"{key}: on the list but the cell is in the Liberty")
    return found


def kit_keys(run):
    """The kit: rows that the last path run asks for, each with the lines of its misses."""
    expected = {}
    for miss in run["kit_misses"]:
        expected.setdefault(f"{KIT}:path:{miss['path']}", []).append(
            f"{miss['corner']} {miss['edge']} {miss['error_pct']:+.2f}%")
    for miss in run["kit_slew_misses"]:
        expected.setdefault(f"{KIT}:slew:{miss['path']}:{miss['pin']}", []).append(
            f"{miss['corner']} {miss['edge']} {miss['kit_slew_ps']:.1f} ps against {miss['ngspice_slew_ps']:.1f} ps")
    return expected


def kit_problems(rows, run):
    """kit: rows against the misses of the shipped Liberty in the last path run, both ways."""
    found = []
    expected = kit_keys(run)
    listed = set()
    for key, _ in rows:
        if not key.startswith(f"{KIT}:"):
            continue
        if _KIT_TABLE.match(key):
            continue  # held to the combinational summary by library_problems
        if not (_KIT_PATH.match(key) or _KIT_SLEW.match(key)):
            found.append(f"{key}: not a kit row; the keys are kit:path:<path>, kit:slew:<path>:<pin> and "
                         f"kit:table:<cell>/<corner>")
            continue
        listed.add(key)
        if key not in expected:
            found.append(f"{key}: the shipped Liberty no longer misses here at any corner, so the row must go")
    for key in sorted(set(expected) - listed):
        found.append(f"{key}: the shipped Liberty misses ({'; '.join(expected[key])}) but the row is not on the list")
    return found


def read_path_run(path):
    """The kit's misses from run.json of lirac paths; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} does not exist; run lirac paths first")
    try:
        run = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PendingError(f"{path} cannot be read: {error}") from error
    fields = {"kit_misses": ("path", "corner", "edge", "error_pct"),
              "kit_slew_misses": ("path", "pin", "corner", "edge", "kit_slew_ps", "ngspice_slew_ps")}
    for key, needed in fields.items():
        entries = run.get(key) if isinstance(run, dict) else None
        if not isinstance(entries, list) or any(not isinstance(entry, dict) or not set(needed) <= set(entry)
                                                for entry in entries):
            raise PendingError(f"{path}: {key} is not a list of misses with {', '.join(needed)}")
    return run


def library_problems(rows, summary):
    """The combinational study's rows against its committed summary, both ways: a left-out cell is a
    combinational:liberty:<cell>/<corner>/present row, and a cell whose shipped tables lie beyond the
    reference bar at the median a kit:table:<cell>/<corner> row."""
    found = []
    keys = {key for key, _ in rows}
    expected = {f"{LIBRARY_NAME}:liberty:{entry['cell']}/{entry['corner']}/present": entry
                for entry in summary["left_out"]}
    listed = {key for key in keys if _LIBRARY_PRESENT.match(key)}
    for key in sorted(set(expected) - listed):
        entry = expected[key]
        found.append(f"{key}: left out of the combinational run {summary['run_id']} ({entry['pin']} {entry['table']} "
                     f"{entry['error_pct']:+.2f}%) but not on the list")
    for key in sorted(listed - set(expected)):
        found.append(f"{key}: on the list but the combinational run {summary['run_id']} left no such cell out")
    findings = {f"{KIT}:table:{entry['cell']}/{entry['corner']}": entry for entry in summary["kit_findings"]}
    tables = {key for key in keys if _KIT_TABLE.match(key)}
    for key in sorted(set(findings) - tables):
        found.append(f"{key}: the shipped tables lie {findings[key]['median_pct']:.2f}% from ours at the median in "
                     f"the combinational run {summary['run_id']} but the row is not on the list")
    for key in sorted(tables - set(findings)):
        found.append(f"{key}: on the list but the combinational run {summary['run_id']} finds no such median")
    return found


def check(pending_path, left_out_path, study_cells, limits_path, paths_run_path, summary_path):
    rows = read_rows(pending_path)
    if not Path(left_out_path).is_file():
        raise PendingError(f"{left_out_path} does not exist; run lirac characterise first")
    try:
        left_out = json.loads(Path(left_out_path).read_text())
    except json.JSONDecodeError as error:
        raise PendingError(f"{left_out_path} cannot be read: {error}") from error
    if not isinstance(left_out, list) or any(not isinstance(entry, dict) or not {"cell", "corner"} <= set(entry)
                                             for entry in left_out):
        raise PendingError(f"{left_out_path} is not a list of left-out cells")
    run = read_path_run(paths_run_path)
    try:
        summary = library.read_summary(summary_path)
    except ReportError as error:
        raise PendingError(str(error)) from None
    return rows, (problems(rows, left_out, study_cells, locked_cells(limits_path)) + kit_problems(rows, run)
                  + library_problems(rows, summary))

"""OpenSTA runs of the paths: run folders, the result cache, and reading their reports."""

import hashlib
import json
import os
import re
import subprocess
from functools import lru_cache
from importlib import resources
from pathlib import Path

from joblib import Parallel, delayed

from lirac import spice

SCRIPT = "time_path.tcl"
COMMON = "path_design.tcl"
LOG_NAME = "sta.log"
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
GATED = "dmp_ceff_elmore"
CASE_ONLY = "case_only"
EDGES = ("rise", "fall")
_WIRE_HEAD = re.compile(r"^(\S+) -> (\S+) wire$")
_WIRE_ROW = re.compile(r"^([\^v]) -> ([\^v]) ([-+.\deE]+):([-+.\deE]+)$")
_LIMIT_ROW = re.compile(r"^(\S+)\s+([-+.\deE]+)\s+([-+.\deE]+)\s+([-+.\deE]+)\s+\((MET|VIOLATED)\)\s*$")


class StaError(Exception):
    pass


def script_text(name=SCRIPT):
    return resources.files("lirac.tcl").joinpath(name).read_text()


@lru_cache(maxsize=1)
def sta_version():
    spice.require_tool("sta")
    result = subprocess.run(["sta", "-version"], capture_output=True, text=True, check=False)
    if result.returncode != 0 or not result.stdout.strip():
        raise StaError("sta -version gave no version")
    return result.stdout.strip()


@lru_cache(maxsize=16)
def _file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class StaRun:
    """One OpenSTA run of a script in its own folder under build/sta/<key>/.

    extra holds more files for the folder by name, and environment more variables for the script.
    """

    def __init__(self, liberty, verilog, spef, sdc, top, root="build/sta", script=SCRIPT, extra=None,
                 environment=None):
        self.liberty = [str(Path(path).resolve()) for path in liberty]
        self.script = script
        self.files = {"path.v": verilog, "path.spef": spef, "path.sdc": sdc, **(extra or {}),
                      script: script_text(script), COMMON: script_text(COMMON)}
        self.top = top
        self.environment = {"LIRAC_LIBERTY": " ".join(self.liberty), "LIRAC_VERILOG": "path.v",
                            "LIRAC_TOP": top, "LIRAC_SPEF": "path.spef", "LIRAC_SDC": "path.sdc",
                            **(environment or {})}
        digest = hashlib.sha256()
        digest.update(sta_version().encode())
        for path in self.liberty:
            digest.update(path.encode())
            digest.update(_file_digest(path).encode())
        for name, text in sorted(self.files.items()) + sorted(self.environment.items()):
            digest.update(name.encode())
            digest.update(text.encode())
        self.key = digest.hexdigest()
        self.folder = Path(root).resolve() / self.key

    @property
    def log(self):
        return self.folder / LOG_NAME

    def cached(self):
        return self.log.is_file() and spice.DONE_MARK in self.log.read_text(errors="replace")

    def execute(self):
        if not self.cached():
            self._run()
        check_log(self.log.read_text(errors="replace"), self.folder)
        return self.folder

    def _run(self):
        spice.require_tool("sta")
        self.folder.mkdir(parents=True, exist_ok=True)
        for name, text in self.files.items():
            (self.folder / name).write_text(text)
        with open(self.log, "w") as log:
            code = subprocess.run(["sta", "-no_init", "-exit", self.script], cwd=self.folder,
                                  env={**os.environ, **self.environment}, stdout=log, stderr=subprocess.STDOUT,
                                  check=False).returncode
        if code != 0:
            raise StaError(f"{self.folder}: sta exited with {code}")

    def report(self, name, edge):
        return (self.folder / f"{name}.{edge}.json").read_text()

    def limits(self):
        return (self.folder / "limits.txt").read_text()

    def loads(self):
        return (self.folder / "loads.txt").read_text()

    def wires(self, calculator=GATED):
        return (self.folder / f"wires.{calculator}.txt").read_text()


def check_log(text, folder="log"):
    """Any warning or error fails the run, as does a log that stops before the script's end."""
    for line in text.splitlines():
        if re.match(r"\s*(warning|error)\b", line, re.I):
            raise StaError(f"{folder}: OpenSTA says: {line.strip()}")
    if spice.DONE_MARK not in text:
        raise StaError(f"{folder}: the log ends before {spice.DONE_MARK}")


def read_path(text, pins, where="report"):
    """Arrival and slew (seconds) at every pin of the one path in a report_checks JSON.

    The path must be exactly one, and must run through pins, which end at the port out (I1).
    """
    try:
        checks = json.loads(text)["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise StaError(f"{where}: not a report_checks JSON ({error})") from error
    if len(checks) != 1:
        raise StaError(f"{where}: {len(checks)} paths where one was asked for")
    points = checks[0].get("source_path") or []
    names = [point.get("pin") for point in points]
    if checks[0].get("endpoint") != pins[-1] or names != list(pins):
        raise StaError(f"{where}: the path runs {' '.join(map(str, names))} ending at {checks[0].get('endpoint')}, "
                       f"not through {' '.join(pins)}")
    try:
        return {point["pin"]: (float(point["arrival"]), float(point["slew"])) for point in points}
    except (KeyError, TypeError, ValueError) as error:
        raise StaError(f"{where}: a pin without arrival or slew ({error})") from error


def read_wires(text, time_unit, where="wires"):
    """Wire delay in seconds from each driver pin to each pin it drives, by edge, from report_edges.

    OpenSTA prints min:max in the Liberty's time unit; the max is what report_checks puts on a path.
    """
    edges = {"^": "rise", "v": "fall"}
    delays = {}
    pair = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        head = _WIRE_HEAD.match(line)
        row = _WIRE_ROW.match(line)
        if head:
            pair = head.groups()
            if pair in delays:
                raise StaError(f"{where}:{number}: the wire {pair[0]} -> {pair[1]} a second time")
            delays[pair] = {}
        elif row and pair and row.group(1) == row.group(2) and edges[row.group(1)] not in delays[pair]:
            delays[pair][edges[row.group(1)]] = float(row.group(4)) * time_unit
        else:
            raise StaError(f"{where}:{number}: not a report_edges line of a wire: {line!r}")
    for (driver, sink), found in delays.items():
        if set(found) != {"rise", "fall"}:
            raise StaError(f"{where}: the wire {driver} -> {sink} has {', '.join(sorted(found)) or 'no'} edges, "
                           f"not rise and fall")
    return delays


def read_limits(text, where="limits"):
    """Breaches of max_transition and max_capacitance from report_check_types, as text."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.strip() in ("max slew", "max capacitance"):
            current = line.strip()
            sections[current] = []
            continue
        match = _LIMIT_ROW.match(line.strip())
        if match and current:
            sections[current].append(match.groups())
    breaches = []
    for section in ("max slew", "max capacitance"):
        if not sections.get(section):
            raise StaError(f"{where}: report_check_types gave no {section} row")
        for pin, limit, value, slack, verdict in sections[section]:
            if verdict == "VIOLATED" or float(slack) < 0:
                breaches.append(f"{section} at {pin} {value} over {limit}")
    return breaches


def _execute(run):
    return run.execute()


def run_all(runs, jobs=2):
    runs = list(runs)
    pool = Parallel(n_jobs=jobs)
    pool(delayed(_execute)(run) for run in runs if not run.cached())
    for run in runs:
        run.execute()
    return runs

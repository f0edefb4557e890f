"""Reading the tables and run.json of lirac paths, signoff's reference tables and its report.json."""

import csv
import json
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from lirac.kit import CORNERS
from lirac.paths import runs as sta_runs
from lirac.paths.correlate import CASES
from lirac.paths.figures import COLUMNS, GATE_PCT

GATED = "error_pct"
KIT = "kit_error_pct"
SDF = "sdf_error_pct"
D2M = "d2m_error_pct"
PI = "pi_error_pct"
PRIMA = "prima_error_pct"
RUNS = {GATED: "gated (own Liberty)", KIT: "shipped Liberty", "case_only_error_pct": "case only",
        "two_pole_error_pct": "two-pole", "arnoldi_error_pct": "Arnoldi", SDF: "SDF", D2M: "D2M SDF",
        PI: "pi model", PRIMA: "prima (own CCS Liberty)"}

# our own Liberty's columns, empty where own_liberty_reason says why it did not time the path
OWN_COLUMNS = ("sta_ps", GATED, "worst_stage", "worst_stage_ps", PI, PRIMA)

# in and the first cell's input pin are one node
INPUT_STEP_PS = 1e-6
STAGE_NUMBERS = ("ngspice_ps", "sta_ps", "ngspice_slew_ps", "sta_slew_ps")
KIT_MISS = {"text": ("path", "corner", "edge", "stages", "worst_stage", "cell", "pin"),
            "numbers": ("error_pct", "stage_ps", "ngspice_ps", "kit_ps", "ngspice_slew_ps", "kit_slew_ps"),
            "optional": ("own_error_pct", "own_ps", "own_slew_ps")}
KIT_SLEW_MISS = {"text": ("path", "pin", "corner", "edge", "cell", "related_pin"),
                 "numbers": ("error_pct", "ngspice_slew_ps", "kit_slew_ps"),
                 "optional": ("own_slew_ps",)}

# run.json rounds the error to 3 decimals, as correlation.csv does
ROUNDING_PCT = 5e-4

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
REFERENCE_PCT = 25.0

# We divide by at least 1 fs, as signoff does, so that a kit entry of zero gives a finite error.
KIT_FLOOR_PS = 1e-3


class ReportError(Exception):
    pass


@dataclass
class PathEdge:
    path: str
    corner: str
    edge: str
    stages: str
    ngspice_ps: float
    sta_ps: float  # our own Liberty's, as are the worst stage's; None where it did not time the path
    errors: dict  # column -> percent, None where the run did not time the path
    worst_stage: str
    worst_stage_ps: float
    own_reason: str
    kit_sta_ps: float
    kit_worst_stage: str
    kit_worst_stage_ps: float


@dataclass
class Stage:
    instance: str
    pin: str
    cell_ps: tuple  # (ngspice, OpenSTA), input pin to output pin
    wire_ps: tuple  # (ngspice, OpenSTA), output pin to the next stage's input pin or out
    slew_ps: tuple  # (ngspice, OpenSTA) at the output pin
    input_slew_ps: tuple = None  # (ngspice, OpenSTA) at the input pin
    sink_slew_ps: tuple = None  # (ngspice, OpenSTA) at the next stage's input pin or out


@dataclass
class KitEdge:
    miss: dict  # the entry of run.json's kit_misses
    cells: list  # cell of each stage, without the library prefix
    shipped: list  # Stage of the shipped run
    own: list  # Stage of the own-Liberty run; None where it did not time the path


@dataclass
class Kit:
    edges: list  # KitEdge, in the order of run.json
    slew_misses: list  # the entries of run.json's kit_slew_misses
    cases: set  # names of the hand-drawn cases


@dataclass
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float

    @property
    def judged(self):
        return self.table.startswith("cell_") or self.table.endswith("_transition")

    @property
    def error_pct(self):
        return 100.0 * (self.own_ps - self.kit_ps) / max(abs(self.kit_ps), KIT_FLOOR_PS)


@dataclass
class Arc:
    cell: str
    arc: str
    table: str
    errors: list

    @property
    def median_abs_pct(self):
        return statistics.median(abs(error) for error in self.errors)

    @property
    def worst_pct(self):
        return worst(self.errors)


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


# CSV reading

def _number(text, where, column):
    if text is None or not text.strip():
        raise ReportError(f"{where}: {column} is empty")
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {column} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {column} is {text!r}, not a finite number")
    return value


def _read_csv(path, columns):
    """Rows as (where, dict), after the header is checked for every column."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None:
                raise ReportError(f"{path} is empty")
            missing = [column for column in columns if column not in reader.fieldnames]
            if missing:
                raise ReportError(f"{path} lacks the column{'s' * (len(missing) > 1)} {', '.join(missing)}")
            rows = []
            for row in reader:
                where = f"{path}:{reader.line_num}"
                if None in row:
                    raise ReportError(f"{where}: the row has more fields than the header")
                if None in row.values():
                    raise ReportError(f"{where}: the row has fewer fields than the header")
                rows.append((where, row))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path} cannot be read: {error}") from error
    if not rows:
        raise ReportError(f"{path} holds no rows")
    return rows


def corner_rows(folder, corners, name, columns, text):
    """(corner, where, row) of the table name in each corner folder of lirac paths, once its text
    columns are filled and its corner is the folder's."""
    for corner in corners:
        path = Path(folder) / corner / name
        if not path.is_file():
            raise ReportError(f"{path} is missing; run lirac paths for corner {corner}")
        for where, row in _read_csv(path, columns):
            for column in text:
                if not row[column]:
                    raise ReportError(f"{where}: {column} is empty")
            if row["corner"] != corner:
                raise ReportError(f"{where}: corner is {row['corner']!r} in the folder of corner {corner}")
            yield corner, where, row


# path correlation

def read_correlation(path, corner):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run lirac paths for corner {corner}")
    edges = []
    for where, row in _read_csv(path, COLUMNS):
        for column in ("path", "edge", "kit_worst_stage"):
            if not row[column]:
                raise ReportError(f"{where}: {column} is empty")
        if row["corner"] != corner:
            raise ReportError(f"{where}: corner is {row['corner']!r} in the folder of corner {corner}")

        reason = row["own_liberty_reason"].strip()
        for column in OWN_COLUMNS:
            if reason and row[column].strip():
                raise ReportError(f"{where}: {column} is filled although own_liberty_reason says {reason!r}")
            if not reason and not row[column].strip():
                raise ReportError(f"{where}: {column} is empty and own_liberty_reason gives no reason")

        def own(column):
            return None if reason else _number(row[column], where, column)

        # the pi run reads our own Liberty too
        errors = {column: own(column) if column in (GATED, PI, PRIMA) else _number(row[column], where, column)
                  for column in RUNS}
        edges.append(PathEdge(row["path"], corner, row["edge"], row["stages"],
                              _number(row["ngspice_ps"], where, "ngspice_ps"), own("sta_ps"), errors,
                              row["worst_stage"] or None, own("worst_stage_ps"), reason,
                              _number(row["kit_sta_ps"], where, "kit_sta_ps"), row["kit_worst_stage"],
                              _number(row["kit_worst_stage_ps"], where, "kit_worst_stage_ps")))
    return edges


def corner_order(name):
    """Corners in the order of the corner table (tt, ss, ff), then any other by name."""
    order = list(CORNERS)
    return (order.index(name) if name in order else len(order), name)


def read_paths(folder):
    """{corner: [PathEdge]} from every corner folder under folder, in the corner table's order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder} does not exist; run lirac paths first")
    corners = sorted((entry.name for entry in folder.iterdir() if entry.is_dir() and entry.name != CASES),
                     key=corner_order)
    if not corners:
        raise ReportError(f"{folder} holds no corner folder")
    return {corner: read_correlation(folder / corner / "correlation.csv", corner) for corner in corners}


def _json_file(path, missing="run lirac paths"):
    """A JSON file of lirac paths, or of the run that `missing` names; a missing or garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; {missing}")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} cannot be read: {error}") from error


def _run_json(folder):
    """run.json of lirac paths, which the report needs for its cases and the kit's misses."""
    path = Path(folder) / "run.json"
    run = _json_file(path)
    if not isinstance(run, dict):
        raise ReportError(f"{path} is not a table")
    return path, run


def _listed_cases(folder):
    """(case, corner) of every corner at which run.json says a case ran."""
    path, run = _run_json(folder)
    cases = run.get("cases")
    if not isinstance(cases, dict):
        raise ReportError(f"{path}: cases is not a table of cases")
    found = set()
    for name, case in cases.items():
        if isinstance(case, dict) and "corner" in case and "corners" not in case:
            raise ReportError(f"{path}: case {name} names one corner, as run.json did before cases ran at several; "
                              "run lirac paths again")
        corners = case.get("corners") if isinstance(case, dict) else None
        if not isinstance(corners, dict) or not corners or not all(
                isinstance(corner, dict) and isinstance(corner.get("edges"), dict) for corner in corners.values()):
            raise ReportError(f"{path}: case {name} is not a table of its corners, each with its edges")
        found |= {(name, corner) for corner in corners}
    return found


def read_cases(folder):
    """[PathEdge] of the hand-drawn cases under folder/cases, by corner; empty when the run had none.

    The tables must hold exactly the cases that run.json names, each at every one of its corners.
    """
    folder = Path(folder)
    cases = folder / CASES
    edges = []
    if cases.is_dir():
        corners = sorted((entry.name for entry in cases.iterdir() if entry.is_dir()), key=corner_order)
        if not corners:
            raise ReportError(f"{cases} holds no corner folder")
        for corner in corners:
            edges += read_correlation(cases / corner / "correlation.csv", corner)

    listed = _listed_cases(folder)
    held = {(edge.path, edge.corner) for edge in edges}
    if listed - held:
        name, corner = min(listed - held)
        raise ReportError(f"{folder / 'run.json'} names the case {name} at {corner}, which "
                          f"{cases / corner / 'correlation.csv'} does not hold")
    if held - listed:
        name, corner = min(held - listed)
        raise ReportError(f"{cases / corner / 'correlation.csv'} holds the case {name}, which "
                          f"{folder / 'run.json'} does not name at {corner}")
    return edges


# the kit's shipped Liberty

def _json_number(value, where, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: {key} is {value!r}, not a finite number")
    return float(value)


def _entries(path, run, key, fields):
    """The list key of run.json, after every entry is checked to hold its fields."""
    entries = run.get(key)
    if not isinstance(entries, list):
        raise ReportError(f"{path} holds no list {key}; run lirac paths again")
    for number, entry in enumerate(entries):
        where = f"{path}: {key}[{number}]"
        if not isinstance(entry, dict):
            raise ReportError(f"{where} is not a table")
        missing = [name for group in fields.values() for name in group if name not in entry]
        if missing:
            raise ReportError(f"{where} lacks {', '.join(missing)}")
        for name in fields["text"]:
            if not isinstance(entry[name], str) or not entry[name]:
                raise ReportError(f"{where}: {name} is {entry[name]!r}, not a name")
        for name in fields["numbers"]:
            _json_number(entry[name], where, name)
        for name in fields["optional"]:
            if entry[name] is not None:
                _json_number(entry[name], where, name)
    return entries


def _stages(pins, where):
    """The Stage of each cell from the pins of one run, in to out."""
    if not isinstance(pins, list) or not all(isinstance(pin, dict) for pin in pins):
        raise ReportError(f"{where} is not a list of pins")
    for pin in pins:
        missing = [name for name in ("pin",) + STAGE_NUMBERS if name not in pin]
        if missing:
            raise ReportError(f"{where}: a pin lacks {', '.join(missing)}")
        for name in STAGE_NUMBERS:
            _json_number(pin[name], f"{where} {pin['pin']}", name)
    names = [pin["pin"] for pin in pins]
    if len(names) < 4 or len(names) % 2 or names[0] != "in" or names[-1] != "out":
        raise ReportError(f"{where}: the pins {' '.join(map(str, names))} do not run from in through cells to out")

    def step(start, end):
        return tuple(pins[end][name] - pins[start][name] for name in ("ngspice_ps", "sta_ps"))

    # in is the first cell's input pin in ngspice, and OpenSTA has no wire between them, so the stages'
    # cell and wire parts add up to the path's delay.
    if any(abs(value) > INPUT_STEP_PS for value in step(0, 1)):
        raise ReportError(f"{where}: {names[1]} is reached {step(0, 1)} ps after in, not with it")

    found = []
    for start in range(1, len(pins) - 1, 2):
        instance, _, pin = str(names[start]).partition("/")
        if not pin or str(names[start + 1]).partition("/")[0] != instance:
            raise ReportError(f"{where}: {names[start]} and {names[start + 1]} are not the pins of one cell")
        found.append(Stage(instance, pin, step(start, start + 1), step(start + 1, start + 2),
                           (pins[start + 1]["ngspice_slew_ps"], pins[start + 1]["sta_slew_ps"]),
                           (pins[start]["ngspice_slew_ps"], pins[start]["sta_slew_ps"]),
                           (pins[start + 2]["ngspice_slew_ps"], pins[start + 2]["sta_slew_ps"])))
    return found


def read_stages(path):
    """{path: {edge: {run: [Stage]}}} from stages.json of lirac paths; every edge has the shipped run."""
    path = Path(path)
    found = _json_file(path)
    if not isinstance(found, dict):
        raise ReportError(f"{path} is not a table of paths")
    for name, edges in found.items():
        if not isinstance(edges, dict):
            raise ReportError(f"{path}: {name} is not a table of edges")
        for edge, runs in edges.items():
            where = f"{path}: {name} {edge}"
            if not isinstance(runs, dict) or sta_runs.KIT not in runs:
                raise ReportError(f"{where} holds no {sta_runs.KIT} run")
            for run in runs:
                runs[run] = _stages(runs[run], f"{where} {run}")
    return found


def stage_cells(description, where):
    """(cell, input pin) of each stage in a stages column such as 'buf_8 A, mux2_1 S (A0=0,A1=1)'."""
    found = []
    for part in description.split(", "):
        words = part.split()
        if len(words) < 2:
            raise ReportError(f"{where}: {description!r} does not give a cell and pin for every stage")
        found.append((words[0], words[1]))
    return found


def _hold_to_tables(path, misses, edges):
    """run.json's kit misses must be exactly the path edges of the tables beyond the gate."""
    rows = {(edge.path, edge.corner, edge.edge): edge for edge in edges}
    listed = set()
    for miss in misses:
        key = (miss["path"], miss["corner"], miss["edge"])
        name = f"{miss['path']} at {miss['corner']} {miss['edge']}"
        if key in listed:
            raise ReportError(f"{path} lists the kit miss of {name} twice")
        listed.add(key)
        if key not in rows:
            raise ReportError(f"{path} lists a kit miss of {name}, which no correlation.csv holds")
        error = rows[key].errors[KIT]
        if abs(error - miss["error_pct"]) > ROUNDING_PCT or abs(miss["error_pct"]) < GATE_PCT:
            raise ReportError(f"{path} lists a kit miss of {name} at {miss['error_pct']:+.3f}%, where its "
                              f"correlation.csv gives kit_error_pct {error:+.3f}%")
    for key, edge in rows.items():
        if abs(edge.errors[KIT]) > GATE_PCT and key not in listed:
            raise ReportError(f"{path} does not list the kit miss of {edge.path} at {edge.corner} {edge.edge} "
                              f"({edge.errors[KIT]:+.3f}%)")


def read_kit(folder, edges, cases):
    """The misses of the shipped Liberty from run.json, held to the correlation tables, each with its stages
    from stages.json."""
    folder = Path(folder)
    path, run = _run_json(folder)
    misses = _entries(path, run, "kit_misses", KIT_MISS)
    slew_misses = _entries(path, run, "kit_slew_misses", KIT_SLEW_MISS)
    names = {name for name, _ in _listed_cases(folder)}
    _hold_to_tables(path, misses, [edge for found in edges.values() for edge in found] + list(cases))

    files = {}
    found = []
    for miss in misses:
        table = folder / (CASES if miss["path"] in names else "") / miss["corner"] / "stages.json"
        if table not in files:
            files[table] = read_stages(table)
        runs = files[table].get(miss["path"], {}).get(miss["edge"])
        where = f"{table}: {miss['path']} {miss['edge']}"
        if runs is None:
            raise ReportError(f"{table} holds no {miss['edge']} edge of {miss['path']}, which {path} lists as a "
                              "kit miss")
        shipped, own = runs[sta_runs.KIT], runs.get(sta_runs.OWN)
        if (own is None) != (miss["own_error_pct"] is None):
            raise ReportError(f"{where}: the {sta_runs.OWN} run is {'missing' if own is None else 'there'}, "
                              f"but {path} gives own_error_pct {miss['own_error_pct']}")
        if own is not None and [(stage.instance, stage.pin) for stage in own] != \
                [(stage.instance, stage.pin) for stage in shipped]:
            raise ReportError(f"{where}: the {sta_runs.OWN} run has other stages than the {sta_runs.KIT} run")
        cells = stage_cells(miss["stages"], f"{path}: {miss['path']}")
        if [pin for _, pin in cells] != [stage.pin for stage in shipped]:
            raise ReportError(f"{where}: the stages {miss['stages']!r} of {path} are not those of the pins")
        instances = [stage.instance for stage in shipped]
        if miss["worst_stage"] not in instances or \
                cells[instances.index(miss["worst_stage"])] != (miss["cell"].removeprefix("sg13g2_"), miss["pin"]):
            raise ReportError(f"{where}: {path} names the worst stage {miss['worst_stage']} {miss['cell']} "
                              f"{miss['pin']}, which the path does not have")
        found.append(KitEdge(miss, [cell for cell, _ in cells], shipped, own))
    return Kit(found, slew_misses, names)


# signoff's reference check

def reference_path(signoff, corner):
    return Path(signoff) / "models" / f"reference.{corner}.csv"


def read_reference(signoff, corner):
    path = reference_path(signoff, corner)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run signoff on this Liberty first")
    entries = []
    for where, row in _read_csv(path, REFERENCE_COLUMNS):
        for column in ("cell", "arc", "table"):
            if not row[column]:
                raise ReportError(f"{where}: {column} is empty")
        entries.append(Entry(row["cell"], row["arc"], row["timing_type"], row["table"], row["index"],
                             _number(row["own_ps"], where, "own_ps"), _number(row["kit_ps"], where, "kit_ps")))
    if not any(entry.judged for entry in entries):
        raise ReportError(f"{path} holds no delay or slew entry")
    return entries


def arcs(entries):
    """Delay and slew entries gathered by cell, arc and table, in the file's order."""
    found = {}
    for entry in entries:
        if entry.judged:
            key = (entry.cell, entry.arc, entry.table)
            found.setdefault(key, Arc(*key, [])).errors.append(entry.error_pct)
    return list(found.values())


def read_signoff(signoff, corners):
    """The reference check of report.json: its status, its items and figures by corner, and the items of no corner."""
    path = Path(signoff) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing; run signoff run signoff/lirac.toml --only reference") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} cannot be read: {error}") from error

    try:
        check = report["checks"]["reference"]
        status = check["status"]
        items = [(item["name"], item["status"], item["text"]) for item in check["items"]]
        figures = report.get("figures", {})
    except (KeyError, TypeError):
        raise ReportError(f"{path} holds no reference check with a status and items") from None
    if not isinstance(figures, dict):
        raise ReportError(f"{path}: figures is not a table")

    if not all(isinstance(value, (int, float)) for value in figures.values()):
        raise ReportError(f"{path}: a figure is not a number")

    found = {"status": status, "items": {}, "figures": {}}
    for corner in corners:
        prefix = f"{corner}/"
        found["items"][corner] = [item for item in items if item[0].startswith(prefix)]
        if not found["items"][corner]:
            raise ReportError(f"{path} holds no reference item of corner {corner}")
        found["figures"][corner] = {name: value for name, value in figures.items()
                                    if name.startswith(f"kit_median_error_{corner}_") and name.endswith("_pct")}
    found["general"] = [item for item in items if not any(item[0].startswith(f"{corner}/") for corner in corners)]
    return found

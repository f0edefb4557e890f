"""The list of unmet figures, signoff/pending, held to what the build left out."""

import json
import re
import tomllib
from pathlib import Path

NAME = "lirac"
GATED_CHECKS = ("arcs", "reference")
ACCURACY_SPECS = ("path_error_pct", "elmore_moment_error_pct", "t50_over_elmore_count")
_PRESENT = re.compile(rf"^{NAME}:liberty:([^/]+)/([^/]+)/present$")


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
        if len(parts) >= 2 and parts[0] in (NAME, "*") and parts[1] in GATED_CHECKS:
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


def check(pending_path, left_out_path, study_cells, limits_path):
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
    return rows, problems(rows, left_out, study_cells, locked_cells(limits_path))

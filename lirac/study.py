"""Study files: what a run characterises, and where."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from lirac.kit import CORNERS, KIT_NAME, KitError


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Study:
    path: Path
    kit: str
    corners: tuple
    cells: tuple
    jobs: int


def read_study(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from error

    known = {"kit", "corners", "cells", "characterise"}
    unknown = set(data) - known
    if unknown:
        raise StudyError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("kit", "corners", "cells"):
        if key not in data:
            raise StudyError(f"{path}: no {key}")
    if data["kit"] != KIT_NAME:
        raise KitError(f"{path}: kit {data['kit']!r} is not supported; Lirac runs on {KIT_NAME} only")

    corners = _names(path, data, "corners", "corner", "tt")
    for corner in corners:
        if corner not in CORNERS:
            raise StudyError(f"{path}: corner {corner!r} is not in the corner table")
    cells = _names(path, data, "cells", "cell", "sg13g2_inv_4")

    characterise = data.get("characterise", {})
    if not isinstance(characterise, dict):
        raise StudyError(f"{path}: characterise must be a table")
    jobs = characterise.get("jobs", 2)
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise StudyError(f"{path}: characterise.jobs must be a whole number of at least 1")
    return Study(path, data["kit"], corners, cells, jobs)


def check_cells(study, kit):
    """Stop before the first run when the study names a cell the kit does not hold."""
    known = kit.cells
    for cell in study.cells:
        if cell not in known:
            raise StudyError(f"{study.path}: cell {cell!r} is not in the kit's cell library ({kit.cell_netlist})")


def _names(path, data, key, what, example):
    # a TOML string here would otherwise be read letter by letter
    names = data[key]
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise StudyError(f'{path}: {key} must be a list of {what} names, such as {key} = ["{example}"]')
    if not names:
        raise StudyError(f"{path}: {key} is empty; name at least one {what}")
    for name in names:
        if names.count(name) > 1:
            raise StudyError(f"{path}: {what} {name!r} is named twice in {key}")
    return tuple(names)

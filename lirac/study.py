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

    corners = tuple(data["corners"])
    for corner in corners:
        if corner not in CORNERS:
            raise StudyError(f"{path}: corner {corner!r} is not in the corner table")
    cells = tuple(data["cells"])
    if not cells or len(set(cells)) != len(cells):
        raise StudyError(f"{path}: the cell list is empty or names a cell twice")

    characterise = data.get("characterise", {})
    jobs = characterise.get("jobs", 2)
    if not isinstance(jobs, int) or jobs < 1:
        raise StudyError(f"{path}: characterise.jobs must be a whole number of at least 1")
    return Study(path, data["kit"], corners, cells, jobs)

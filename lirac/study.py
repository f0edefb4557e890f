"""Study files: what a run characterises, and where."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from lirac.kit import CORNERS, KIT_NAME, KitError
from lirac.wire.tree import Layer


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Study:
    path: Path
    kit: str
    corners: tuple
    cells: tuple
    jobs: int
    wires: "Wires" = None
    paths: "Paths" = None


@dataclass(frozen=True)
class Wires:
    source: str
    section_um: float
    layers: tuple
    check: "WireCheck" = None


@dataclass(frozen=True)
class WireCheck:
    trees: int
    tree_seed: int
    ladders: int
    ladder_seed: int
    length_um: tuple  # shortest and longest, drawn log-uniform
    pin_ff: tuple  # sink pin capacitance of the bare trees, drawn uniform


@dataclass(frozen=True)
class Paths:
    count: int
    seed: int
    stages: tuple  # least and most
    length_um: tuple  # shortest and longest net, drawn log-uniform
    input_slew: tuple  # in the Liberty header's time unit
    load: tuple  # set_load on out, in the header's capacitance unit
    branched_share: float  # share of nets drawn as branched trees
    redraws: int
    cases: tuple = ()  # case files, each a path drawn by hand


def read_study(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from error

    known = {"kit", "corners", "cells", "characterise", "wires", "paths"}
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
    wires = _wires(path, data["wires"]) if "wires" in data else None
    paths = _paths(path, data["paths"]) if "paths" in data else None
    if paths and not wires:
        raise StudyError(f"{path}: [paths] needs the [wires] layers its nets are drawn on")
    return Study(path, data["kit"], corners, cells, jobs, wires, paths)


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


def _table(path, data, key):
    if not isinstance(data, dict):
        raise StudyError(f"{path}: {key} must be a table")
    return data


def _number(path, table, section, key, positive=True):
    if key not in table:
        raise StudyError(f"{path}: [{section}] has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (positive and not value > 0):
        raise StudyError(f"{path}: {section}.{key} must be a number above zero, not {value!r}")
    return float(value)


def _count(path, table, section, key, least):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise StudyError(f"{path}: {section}.{key} must be a whole number of at least {least}, not {value!r}")
    return value


def _range(path, table, section, key):
    value = table.get(key)
    if (not isinstance(value, list) or len(value) != 2 or
            not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in value)
            or value[0] > value[1]):
        raise StudyError(f"{path}: {section}.{key} must be [least, most], both above zero, not {value!r}")
    return tuple(float(v) for v in value)


def _wires(path, data):
    data = _table(path, data, "wires")
    unknown = set(data) - {"source", "section_um", "layers", "check"}
    if unknown:
        raise StudyError(f"{path}: unknown keys in [wires]: {', '.join(sorted(unknown))}")
    source = data.get("source")
    if not isinstance(source, str) or not source.strip():
        raise StudyError(f"{path}: [wires] must name the source of its layer values in source")
    layers = _table(path, data.get("layers"), "wires.layers")
    if not layers:
        raise StudyError(f"{path}: [wires.layers] names no layer")
    parsed = []
    for name, values in layers.items():
        values = _table(path, values, f"wires.layers.{name}")
        unknown = set(values) - {"ohm_per_um", "ff_per_um"}
        if unknown:
            raise StudyError(f"{path}: unknown keys in [wires.layers.{name}]: {', '.join(sorted(unknown))}")
        parsed.append(Layer(name, _number(path, values, f"wires.layers.{name}", "ohm_per_um"),
                            _number(path, values, f"wires.layers.{name}", "ff_per_um")))
    check = _wire_check(path, data["check"]) if "check" in data else None
    return Wires(source, _number(path, data, "wires", "section_um"), tuple(parsed), check)


def _wire_check(path, data):
    data = _table(path, data, "wires.check")
    known = {"trees", "tree_seed", "ladders", "ladder_seed", "length_um", "pin_ff"}
    unknown = set(data) - known
    if unknown:
        raise StudyError(f"{path}: unknown keys in [wires.check]: {', '.join(sorted(unknown))}")
    return WireCheck(
        trees=_count(path, data, "wires.check", "trees", 0),
        tree_seed=_count(path, data, "wires.check", "tree_seed", 0),
        ladders=_count(path, data, "wires.check", "ladders", 0),
        ladder_seed=_count(path, data, "wires.check", "ladder_seed", 0),
        length_um=_range(path, data, "wires.check", "length_um"),
        pin_ff=_range(path, data, "wires.check", "pin_ff"),
    )


def _paths(path, data):
    data = _table(path, data, "paths")
    known = {"count", "seed", "stages", "length_um", "input_slew", "load", "branched_share", "redraws", "cases"}
    unknown = set(data) - known
    if unknown:
        raise StudyError(f"{path}: unknown keys in [paths]: {', '.join(sorted(unknown))}")
    stages = data.get("stages")
    if (not isinstance(stages, list) or len(stages) != 2 or not all(isinstance(v, int) for v in stages)
            or not 1 <= stages[0] <= stages[1]):
        raise StudyError(f"{path}: paths.stages must be [least, most] whole numbers, not {stages!r}")
    share = data.get("branched_share")
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share <= 1:
        raise StudyError(f"{path}: paths.branched_share must lie between 0 and 1, not {share!r}")
    cases = data.get("cases", [])
    if not isinstance(cases, list) or not all(isinstance(case, str) and case.strip() for case in cases):
        raise StudyError(f"{path}: paths.cases must be a list of case files, not {cases!r}")
    return Paths(
        count=_count(path, data, "paths", "count", 1),
        seed=_count(path, data, "paths", "seed", 0),
        stages=tuple(stages),
        length_um=_range(path, data, "paths", "length_um"),
        input_slew=_range(path, data, "paths", "input_slew"),
        load=_range(path, data, "paths", "load"),
        branched_share=float(share),
        redraws=_count(path, data, "paths", "redraws", 0),
        cases=tuple(cases),
    )

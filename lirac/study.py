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
    library: Path = Path("build/lib")  # the written Liberty by corner, with the run's reports
    sample: tuple = ()  # the cells characterised afresh where the others come from a committed Liberty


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
    sweep: "Sweep" = None


@dataclass(frozen=True)
class Sweep:
    """The wire-estimate report's length sweep: each driver into one sink over a single ladder, per layer."""

    drivers: tuple  # cells whose first input drives the ladder
    sink: str  # the cell the ladder ends in
    input_slew: float  # in the Liberty header's time unit
    load: float  # set_load on out, in the header's capacitance unit
    tail_um: float  # the sink's own net to out, on the same layer
    lengths: tuple  # ((layer name, (length in µm, ...)), ...), each rising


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
            raise StudyError(f"{path}: corner {corner!r} is not in the corner table; the corners are "
                             f"{', '.join(CORNERS)}")
    cells = _names(path, data, "cells", "cell", "sg13g2_inv_4")

    characterise = data.get("characterise", {})
    if not isinstance(characterise, dict):
        raise StudyError(f"{path}: characterise must be a table")
    jobs = characterise.get("jobs", 2)
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise StudyError(f"{path}: characterise.jobs must be a whole number of at least 1")
    unknown = set(characterise) - {"jobs", "library", "sample"}
    if unknown:
        raise StudyError(f"{path}: unknown keys in [characterise]: {', '.join(sorted(unknown))}")
    library = characterise.get("library", "build/lib")
    if not isinstance(library, str) or not library.startswith("build/"):
        raise StudyError(f"{path}: characterise.library must be a folder under build/, such as \"build/lib\"")
    sample = ()
    if "sample" in characterise:
        sample = _names(path, characterise, "sample", "cell", "sg13g2_inv_4")
        for cell in sample:
            if cell not in cells:
                raise StudyError(f"{path}: characterise.sample names {cell!r}, not one of the study's cells")
    wires = _wires(path, data["wires"]) if "wires" in data else None
    paths = _paths(path, data["paths"]) if "paths" in data else None
    if paths and not wires:
        raise StudyError(f"{path}: [paths] needs the [wires] layers its nets are drawn on")
    if paths and paths.sweep:
        names = {layer.name for layer in wires.layers}
        for layer, _ in paths.sweep.lengths:
            if layer not in names:
                raise StudyError(f"{path}: paths.sweep.length_um names layer {layer!r}, not one of "
                                 f"[wires.layers]")
        for cell in paths.sweep.drivers + (paths.sweep.sink,):
            if cell not in cells:
                raise StudyError(f"{path}: the sweep's cell {cell!r} is not one of the study's cells")
    return Study(path, data["kit"], corners, cells, jobs, wires, paths, Path(library), sample)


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


def _section(path, data, section, known):
    """The table of a section, whose keys must all be known."""
    data = _table(path, data, section)
    unknown = set(data) - known
    if unknown:
        raise StudyError(f"{path}: unknown keys in [{section}]: {', '.join(sorted(unknown))}")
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
    data = _section(path, data, "wires", {"source", "section_um", "layers", "check"})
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
    data = _section(path, data, "wires.check",
                    {"trees", "tree_seed", "ladders", "ladder_seed", "length_um", "pin_ff"})
    return WireCheck(
        trees=_count(path, data, "wires.check", "trees", 0),
        tree_seed=_count(path, data, "wires.check", "tree_seed", 0),
        ladders=_count(path, data, "wires.check", "ladders", 0),
        ladder_seed=_count(path, data, "wires.check", "ladder_seed", 0),
        length_um=_range(path, data, "wires.check", "length_um"),
        pin_ff=_range(path, data, "wires.check", "pin_ff"),
    )


def _paths(path, data):
    data = _section(path, data, "paths", {"count", "seed", "stages", "length_um", "input_slew", "load",
                                          "branched_share", "redraws", "cases", "sweep"})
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
        sweep=_sweep(path, data["sweep"]) if "sweep" in data else None,
    )


def _sweep(path, data):
    data = _section(path, data, "paths.sweep", {"drivers", "sink", "input_slew", "load", "tail_um", "length_um"})
    drivers = _names(path, data, "drivers", "driver cell", "sg13g2_buf_8") if "drivers" in data else ()
    if not drivers:
        raise StudyError(f"{path}: [paths.sweep] has no drivers")
    sink = data.get("sink")
    if not isinstance(sink, str) or not sink:
        raise StudyError(f"{path}: paths.sweep.sink must name a cell, not {sink!r}")
    lengths = _table(path, data.get("length_um"), "paths.sweep.length_um")
    if not lengths:
        raise StudyError(f"{path}: [paths.sweep.length_um] names no layer")
    parsed = []
    for layer, values in lengths.items():
        if (not isinstance(values, list) or not values
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in values)
                or any(b <= a for a, b in zip(values, values[1:]))):
            raise StudyError(f"{path}: paths.sweep.length_um.{layer} must list rising lengths above zero, "
                             f"not {values!r}")
        parsed.append((layer, tuple(float(v) for v in values)))
    return Sweep(drivers, sink, _number(path, data, "paths.sweep", "input_slew"),
                 _number(path, data, "paths.sweep", "load"), _number(path, data, "paths.sweep", "tail_um"),
                 tuple(parsed))

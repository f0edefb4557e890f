"""The check that OpenSTA's prima calculator timed every path stage itself (N29)."""

import re
from dataclasses import dataclass
from pathlib import Path

from lirac.formats.liberty import CURRENT_TABLES, text_of
from lirac.kit import parse_liberty_text

_SIMULATED = re.compile(r"^ccs_dcalc: pin (\S+) node \d+\s*$", re.M)
_SPEF_DRIVER = re.compile(r"^\*I (\S+):(\S+) O\s*$", re.M)
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LOAD = re.compile(rf"^(\S+) ({_NUMBER}) ({_NUMBER})$")


class PrimaError(Exception):
    pass


@dataclass(frozen=True)
class Axes:
    """The span of one arc's current vectors, in the Liberty's units."""

    slew: tuple
    load: tuple

    def holds(self, slew, load):
        return self.slew[0] <= slew <= self.slew[1] and self.load[0] <= load <= self.load[1]


@dataclass
class CurrentLibrary:
    """What prima needs from a corner's Liberty files: VDD in voltage_map, and by (cell, related pin)
    the span of every arc's current vectors, or why an arc has none."""

    supply: bool
    arcs: dict  # (cell, related pin) -> Axes or a reason


def _vector_span(group, where):
    slews, loads = [], []
    for vector in group.get_groups("vector"):
        try:
            slews.append(float(text_of(vector.get("index_1")[0]).strip('"')))
            loads.append(float(text_of(vector.get("index_2")[0]).strip('"')))
        except (TypeError, ValueError, IndexError):
            raise PrimaError(f"{where}: a vector without one index_1 and one index_2 value") from None
    if not slews:
        raise PrimaError(f"{where}: no vector")
    return (min(slews), max(slews)), (min(loads), max(loads))


def read_currents(files, cells):
    """The CurrentLibrary of the Liberty files, for the cells named."""
    supply, arcs = False, {}
    for path in files:
        library = parse_liberty_text(Path(path).read_text(), cells=cells)
        for attribute in library.attributes:
            if attribute.name == "voltage_map" and text_of(attribute.value[0]).strip('"') == "VDD":
                supply = True
        for cell in library.get_groups("cell"):
            name = text_of(cell.args[0]).strip('"')
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    related = text_of(timing.get("related_pin")).strip('"')
                    key = (name, related)
                    if isinstance(arcs.get(key), str):
                        continue
                    where = f"{Path(path).name} {name} {related}"
                    missing = [kind for kind in CURRENT_TABLES if len(timing.get_groups(kind)) != 1]
                    if missing:
                        when = timing.get("when")
                        arcs[key] = (f"its arc{'' if when is None else ' when ' + text_of(when)} has no "
                                     f"{' or '.join(missing)}")
                        continue
                    spans = [_vector_span(timing.get_groups(kind)[0], f"{where} {kind}") for kind in CURRENT_TABLES]
                    slew = (max(span[0][0] for span in spans), min(span[0][1] for span in spans))
                    load = (max(span[1][0] for span in spans), min(span[1][1] for span in spans))
                    if key in arcs:
                        slew = (max(slew[0], arcs[key].slew[0]), min(slew[1], arcs[key].slew[1]))
                        load = (max(load[0], arcs[key].load[0]), min(load[1], arcs[key].load[1]))
                    arcs[key] = Axes(slew, load)
    return CurrentLibrary(supply, arcs)


def read_loads(text, where="loads.txt"):
    """{driver pin: (least, greatest) load} from the prima run's loads.txt, in the Liberty's unit."""
    loads = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _LOAD.match(line.strip())
        if not match or match.group(1) in loads:
            raise PrimaError(f"{where}:{number}: not a load line: {line!r}")
        loads[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return loads


def simulated_pins(log):
    """Pins of the nets that prima simulated, from its ccs_dcalc debug lines at level 3, which list the
    pins of each net it builds. An output pin is listed only with the net it drives."""
    return set(_SIMULATED.findall(log))


def spef_drivers(text):
    """Driver pins, as OpenSTA names them, of the nets that a SPEF gives."""
    return {f"{instance}/{pin}" for instance, pin in _SPEF_DRIVER.findall(text)}


def check_stages(path, slews, loads, library, simulated, drivers, time_unit):
    """Fail on the first stage that prima did not time, naming it and why.

    slews maps each edge of in to {pin: slew in seconds} from the prima report of that edge, loads
    and drivers are read_loads' and spef_drivers', simulated is simulated_pins' of the run's log.
    """
    for edge, pin_slews in slews.items():
        for stage in path.stages:
            where = f"{path.name} input {edge}, stage {stage.instance} ({stage.cell} {stage.pin})"
            driver = f"{stage.instance}/{stage.output}"
            reasons = []
            if not library.supply:
                reasons.append("the Liberty's voltage_map names no VDD")
            axes = library.arcs.get((stage.cell, stage.pin), f"the Liberty has no arc of {stage.cell} from {stage.pin}")
            if driver not in drivers:
                reasons.append(f"{driver} has no net in the SPEF")
            if driver not in loads:
                raise PrimaError(f"{where}: loads.txt gives no load on {driver}")
            input_pin = f"{stage.instance}/{stage.pin}"
            if input_pin not in pin_slews:
                raise PrimaError(f"{where}: the prima report gives no slew at {input_pin}")
            slew = pin_slews[input_pin] / time_unit
            if isinstance(axes, str):
                reasons.append(axes)
            else:
                if not axes.holds(slew, loads[driver][0]) or not axes.holds(slew, loads[driver][1]):
                    reasons.append(f"slew {slew:g} and load {loads[driver][0]:g} to {loads[driver][1]:g} lie outside "
                                   f"the vectors' {axes.slew[0]:g} to {axes.slew[1]:g} and "
                                   f"{axes.load[0]:g} to {axes.load[1]:g}")
            if reasons:
                raise PrimaError(f"{where}: prima fell back to its table calculator: {'; '.join(reasons)}")
            if driver not in simulated:
                raise PrimaError(f"{where}: prima's conditions hold, yet its debug lines name no simulation "
                                 f"of {driver}")


def check_runs(paths, runs, reports, liberty, time_unit):
    """Fail unless prima itself timed every stage of every path that has a prima run; reports maps each
    such path to its prima report by edge of in, {pin: (arrival, slew)}."""
    timed = [path for path in paths if path.name in runs]
    if not timed:
        return
    library = read_currents(liberty, sorted({cell for path in timed for cell in path.cells()}))
    for path in timed:
        run = runs[path.name]
        slews = {edge: {pin: slew for pin, (_, slew) in found.items()} for edge, found in reports[path.name].items()}
        check_stages(path, slews, read_loads(run.loads(), f"{run.folder}/loads.txt"), library,
                     simulated_pins(run.log.read_text(errors="replace")), spef_drivers(run.files["path.spef"]),
                     time_unit)

"""A second simulation of a path: OpenSTA's write_path_spice deck, run in ngspice beside our own."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from lirac import spice
from lirac.cells import waveform
from lirac.cells.transition import spice_number
from lirac.paths import generate, simulate, timing
from lirac.paths.runs import BUILD_STA, PinCapacitance, generated_by, path_files

SCRIPT = "write_path_spice.tcl"
SUBCKTS_NAME = "cells.spice"
MODELS_NAME = "models.sp"
POWER = "VDD"
GROUND = "VSS"
EDGES = ("rise", "fall")
_ARROWS = {"^": "rise", "v": "fall"}


class SecondError(Exception):
    pass


def port_lists(kit):
    """Every cell of the kit netlist as an empty subcircuit, which is all write_path_spice reads of it.

    OpenSTA 3.1.0 takes the last word of every X line in a subcircuit as the name of a cell it
    needs, and the kit's transistors are X instances that end in m=1, so the kit netlist itself
    makes write_path_spice stop with error 1605.
    """
    return "".join(f".subckt {cell} {' '.join(kit.ports(cell))}\n.ends\n" for cell in sorted(kit.cells))


def deck_writer(path, files, liberty, kit, root=BUILD_STA):
    """The OpenSTA run that writes the path's decks, in a run folder of its own."""
    return timing.StaRun(liberty, files.verilog, files.spef, files.sdc, path.name, root=root, script=SCRIPT,
                         extra={SUBCKTS_NAME: port_lists(kit), MODELS_NAME: ""},
                         environment={"LIRAC_SUBCKTS": SUBCKTS_NAME, "LIRAC_MODELS": MODELS_NAME,
                                      "LIRAC_POWER": POWER, "LIRAC_GROUND": GROUND})


def check_deck(text, path, edge, where):
    """The written deck must run the path's own pins, from the edge asked for at in."""
    edges = generate.pin_edges(path, edge)
    title = re.match(r"\* Path from (\S+) (\S) to (\S+) (\S)\s*$", text.splitlines()[0] if text else "")
    if not title or (title[1], _ARROWS.get(title[2]), title[3], _ARROWS.get(title[4])) != \
            ("in", edges[0], "out", edges[-1]):
        raise SecondError(f"{where}: the deck is not of in {edges[0]} to out {edges[-1]}")
    printed = re.search(r"^\.print tran (.*)$", text, re.M)
    nodes = re.findall(r"v\(([^)]*)\)", printed[1]) if printed else []
    if nodes != path.pins():
        raise SecondError(f"{where}: the deck runs {' '.join(nodes)}, not {' '.join(path.pins())}")


def ngspice_deck(text, path, edge, kit, corner, header):
    """OpenSTA's deck with what it needs to run under spice.Run, added as lines or substituted."""
    vdd = corner.vdd
    out_edge = generate.pin_edges(path, edge)[-1]
    start = header.input_rise if edge == "rise" else header.input_fall
    end = header.input_rise if out_edge == "rise" else header.input_fall

    # The deck includes OpenSTA's copy of the port lists by a name relative to the folder it
    # was written in. The kit netlist is included instead, by its absolute path, so ngspice
    # finds the cells and the cache key of spice.Run covers them.
    subckts = f'.include "{edge}_1.subckt"'
    if text.count(subckts) != 1:
        raise SecondError(f"the deck of in {edge} has no single line {subckts}")
    text = text.replace(subckts, f'.include "{kit.cell_netlist}"')

    # The model file, empty in OpenSTA's folder, is likewise replaced by the kit's models.
    models = f'.include "{MODELS_NAME}"'
    if text.count(models) != 1:
        raise SecondError(f"the deck of in {edge} has no single line {models}")
    text = text.replace(models, f'.lib "{kit.models}" {corner.section}')

    text = driver_edge(text, path, edge, vdd, header)

    ending = re.search(r"^\.end\s*\Z", text, re.M)
    if ending is None:
        raise SecondError(f"the deck of in {edge} does not end in .end")
    added = [
        "* lirac: run settings, port load and measures",
        ".options num_threads=1",
        # no temperature is written, and ngspice would run at 27 C
        f".temp {spice_number(corner.temp)}",
        # write_path_spice drops the SDC set_load on out, because it writes only cells and SPEF
        f"cload out 0 {spice_number(path.load * header.capacitance_unit)}",
        # measures are written for hspice only, and spice.Run reads values up to its done mark
        ".control",
        "run",
        f"meas tran t_in when v(in)={spice_number(start * vdd)} {edge}=1",
        f"meas tran t_out when v(out)={spice_number(end * vdd)} {out_edge}=1",
    ]
    # every pin between, at the path's own threshold and edge, for the wire delays
    pins = path.pins()
    for k, (pin, pin_edge) in enumerate(zip(pins, generate.pin_edges(path, edge))):
        if 0 < k < len(pins) - 1:
            driver = k % 2 == 0
            if pin_edge == "rise":
                level = header.output_rise if driver else header.input_rise
            else:
                level = header.output_fall if driver else header.input_fall
            added.append(f"meas tran t_{k} when v({pin})={spice_number(level * vdd)} {pin_edge}=1")
    added += [
        f"echo {spice.DONE_MARK}",
        "quit",
        ".endc",
    ]
    return text[:ending.start()] + "\n".join(added) + "\n.end\n"


_SOURCE = re.compile(r"^v1 in 0 pwl\(\n((?:\+[^\n]*\n)+?)\+\)\n", re.M)


def driver_edge(text, path, edge, vdd, header):
    """OpenSTA's deck with its source on in, a straight ramp whatever the Liberty's normalized_driver_waveform,
    made the edge of the driver waveform that our own decks give in, held to the ramp's last time."""
    found = _SOURCE.findall(text)
    if len(found) != 1:
        raise SecondError(f"the deck of in {edge} has no single source v1 on in")
    try:
        points = [tuple(float(value) for value in line[1:].split()) for line in found[0].splitlines()]
    except ValueError:
        raise SecondError(f"the deck of in {edge} has a source on in that cannot be read") from None
    before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    if len(points) < 2 or any(len(point) != 2 for point in points) or points[0] != (0.0, before) or \
            abs(points[-1][1] - after) > 1e-3:
        raise SecondError(f"the deck of in {edge} has a source on in that does not go from {before} to {after} V")
    shape = waveform.edges(header, path.input_slew * header.time_unit * header.slew_derate)[edge]
    if shape[-1][0] >= points[-1][0]:
        raise SecondError(f"the deck of in {edge} ends before the driver waveform's edge does")
    wave = waveform.volts(shape, before, after) + [(points[-1][0], after)]
    lines = "".join(f"+{spice_number(time)} {spice_number(volts)}\n" for time, volts in wave)
    return _SOURCE.sub(lambda _: f"v1 in 0 pwl(\n{lines}+)\n", text)


@dataclass
class DeckDelays:
    edge: str  # of in
    opensta: float  # in-to-out delay of OpenSTA's deck, seconds
    ours: float  # the same from our PathRun that starts with this edge, seconds
    folder: Path  # ngspice run folder of OpenSTA's deck
    arrivals: dict = field(default_factory=dict)  # pin -> (OpenSTA's deck, ours), seconds after in crosses

    @property
    def difference_pct(self):
        return 100.0 * (self.opensta - self.ours) / self.ours


def compare(study, kit, corner_name, path, jobs=1, sta_root=BUILD_STA, spice_root="build/spice"):
    """OpenSTA's deck and our own deck of one path at one corner, as DeckDelays for each edge of in."""
    corner = kit.corner(corner_name)
    header = kit.header(corner_name)
    capacitance = PinCapacitance(kit, corner_name, study.cells)
    files = path_files(path, header, capacitance.of(path), generated_by(study.path))
    liberty = [kit.shipped_path(corner_name)]

    # our deck, with the window that correlate_corner gives it
    timed = timing.StaRun(liberty, files.verilog, files.spef, files.sdc, path.name, root=sta_root)
    timed.execute()
    pins = path.pins()
    estimate = simulate.estimate([timing.read_path(timed.report(timing.GATED, edge), pins, f"{timed.folder} {edge}")
                                  for edge in EDGES])

    def make_run(drawn, first, scale):
        return simulate.PathRun(drawn, files.trees, kit, corner, header, estimate, first, window_scale=scale,
                                spice_root=spice_root)

    ours = {first: found for first, (_, found) in simulate.simulate_paths([path], make_run, jobs)[path.name].items()}

    # OpenSTA's deck
    writer = deck_writer(path, files, liberty, kit, root=sta_root)
    writer.execute()
    runs = []
    for edge in EDGES:
        text = (writer.folder / f"{edge}_1.sp").read_text()
        check_deck(text, path, edge, writer.folder / f"{edge}_1.sp")
        deck = ngspice_deck(text, path, edge, kit, corner, header)
        inner = [f"t_{k}" for k in range(1, len(pins) - 1)]
        runs.append(spice.Run(deck, kit, root=spice_root, expect=("t_in", "t_out", *inner)))
    values = spice.run_all(runs, jobs=jobs, label="write_path_spice")

    results = {}
    for edge, run, measured in zip(EDGES, runs, values):
        # both decks start from DC with in at the level before the edge
        crossings = ours[edge]
        edges = generate.pin_edges(path, edge)
        arrivals = {pin: (measured[f"t_{k}"] - measured["t_in"], crossings[pin][edges[k]] - crossings["in"][edge])
                    for k, pin in enumerate(pins) if 0 < k < len(pins) - 1}
        results[edge] = DeckDelays(edge, measured["t_out"] - measured["t_in"],
                                   crossings["out"][edges[-1]] - crossings["in"][edge], run.folder, arrivals)
    return results

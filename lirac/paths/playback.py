"""The pi model played back in ngspice: each stage's cell drives its whole net and the net's pi."""

import csv
from dataclasses import asdict, dataclass, fields

from lirac import spice
from lirac.cells.transition import SETTLE_FRACTION, spice_number, step_for_edge
from lirac.paths import generate
from lirac.paths.simulate import LEAD_TIME, SETTLE_FACTOR, edge_measures, spice_node
from lirac.wire import reduce

LOADS = ("full", "pi")


@dataclass(frozen=True)
class Bench:
    """What playback needs of one stage: its input slew and delay in the path's own ngspice runs."""

    name: str
    path: str
    stage: object
    tree: object
    slew_rise: float  # 20-80% at the stage's input, seconds
    slew_fall: float
    delay: float  # longest input-to-output delay of the stage in the path, seconds, to size the window
    output_slew: float  # longest output slew of the stage in the path, seconds


def benches(path, trees, crossings):
    """One bench per stage, from the path's crossings by each pin's first edge (simulate.pin_crossings)."""
    found = []
    for k, (stage, tree) in enumerate(zip(path.stages, trees)):
        pin = "in" if k == 0 else f"{stage.instance}/{stage.pin}"
        output = f"{stage.instance}/{stage.output}"
        delays = [crossings[output][generate.stage_output_edge(stage, edge)] - crossings[pin][edge]
                  for edge in ("rise", "fall")]
        found.append(Bench(f"{path.name}.{stage.instance}", path.name, stage, tree, crossings[pin]["slew_rise"],
                           crossings[pin]["slew_fall"], max(abs(delay) for delay in delays),
                           max(crossings[output]["slew_rise"], crossings[output]["slew_fall"])))
    return found


class PlaybackRun:
    """One stage in ngspice: the input rises, both outputs settle, the input falls."""

    def __init__(self, bench, kit, corner, header, window_scale=1, spice_root="build/spice"):
        self.bench = bench
        self.corner = corner
        self.header = header
        stage, vdd = bench.stage, corner.vdd
        derate = header.slew_derate
        ramp_rise = bench.slew_rise * derate / (header.slew_upper_rise - header.slew_lower_rise)
        ramp_fall = bench.slew_fall * derate / (header.slew_upper_fall - header.slew_lower_fall)
        self.window = window_scale * (max(ramp_rise, ramp_fall) + SETTLE_FACTOR * (bench.delay + bench.output_slew))
        self.middle = LEAD_TIME + self.window
        self.stop = self.middle + self.window
        self.max_step = step_for_edge(min(bench.slew_rise, bench.slew_fall, bench.output_slew))
        wave = [(0, 0), (LEAD_TIME, 0), (LEAD_TIME + ramp_rise, vdd), (self.middle, vdd),
                (self.middle + ramp_fall, 0), (self.stop, 0)]

        instances = []
        for load in LOADS:
            nets = {stage.pin: "in", stage.output: load, "VDD": "vdd", "VSS": "0"}
            nets.update({pin: f"side_{pin}" for pin, _ in stage.sides})
            instances.append(f"x{load} {' '.join(nets[port] for port in kit.ports(stage.cell))} {stage.cell}")
        pi = reduce.pi_model(bench.tree, pins=True)
        self.deck = spice.render(
            "pi_playback", path=bench.path, stage=stage.instance, cell=stage.cell, pin=stage.pin,
            corner=corner.name, models=kit.models, section=corner.section, cells=kit.cell_netlist,
            temp=spice_number(corner.temp), vdd=spice_number(vdd),
            input_wave=" ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in wave),
            sides="\n".join(f"vside_{pin} side_{pin} 0 {'{vdd}' if value else 0}" for pin, value in stage.sides),
            instances="\n".join(instances), net="\n".join(self._net(bench.tree)),
            pi="\n".join([f"cnear pi 0 {spice_number(pi.near)}"] + ([] if pi.lumped else [
                f"rpi pi pi_far {spice_number(pi.resistance)}", f"cfar pi_far 0 {spice_number(pi.far)}"])),
            stop=spice_number(self.stop + LEAD_TIME), max_step=spice_number(self.max_step),
            measures="\n".join(self._measures()), done=spice.DONE_MARK)
        self.run = spice.Run(self.deck, kit, root=spice_root, expect=self.expected())

    @property
    def name(self):
        return self.bench.name

    @property
    def cost(self):
        return self.stop / self.max_step

    @staticmethod
    def _net(tree):
        node = {name: "full" if name == tree.root else f"w_{spice_node(name)}" for name in tree.graph}
        lines = [f"r{k} {node[parent]} {node[child]} {spice_number(ohms)}"
                 for k, (parent, child, ohms) in enumerate(tree.resistors(), start=1)]
        lines += [f"c{k} {node[name]} 0 {spice_number(farads)}"
                  for k, (name, farads) in enumerate(tree.capacitors(), start=1)]
        lines += [f"cpin{k} {node[name]} 0 {spice_number(sink.capacitance)}"
                  for k, (name, sink) in enumerate(tree.sinks.items(), start=1) if sink.capacitance > 0]
        return lines

    def _measures(self):
        header, vdd = self.header, self.corner.vdd
        lines = [f"meas tran tinr when v(in)={spice_number(header.input_rise * vdd)} rise=1",
                 f"meas tran tinf when v(in)={spice_number(header.input_fall * vdd)} fall=1"]
        for node in LOADS:
            lines += edge_measures(node, node, header, vdd, True, (self.middle, self.stop))
        return lines

    def expected(self):
        return ["tinr", "tinf"] + [f"{kind}{node}{edge}" for node in LOADS for kind in "ts" for edge in "rf"] + \
               [f"v{node}{window}" for node in LOADS for window in "ab"]

    def unsettled(self, values, missed):
        vdd = self.corner.vdd
        late = set(missed)
        for node in LOADS:
            for window in "ab":
                level = values[f"v{node}{window}"]
                if min(abs(level), abs(level - vdd)) > SETTLE_FRACTION * vdd:
                    late.add(f"v{node}{window}")
        return sorted(late)

    def crossings(self, values):
        """Delay and output slew of each load, by the edge of the input, in seconds."""
        derate = self.header.slew_derate
        found = {}
        for edge in ("rise", "fall"):
            out = generate.stage_output_edge(self.bench.stage, edge)
            for node in LOADS:
                found[(node, edge)] = (values[f"t{node}{out[0]}"] - values[f"tin{edge[0]}"],
                                       values[f"s{node}{out[0]}"] / derate)
        return found


@dataclass
class Row:
    """One stage and input edge: the driver into its whole net and into the pi, times in ps."""

    corner: str
    path: str
    stage: str
    cell: str
    net: str
    edge: str
    full_delay_ps: float
    pi_delay_ps: float
    full_slew_ps: float
    pi_slew_ps: float

    @property
    def delay_error_pct(self):
        return 100.0 * (self.pi_delay_ps - self.full_delay_ps) / self.full_delay_ps

    @property
    def slew_error_pct(self):
        return 100.0 * (self.pi_slew_ps - self.full_slew_ps) / self.full_slew_ps


def rows(corner, found):
    """found maps each bench to its PlaybackRun's crossings."""
    table = []
    for bench, crossings in found:
        for edge in ("rise", "fall"):
            (full_delay, full_slew), (pi_delay, pi_slew) = crossings[("full", edge)], crossings[("pi", edge)]
            table.append(Row(corner, bench.path, bench.stage.instance, bench.stage.cell, bench.tree.name, edge,
                             full_delay * 1e12, pi_delay * 1e12, full_slew * 1e12, pi_slew * 1e12))
    return table


# The pi's driver delay and slew must agree with the whole net's within 5% or 2 ps, whichever is larger.
LIMIT_PCT = 5.0
FLOOR_PS = 2.0


def limit_ps(full_ps):
    return max(LIMIT_PCT / 100.0 * abs(full_ps), FLOOR_PS)


def beyond(row):
    """The measures (delay, slew) of a row whose pi lies beyond the limit."""
    return [name for name, full, pi in (("delay", row.full_delay_ps, row.pi_delay_ps),
                                        ("slew", row.full_slew_ps, row.pi_slew_ps))
            if abs(pi - full) > limit_ps(full)]


def misses(table):
    """The rows beyond the limit by net, (corner, path, net) -> rows, in the table's order."""
    found = {}
    for row in table:
        if beyond(row):
            found.setdefault((row.corner, row.path, row.net), []).append(row)
    return found


def describe_misses(table):
    """A line a net that misses: its driver, and each input edge's measures beyond the limit."""
    lines = []
    for (corner, path, net), rows in misses(table).items():
        edges = [f"input {row.edge}: " + ", ".join(
            f"{name} {getattr(row, f'{name}_error_pct'):+.2f}% ({getattr(row, f'pi_{name}_ps'):.2f} ps against "
            f"{getattr(row, f'full_{name}_ps'):.2f} ps)" for name in beyond(row)) for row in rows]
        lines.append(f"{path}/{net} {corner} ({rows[0].stage} {rows[0].cell.removeprefix('sg13g2_')}): "
                     f"{'; '.join(edges)}; beyond {LIMIT_PCT:g}% or {FLOOR_PS:g} ps")
    return lines


def worst(table, attribute):
    """The row whose error in attribute is largest in magnitude; None for none."""
    return max(table, key=lambda row: abs(getattr(row, attribute)), default=None)


COLUMNS = [item.name for item in fields(Row)] + ["delay_error_pct", "slew_error_pct"]


def write(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in table:
            values = {key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in asdict(row).items()}
            writer.writerow({**values, "delay_error_pct": f"{row.delay_error_pct:.4f}",
                             "slew_error_pct": f"{row.slew_error_pct:.4f}"})

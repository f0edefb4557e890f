"""SDF of a path's nets: a wire delay from each driver to each of its sinks, pin capacitance included.

The delay is Elmore's unless the writer is given another metric, such as D2M.
"""

from lirac.formats.liberty import number
from lirac.wire import elmore

_UNITS = {1.0: "s", 1e-3: "ms", 1e-6: "us", 1e-9: "ns", 1e-12: "ps", 1e-15: "fs"}


class SdfWriteError(ValueError):
    pass


def timescale(value):
    """'1ns' for 1e-9 s; SDF allows 1, 10 or 100 of a unit."""
    for scale, name in _UNITS.items():
        for amount in (1, 10, 100):
            if abs(value - amount * scale) <= 1e-9 * value:
                return f"{amount}{name}"
    raise SdfWriteError(f"{value} s cannot be written as an SDF time scale")


def pin_name(tap):
    """OpenSTA's name of a pin in the top cell: instance/pin, or the port's own name."""
    return f"{tap.instance}/{tap.pin}" if tap.instance else tap.pin


def elmore_delays(tree):
    return elmore.sink_delays(tree, pins=True)


def interconnects(net, tree, time_unit, metric=elmore_delays):
    delays = metric(tree)
    names = [pin_name(tap) for tap in net.sinks]
    if sorted(names) != sorted(delays):
        raise SdfWriteError(f"net {net.name}: the tree's sinks {', '.join(sorted(delays))} are not the net's "
                            f"{', '.join(sorted(names))}")
    driver = pin_name(net.driver)
    lines = []
    for name in names:
        value = number(delays[name] / time_unit)
        triple = f"({value}:{value}:{value})"
        lines.append(f"(INTERCONNECT {driver} {name} {triple} {triple})")
    return lines


def write_path(path, trees, header, generated_by, metric=elmore_delays):
    """trees holds the RC tree of each of path.nets, in the same order; metric(tree) gives the delay in
    seconds to each sink, by the sink's pin name."""
    if len(trees) != len(path.nets):
        raise SdfWriteError(f"path {path.name}: {len(trees)} trees for {len(path.nets)} nets")
    entries = []
    for net, tree in zip(path.nets, trees):
        entries += interconnects(net, tree, header.time_unit, metric)
    lines = [f"// {generated_by}", "(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{path.name}")',
             ' (VENDOR "lirac")', ' (PROGRAM "lirac")', ' (VERSION "1")', " (DIVIDER /)",
             f" (TIMESCALE {timescale(header.time_unit)})", " (CELL", f'  (CELLTYPE "{path.name}")', "  (INSTANCE)",
             "  (DELAY", "   (ABSOLUTE"]
    lines += [f"    {entry}" for entry in entries]
    lines += ["   )", "  )", " )", ")"]
    return "\n".join(lines) + "\n"

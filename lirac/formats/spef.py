"""SPEF of a path's nets: wire R and C only, since OpenSTA adds each pin's capacitance itself.

The reduced form gives each net's pi model and Elmore delays instead, pins included, and the same
values go to OpenSTA as set_pi_model and set_elmore commands.
"""

from lirac.formats.liberty import number
from lirac.wire import elmore, reduce

_PREFIXES = {1.0: "", 1e-3: "M", 1e-6: "U", 1e-9: "N", 1e-12: "P", 1e-15: "F"}


class SpefWriteError(ValueError):
    pass


def unit(value, base):
    """'1 NS' for 1e-9 s; SPEF allows 1, 10 or 100 of a prefixed unit."""
    for scale, prefix in _PREFIXES.items():
        for amount in (1, 10, 100):
            if abs(value - amount * scale) <= 1e-9 * value:
                return f"{amount} {prefix}{base}"
    raise SpefWriteError(f"{value} cannot be written as a SPEF unit of {base}")


def node_names(tree, driver):
    """SPEF name of every node: pins by instance:pin, the port by its name, the rest net:k."""
    names = {tree.root: driver}
    for node, sink in tree.sinks.items():
        names[node] = f"{sink.instance}:{sink.pin}" if sink.instance else sink.pin
    count = 0
    for node in [tree.root] + [child for _, child, _ in tree.resistors()]:
        if node not in names:
            count += 1
            names[node] = f"{tree.name}:{count}"
    return names


def write_net(tree, driver, header):
    names = node_names(tree, driver)
    farads = header.capacitance_unit
    lines = [f"*D_NET {tree.name} {number(tree.wire_capacitance / farads)}", "*CONN", f"*I {driver} O"]
    for sink in tree.sinks.values():
        lines.append(f"*I {sink.instance}:{sink.pin} I" if sink.instance else f"*P {sink.pin} O")
    lines.append("*CAP")
    for k, (node, capacitance) in enumerate(tree.capacitors(), start=1):
        lines.append(f"{k} {names[node]} {number(capacitance / farads)}")
    lines.append("*RES")
    for k, (parent, child, ohms) in enumerate(tree.resistors(), start=1):
        lines.append(f"{k} {names[parent]} {names[child]} {number(ohms)}")
    lines.append("*END")
    return "\n".join(lines)


def _header(path, header, generated_by):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{path.name}"', '*DATE "none"', '*VENDOR "lirac"',
             '*PROGRAM "lirac"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", f"*T_UNIT {unit(header.time_unit, 'S')}",
             f"*C_UNIT {unit(header.capacitance_unit, 'F')}", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY",
             "", f"// {generated_by}", "", "*PORTS", "in I", "out O"]
    return lines + [f"{port} I" for port, _ in path.side_ports()]


def _check(path, trees):
    if len(trees) != len(path.nets):
        raise SpefWriteError(f"path {path.name}: {len(trees)} trees for {len(path.nets)} nets")


def write_path(path, trees, header, generated_by):
    """trees holds the RC tree of each of path.nets, in the same order."""
    _check(path, trees)
    lines = _header(path, header, generated_by)
    for net, tree in zip(path.nets, trees):
        lines += ["", write_net(tree, f"{net.driver.instance}:{net.driver.pin}", header)]
    return "\n".join(lines) + "\n"


def reduced(tree):
    """The net's pi model and the Elmore delay to each sink, by the sink's pin name, pins included."""
    return reduce.pi_model(tree, pins=True), elmore.sink_delays(tree, pins=True)


def write_reduced_net(net, tree, header):
    pi, delays = reduced(tree)
    farads, seconds = header.capacitance_unit, header.time_unit
    lines = [f"*R_NET {tree.name} {number((tree.wire_capacitance + tree.pin_capacitance) / farads)}",
             f"*DRIVER {net.driver.instance}:{net.driver.pin}", f"*CELL {net.driver.cell}",
             f"*C2_R1_C1 {number(pi.near / farads)} {number(pi.resistance)} {number(pi.far / farads)}", "*LOADS"]
    for sink in tree.sinks.values():
        name = f"{sink.instance}:{sink.pin}" if sink.instance else sink.pin
        lines.append(f"*RC {name} {number(delays[sink.name] / seconds)}")
    return "\n".join(lines + ["*END"])


def write_reduced(path, trees, header, generated_by):
    """Reduced SPEF: *C2_R1_C1 lists the driver's side of the pi first, as OpenSTA reads it."""
    _check(path, trees)
    lines = _header(path, header, generated_by)
    for net, tree in zip(path.nets, trees):
        lines += ["", write_reduced_net(net, tree, header)]
    return "\n".join(lines) + "\n"


def pi_commands(path, trees, header, generated_by):
    """The reduced nets as OpenSTA commands, in the Liberty's units.

    OpenSTA 3.1.0 keeps a reduced SPEF's pi for the rising edge only (R29), while set_pi_model
    and set_elmore set both edges.
    """
    _check(path, trees)
    lines = [f"# {generated_by}"]
    farads, ohms, seconds = header.capacitance_unit, header.resistance_unit, header.time_unit
    for net, tree in zip(path.nets, trees):
        pi, delays = reduced(tree)
        driver = f"{net.driver.instance}/{net.driver.pin}"
        lines.append(f"sta::set_pi_model {driver} {number(pi.near / farads)} {number(pi.resistance / ohms)} "
                     f"{number(pi.far / farads)}")
        for sink in tree.sinks.values():
            lines.append(f"sta::set_elmore {driver} {sink.name} {number(delays[sink.name] / seconds)}")
    return "\n".join(lines) + "\n"

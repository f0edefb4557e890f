"""Structural Verilog of a path."""

from lirac.load import LOAD_OUTPUT


def write_path(path, generated_by):
    sides = [port for port, _ in path.side_ports()]
    ports = ["in", "out"] + sides
    lines = [f"// {generated_by}", f"module {path.name} ({', '.join(ports)});", "  input in;"]
    lines += [f"  input {port};" for port in sides]
    lines.append("  output out;")

    wires = [net.name for net in path.nets if net.name != "out"]
    open_outputs = [f"{instance}_{LOAD_OUTPUT}" for instance, _ in path.loads()]
    if wires or open_outputs:
        lines.append(f"  wire {', '.join(wires + open_outputs)};")

    previous = "in"
    for stage, net in zip(path.stages, path.nets):
        connections = {stage.pin: previous, stage.output: net.name}
        connections.update({pin: f"{stage.instance}_{pin}" for pin, _ in stage.sides})
        lines.append(f"  {stage.cell} {stage.instance} ({_connect(connections)});")
        previous = net.name
    for net in path.nets:
        for tap in net.sinks[1:]:
            lines.append(f"  {tap.cell} {tap.instance} (.{tap.pin}({net.name}), "
                         f".{LOAD_OUTPUT}({tap.instance}_{LOAD_OUTPUT}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _connect(connections):
    return ", ".join(f".{pin}({net})" for pin, net in connections.items())

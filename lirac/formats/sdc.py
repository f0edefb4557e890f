"""SDC of a path, in the Liberty header's units."""

from lirac.formats.liberty import number


def write_path(path, generated_by):
    lines = [f"# {generated_by}",
             f"set_input_transition {number(path.input_slew)} [get_ports in]",
             f"set_load {number(path.load)} [get_ports out]"]
    lines += [f"set_case_analysis {value} [get_ports {port}]" for port, value in path.side_ports()]
    return "\n".join(lines) + "\n"

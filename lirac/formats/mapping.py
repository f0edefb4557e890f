"""Yosys mapping of a design onto the cells that one Liberty file holds, proven equal to its source."""

import json
import os
import re
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from lirac import spice
from lirac.formats.liberty import cell_names

SCRIPT = "map_design.tcl"
TECHMAP = "cells_techmap.v"
_LIBRARY = re.compile(r"^\s*library\s*\(", re.M)


class MappingMiss(Exception):
    def __init__(self, cells, liberty):
        self.cells = sorted(cells)
        self.liberty = liberty
        super().__init__(f"{liberty} holds no {' and no '.join(self.cells)}, which every mapping needs")


@dataclass(frozen=True)
class Gate:
    name: str
    cell: str
    inputs: tuple
    pins: tuple  # (cell pin, gate pin)
    needed: bool = False

    @property
    def celltype(self):
        return f"$_{self.name}_"


# Gates and their cells
# ABC adds NOT to every mapping and falls back on NAND, so both cells must be there.
GATES = (
    Gate("NOT", "sg13g2_inv_4", ("A",), (("A", "A"), ("Y", "Y")), needed=True),
    # The library has no two-input NAND, so we place nand3_1 with B and C joined.
    Gate("NAND", "sg13g2_nand3_1", ("A", "B"), (("A", "A"), ("B", "B"), ("C", "B"), ("Y", "Y")), needed=True),
    Gate("XOR", "sg13g2_xor2_1", ("A", "B"), (("A", "A"), ("B", "B"), ("X", "Y"))),
    Gate("MUX", "sg13g2_mux2_1", ("A", "B", "S"), (("A0", "A"), ("A1", "B"), ("S", "S"), ("X", "Y"))),
    Gate("AOI3", "sg13g2_a21oi_2", ("A", "B", "C"), (("A1", "A"), ("A2", "B"), ("B1", "C"), ("Y", "Y"))),
)


def library_cells(path):
    text = Path(path).read_text()
    if not _LIBRARY.search(text) or text.count("{") != text.count("}"):
        raise ValueError(f"{path} is not a whole Liberty library")
    return cell_names(text)


def usable(cells, liberty):
    """The gates whose cell is in cells; MappingMiss when a needed one is not."""
    missing = [gate.cell for gate in GATES if gate.needed and gate.cell not in cells]
    if missing:
        raise MappingMiss(missing, liberty)
    return [gate for gate in GATES if gate.cell in cells]


def abc_gates(gates):
    return ",".join(gate.name for gate in gates if gate.name != "NOT")


def techmap(gates):
    modules = ["// Yosys gates from abc -g onto the sg13g2 cells\n"]
    for gate in gates:
        ports = ", ".join([f"input {name}" for name in gate.inputs] + ["output Y"])
        pins = ", ".join(f".{pin}({port})" for pin, port in gate.pins)
        modules.append(f'(* techmap_celltype = "{gate.celltype}" *)\n'
                       f"module lirac_{gate.name.lower()} ({ports});\n"
                       f"  {gate.cell} _TECHMAP_REPLACE_ ({pins});\n"
                       "endmodule\n")
    return "\n".join(modules)


def map_design(liberty, design, top, folder):
    """Map design onto liberty's cells and prove it; the exit code, the log and the netlist's sorted cell types."""
    liberty = Path(liberty).resolve()
    gates = usable(library_cells(liberty), liberty)
    yosys = spice.require_tool("yosys")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / TECHMAP
    cells.write_text(techmap(gates))
    netlist = folder / f"{top}.json"
    netlist.unlink(missing_ok=True)

    # yosys-abc hangs when TMPDIR is long, so Yosys gets /tmp
    environment = {**os.environ, "TMPDIR": "/tmp", "LIRAC_LIBERTY": str(liberty),
                   "LIRAC_DESIGN": str(Path(design).resolve()), "LIRAC_TOP": top, "LIRAC_GATES": abc_gates(gates),
                   "LIRAC_TECHMAP": str(cells.resolve()), "LIRAC_NETLIST": str(netlist.resolve())}
    with resources.as_file(resources.files("lirac.tcl") / SCRIPT) as script:
        done = subprocess.run([yosys, "-c", str(script)], capture_output=True, text=True, env=environment,
                              timeout=600)

    types = []
    if netlist.is_file():
        instances = json.loads(netlist.read_text())["modules"][top]["cells"]
        types = sorted(instance["type"] for instance in instances.values())
    return done.returncode, done.stdout + done.stderr, types

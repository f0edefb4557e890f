"""The ihp-sg13g2 kit: paths, corners, cell netlists and the shipped Liberty."""

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import LibertyParser

KIT_NAME = "ihp-sg13g2"


class KitError(Exception):
    pass


class HeaderError(KitError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    shipped: str

    @property
    def library_name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"lirac_sg13g2_{self.name}_{volts}V_{temp}C"


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C"),
}


@dataclass(frozen=True)
class Header:
    """Thresholds (fractions of the swing), slew derate and units (SI per library unit)."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    leakage_power_unit: float
    time_unit_text: str
    leakage_power_unit_text: str
    resistance_unit: float
    resistance_unit_text: str

    @property
    def energy_unit(self):
        return self.voltage_unit * self.capacitance_unit


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def parse_unit(text, base):
    """'1ns' with base 's' gives 1e-9; a text that is not a unit of base raises."""
    # Liberty prefixes are lower case, so 1MV is refused rather than read as millivolts. The base
    # letter may be either case because capacitive_load_unit is written (1,pf) as well as (1,pF).
    number = r"(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)"
    pattern = r"\s*" + number + r"\s*([fpnumk]?)(?i:" + re.escape(base) + r")\s*"
    match = re.fullmatch(pattern, str(text).strip('"'))
    if not match:
        raise HeaderError(f"unit {text!r} is not a unit of {base}")
    return float(match.group(1)) * _PREFIX[match.group(2)]


def read_header(library):
    """Thresholds, derate and units of a parsed Liberty library; a missing one stops the run."""

    def number(key):
        value = library.get(key)
        if value is None:
            raise HeaderError(f"{library.args[0]}: the header has no {key}")
        return float(value)

    def pct(key):
        return number(key) / 100.0

    load = library.get_attributes("capacitive_load_unit")
    if not load:
        raise HeaderError(f"{library.args[0]}: the header has no capacitive_load_unit")
    amount, unit = load[0]
    capacitance = float(amount) * parse_unit(f"1{unit}", "f")

    for key in ("time_unit", "voltage_unit", "leakage_power_unit", "pulling_resistance_unit"):
        if library.get(key) is None:
            raise HeaderError(f"{library.args[0]}: the header has no {key}")

    return Header(
        input_rise=pct("input_threshold_pct_rise"),
        input_fall=pct("input_threshold_pct_fall"),
        output_rise=pct("output_threshold_pct_rise"),
        output_fall=pct("output_threshold_pct_fall"),
        slew_lower_rise=pct("slew_lower_threshold_pct_rise"),
        slew_upper_rise=pct("slew_upper_threshold_pct_rise"),
        slew_lower_fall=pct("slew_lower_threshold_pct_fall"),
        slew_upper_fall=pct("slew_upper_threshold_pct_fall"),
        slew_derate=number("slew_derate_from_library"),
        time_unit=parse_unit(library["time_unit"], "s"),
        capacitance_unit=capacitance,
        voltage_unit=parse_unit(library["voltage_unit"], "V"),
        leakage_power_unit=parse_unit(library["leakage_power_unit"], "W"),
        time_unit_text=str(library["time_unit"]).strip('"'),
        leakage_power_unit_text=str(library["leakage_power_unit"]).strip('"'),
        resistance_unit=parse_unit(library["pulling_resistance_unit"], "ohm"),
        resistance_unit_text=str(library["pulling_resistance_unit"]).strip('"'),
    )


def parse_liberty_text(text, cells=None):
    parser = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        parser.set_cell_name_filter(lambda name: name.strip('"') in wanted)
    return parser.parse_liberty(text)


class Kit:
    def __init__(self, name=KIT_NAME, pdk_root=None):
        if name != KIT_NAME:
            raise KitError(f"kit {name!r} is not supported; Lirac runs on {KIT_NAME} only")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.pdk_root = Path(root)
        self.root = self.pdk_root / name
        if not self.root.is_dir():
            raise KitError(f"{self.root} does not exist")

    @property
    def models(self):
        return self.root / "libs.tech/ngspice/models/cornerMOSlv.lib"

    @property
    def spiceinit(self):
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def cell_netlist(self):
        return self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def lef(self):
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

    @property
    def verilog(self):
        return self.root / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

    def shipped_path(self, corner):
        return self.root / "libs.ref/sg13g2_stdcell/lib" / f"{CORNERS[corner].shipped}.lib"

    def environment(self):
        return {"PDK_ROOT": str(self.pdk_root), "PDK": self.name}

    def corner(self, name):
        if name not in CORNERS:
            raise KitError(f"corner {name!r} is not in the corner table; the corners are {', '.join(CORNERS)}")
        return CORNERS[name]

    def shipped(self, corner, cells=None):
        return _read_shipped(str(self.shipped_path(corner)), tuple(sorted(cells)) if cells else None)

    def header(self, corner):
        return read_header(self.shipped(corner, cells=()))

    @property
    def cells(self):
        """Cell names, from the subcircuits of the kit netlist."""
        return frozenset(_subckt_ports(str(self.cell_netlist)))

    def ports(self, cell):
        """Port order of the cell's subcircuit in the kit netlist."""
        return _subckt_ports(str(self.cell_netlist))[cell]

    def area(self, cell):
        """Area in square microns, from the SIZE of the cell's LEF macro."""
        sizes = _lef_sizes(str(self.lef))
        if cell not in sizes:
            raise KitError(f"{cell} has no macro in {self.lef}")
        width, height = sizes[cell]
        return round(width * height, 6)


@lru_cache(maxsize=8)
def _read_shipped(path, cells):
    with open(path) as handle:
        return parse_liberty_text(handle.read(), cells)


@lru_cache(maxsize=2)
def _subckt_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


@lru_cache(maxsize=2)
def _lef_sizes(path):
    sizes = {}
    macro = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["MACRO"]:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro:
                sizes[macro] = (float(words[1]), float(words[3]))
    return sizes

"""Characterised cell data, in library units, as the Liberty writer takes it."""

from dataclasses import dataclass, field

import numpy as np

# amperes in one unit of the written current_unit
CURRENT_UNIT = 1e-6


@dataclass
class Table:
    """A lookup table: index_1 is input transition, index_2 output load."""

    index_1: list
    index_2: list
    values: np.ndarray

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise ValueError(f"table of shape {self.values.shape} on a {len(self.index_1)} x {len(self.index_2)} index")
        if not np.all(np.isfinite(self.values)):
            raise ValueError("table holds a value that is not finite")


@dataclass
class Vector:
    """One CCS vector in library units: output current against time at one input slew and load."""

    reference_time: float
    times: list
    currents: list


@dataclass
class Currents:
    """output_current_rise or output_current_fall: a vector at every (slew, load) of its grid."""

    index_1: list
    index_2: list
    vectors: dict  # (slew, load) -> Vector

    def __post_init__(self):
        missing = [(x, y) for x in self.index_1 for y in self.index_2 if (x, y) not in self.vectors]
        if missing or len(self.vectors) != len(self.index_1) * len(self.index_2):
            raise ValueError(f"current vectors do not fill their {len(self.index_1)} x {len(self.index_2)} grid: "
                             f"missing {missing[:3]}")
        for vector in self.vectors.values():
            if len(vector.times) != len(vector.currents) or len(vector.times) < 2:
                raise ValueError("a current vector needs as many currents as times, two at least")


@dataclass
class Arc:
    related_pin: str
    output: str
    sense: str
    when: str | None
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table
    output_current_rise: Currents | None = None
    output_current_fall: Currents | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    written_capacitance: float | None = None  # capacitance as read back from a written Liberty

    @property
    def capacitance(self):
        if self.written_capacitance is not None:
            return self.written_capacitance
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class Leakage:
    when: str
    value: float


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    arcs: list
    leakage: list = field(default_factory=list)
    written_leakage_power: float | None = None  # cell_leakage_power as read back from a written Liberty

    @property
    def cell_leakage_power(self):
        # the mean of the states' rounded values can differ from the written mean in its last digit
        if self.written_leakage_power is not None:
            return self.written_leakage_power
        return float(np.mean([state.value for state in self.leakage]))


@dataclass
class Library:
    name: str
    corner: object
    header: object
    cells: list

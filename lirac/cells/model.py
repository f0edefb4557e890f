"""Characterised cell data, in library units, as the Liberty writer takes it."""

from dataclasses import dataclass, field

import numpy as np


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


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None

    @property
    def capacitance(self):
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

    @property
    def cell_leakage_power(self):
        return float(np.mean([state.value for state in self.leakage]))


@dataclass
class Library:
    name: str
    corner: object
    header: object
    cells: list

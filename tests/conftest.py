from pathlib import Path

import pytest

from lirac import spice
from lirac.cells.characterise import CellCharacteriser
from lirac.kit import Kit

CELL = "sg13g2_inv_4"


@pytest.fixture(scope="session")
def characteriser_at(tmp_path_factory):
    """Characterisers, each with a spice root of its own; call with the cell, the corner and the worker count."""
    spice.require_tool("ngspice")
    kit = Kit()

    def make(cell, corner, jobs):
        return CellCharacteriser(kit, kit.corner(corner), kit.header(corner), kit.shipped(corner, cells=[cell]), cell,
                                 spice_root=str(tmp_path_factory.mktemp("spice")), jobs=jobs)

    return make


@pytest.fixture(scope="session")
def characteriser_at_tt(characteriser_at):
    return lambda cell, jobs: characteriser_at(cell, "tt", jobs)


@pytest.fixture(scope="module")
def inv_4_at_tt(characteriser_at_tt):
    """A characteriser of inv_4 at tt; call it with the worker count."""
    return lambda jobs: characteriser_at_tt(CELL, jobs)


@pytest.fixture(scope="session")
def inv_4_tt_in_cache():
    """inv_4 at tt characterised in the project's cache, where the release characterisation and the Dask
    test's local pool find the same runs, so that CI simulates them once."""
    kit = Kit()
    result = CellCharacteriser(kit, kit.corner("tt"), kit.header("tt"), kit.shipped("tt", cells=[CELL]), CELL,
                               spice_root=str(Path(__file__).resolve().parents[1] / "build" / "spice"), jobs=2)
    result.characterise()
    return result

import pytest

from lirac import spice
from lirac.cells.characterise import CellCharacteriser
from lirac.kit import Kit

CELL = "sg13g2_inv_4"


@pytest.fixture(scope="module")
def inv_4_at_tt(tmp_path_factory):
    """A characteriser of inv_4 at tt with its own spice root; call it with the worker count."""
    spice.require_tool("ngspice")
    kit = Kit()

    def make(jobs):
        return CellCharacteriser(kit, kit.corner("tt"), kit.header("tt"), kit.shipped("tt", cells=[CELL]), CELL,
                                 spice_root=str(tmp_path_factory.mktemp("spice")), jobs=jobs)

    return make

import dataclasses
from pathlib import Path

from lirac import release
from lirac.cells import characterise as characterisation
from lirac.cells.transition import Stats
from lirac.study import read_study

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("sg13g2_inv_4", "sg13g2_buf_8")

# unequal counts for every cell and corner, so that a total taken over the wrong corner shows
COUNTS = {("sg13g2_inv_4", "tt"): (13, 594, 164189.4, 3.5, 40.2), ("sg13g2_buf_8", "tt"): (10, 470, 160259.2, 2.0, 7.0),
          ("sg13g2_inv_4", "ff"): (7, 300, 1000.0, 0.7, 1.5), ("sg13g2_buf_8", "ff"): (5, 200, 20.6, 9.0, 100.0)}


class Fake:
    """A characteriser that runs nothing: its stats are COUNTS, and its one unseen point misses by 6%."""

    def __init__(self, kit, corner, header, shipped, name, spice_root, jobs):
        self.name, self.corner = name, corner
        self.index_1, self.index_2, self.split = [0.1, 0.2], [0.01, 0.02], {}
        runs, instances, steps, setup, transient = COUNTS[(name, corner.name)]
        self.stats = Stats(runs=runs, simulated=runs, instances=instances, instances_simulated=instances,
                           instance_steps=steps, setup_seconds=setup, transient_seconds=transient)

    def all_states(self):
        return ["A"]

    def procedure(self):
        return [characterisation.Unseen(self.name, self.corner.name, "A", None, "cell_rise", 0.15, 0.015,
                                        1.06, 1.0)]
        yield  # a procedure that asks for no run


def test_totals_by_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(characterisation, "CellCharacteriser", Fake)
    study = dataclasses.replace(read_study(ROOT / "studies/release.toml"), corners=("tt", "ff"), cells=CELLS)
    report, left_out = release.characterise(study, jobs=1, spice_root=tmp_path / "spice", out=tmp_path / "lib")

    for corner in ("tt", "ff"):
        found = report["corners"][corner]
        assert found["runs"] == sum(COUNTS[(cell, corner)][0] for cell in CELLS)
        assert found["instance_transients"] == sum(COUNTS[(cell, corner)][1] for cell in CELLS)
        assert found["instance_steps"] == round(sum(COUNTS[(cell, corner)][2] for cell in CELLS))
        assert found["setup_seconds"] == sum(COUNTS[(cell, corner)][3] for cell in CELLS)
        assert found["transient_seconds"] == sum(COUNTS[(cell, corner)][4] for cell in CELLS)
    assert report["corners"]["tt"]["instance_steps"] == 324449
    assert report["corners"]["ff"]["instance_steps"] == 1021
    assert report["instance_steps"] == 325469
    assert report["runs"] == 35
    assert [entry["instance_steps"] for entry in report["cells"]] == [164189, 160259, 1000, 21]
    assert report["corners"]["tt"]["setup_seconds"] == 5.5
    assert report["corners"]["ff"]["transient_seconds"] == 101.5
    assert report["setup_seconds"] == 15.2

    # every cell missed by 6%, so none was written and each is listed
    assert [(entry["cell"], entry["corner"]) for entry in left_out] == [
        (cell, corner) for corner in ("tt", "ff") for cell in CELLS]
    assert not list((tmp_path / "lib" / "tt").iterdir())


def test_committed_cells_are_written_as_committed_beside_the_fresh_sample(tmp_path):
    from lirac.formats.liberty import cell_names

    study = dataclasses.replace(read_study(ROOT / "studies/release.toml"), corners=("tt",), cells=CELLS,
                                sample=("sg13g2_inv_4",))
    report, left_out = release.characterise(study, jobs=2, out=tmp_path / "lib", committed=ROOT / "liberty")
    committed = (ROOT / "liberty" / "lirac_sg13g2_tt_1p20V_25C.lib").read_text()
    built = (tmp_path / "lib" / "tt" / "lirac_sg13g2_tt_1p20V_25C.lib").read_text()
    assert left_out == [] and report["committed"] == {"tt": ["sg13g2_buf_8"]}
    assert [entry["cell"] for entry in report["cells"]] == ["sg13g2_inv_4"]
    assert cell_names(built) == set(CELLS)

    def block(text, cell):
        start = text.index(f"cell ({cell})")
        end = text.find("\n  cell (", start)
        return text[start:end if end > 0 else len(text)]

    # buf_8 as committed, and inv_4 from its own runs, which reproduce the committed cell too
    assert block(built, "sg13g2_buf_8").rstrip("}\n ") == block(committed, "sg13g2_buf_8").rstrip("}\n ")
    assert block(built, "sg13g2_inv_4") == block(committed, "sg13g2_inv_4")


def test_committed_run_needs_a_sample(tmp_path):
    import pytest

    study = dataclasses.replace(read_study(ROOT / "studies/release.toml"), corners=("tt",), cells=CELLS, sample=())
    with pytest.raises(ValueError, match="names no \\[characterise\\] sample"):
        release.characterise(study, jobs=1, out=tmp_path / "lib", committed=ROOT / "liberty")

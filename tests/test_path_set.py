import dataclasses
import json
import re

import pytest

from lirac.paths import figures, runs, timing
from lirac.paths.generate import GenerationError, Generator
from lirac.study import StudyError, read_study
from path_cases import release_set, slow_at_ss

INPUTS = {
    "sg13g2_inv_4": ["A"],
    "sg13g2_buf_8": ["A"],
    "sg13g2_nand3_1": ["A", "B", "C"],
    "sg13g2_a21oi_2": ["A1", "A2", "B1"],
    "sg13g2_mux2_1": ["A0", "A1", "S"],
    "sg13g2_xor2_1": ["A", "B"],
}

# The release set as drawn with tt, ss and ff in the study: each path's name and the drawn length of
# every net, in um. The legality rule of N6 holds a draw at every corner of the study, and adding ff
# left the set as it was with tt and ss; a change to the study, the generator or the shipped
# Liberty that moves a draw shows here.
RELEASE_NETS_UM = {
    "p00": (997.4, 943.8, 20.1, 40.3),
    "p01": (748.9, 367.8, 179.0, 583.4),
    "p02": (32.2, 1162.7, 481.3, 206.7),
    "p03": (1141.7, 41.5, 102.8, 1458.2),
    "p04": (20.7, 1108.5, 28.1, 41.0),
    "p05": (986.7, 40.1, 827.9),
    "p06": (32.2, 738.8, 160.8),
    "p07": (203.9, 183.4, 30.8),
    "p08": (294.3, 295.2, 481.7, 127.5),
    "p09": (26.2, 57.3, 30.2),
    "p10": (198.5, 119.8, 65.0, 1241.1),
    "p11": (719.3, 318.7, 400.7, 52.7, 67.3),
    "p12": (28.4, 54.0, 747.5, 325.0),
    "p13": (576.1, 117.8, 848.2, 25.3, 34.1),
    "p14": (28.9, 41.6, 66.6, 524.9),
    "p15": (193.4, 178.2, 259.5, 151.0),
    "p16": (117.8, 35.3, 1144.9, 170.1),
    "p17": (63.6, 36.3, 688.8, 22.6, 622.1),
    "p18": (118.5, 25.7, 336.5, 117.1, 69.5),
    "p19": (775.7, 38.9, 241.1),
    "p20": (36.7, 202.0, 229.3),
    "p21": (388.7, 283.0, 26.6, 236.0, 706.4),
    "p22": (104.9, 60.8, 289.5, 50.9, 680.3),
    "p23": (40.0, 139.9, 640.7, 668.6),
}


@pytest.fixture(scope="module")
def release():
    return release_set()


@pytest.fixture(scope="module")
def functions(release):
    study, kit, _ = release
    return runs.cell_functions(kit, study.corners[0], study.cells)


def drawn_stages(paths):
    return [stage for path in paths for stage in path.stages]


# The release set

def test_release_set_size(release):
    _, _, paths = release

    assert len(paths) == 24
    assert all(3 <= len(path.stages) <= 5 for path in paths)
    assert len({path.name for path in paths}) == 24


def test_release_set_names_and_net_lengths(release):
    study, _, paths = release

    assert study.corners == ("tt", "ss", "ff")
    assert {path.name: tuple(net.length_um for net in path.nets) for path in paths} == RELEASE_NETS_UM


def test_release_set_covers_every_cell_and_pin(release):
    study, _, paths = release
    stages = drawn_stages(paths)

    assert set(INPUTS) == set(study.cells)
    assert {stage.cell for stage in stages} == set(study.cells)
    for cell, pins in INPUTS.items():
        for pin in pins:
            assert any(stage.cell == cell and stage.pin == pin for stage in stages), (cell, pin)


def test_release_set_holds_both_xor2_side_states(release):
    _, _, paths = release
    found = {(stage.pin, stage.sides) for stage in drawn_stages(paths) if stage.cell == "sg13g2_xor2_1"}

    for pin, other in (("A", "B"), ("B", "A")):
        assert (pin, ((other, 0),)) in found
        assert (pin, ((other, 1),)) in found


def test_release_set_is_drawn_again_alike(release):
    study, kit, paths = release
    again, _ = runs.generate_set(study, kit)
    assert tuple(again) == paths


# Redraws

class Refusing:
    """A fake legality check that refuses the first `refused` draws of every path."""

    def __init__(self, refused):
        self.refused = refused
        self.draws = []

    def __call__(self, path):
        self.draws.append(path)
        earlier = sum(draw.name == path.name for draw in self.draws)
        return ["refused by the test"] if earlier <= self.refused else []


def test_refused_first_draw_takes_the_second(release, functions):
    study, _, _ = release
    legal = Refusing(1)
    paths = Generator(study, functions, legal).generate()

    assert len(legal.draws) == 2 * len(paths)
    for path in paths:
        draws = [draw for draw in legal.draws if draw.name == path.name]
        assert len(draws) == 2
        assert path is draws[1]


def test_refusing_every_draw_stops_after_the_redraws(release, functions):
    study, _, _ = release
    legal = Refusing(float("inf"))

    with pytest.raises(GenerationError, match=r"path p00: no legal draw in 21 tries"):
        Generator(study, functions, legal).generate()
    assert len(legal.draws) == study.paths.redraws + 1 == 21


# Legal at tt, not at ss (N6)

def test_path_legal_at_tt_only_is_refused(release):
    study, kit, _ = release
    path = slow_at_ss()

    assert runs.Legality(dataclasses.replace(study, corners=("tt",)), kit)(path) == []

    reasons = runs.Legality(dataclasses.replace(study, corners=("tt", "ss")), kit)(path)
    assert reasons
    assert all(reason.startswith("ss: ") for reason in reasons)
    assert any("max slew" in reason for reason in reasons)


def test_middle_xor2_is_loaded_near_its_max_capacitance(release):
    study, kit, _ = release
    path = slow_at_ss()
    capacitance = runs.PinCapacitance(kit, "tt", study.cells).of(path)
    files = runs.path_files(path, kit.header("tt"), capacitance, runs.generated_by(study.path))
    run = runs.sta_run(path, files, [kit.shipped_path("tt")])
    run.execute()

    # OpenSTA's load on u1/X against the 300 fF max_capacitance of xor2_1
    points = json.loads(run.report(timing.GATED, "rise"))["checks"][0]["source_path"]
    middle = next(point for point in points if point["pin"] == "u1/X")
    assert 280e-15 < middle["capacitance"] < 300e-15


# The worst error

@pytest.mark.parametrize("errors", [[-12.0, 5.0], [5.0, -12.0]], ids=["negative_first", "positive_first"])
def test_worst_keeps_the_sign_of_the_largest(errors):
    assert figures.worst(errors) == -12.0


def test_worst_of_nothing_is_none():
    assert figures.worst([]) is None
    assert figures.worst([None, None]) is None


# [wires] and [paths] of a study

HEAD = """\
kit = "ihp-sg13g2"
corners = ["tt"]
cells = ["sg13g2_inv_4"]
"""

WIRES = """\
[wires]
source = "OpenROAD flow scripts, ihp-sg13g2 platform, layer RC"
section_um = 50

[wires.layers.Metal2]
ohm_per_um = 2.535
ff_per_um = 0.169
"""

PATHS = """\
[paths]
count = 4
seed = 1
stages = [3, 5]
length_um = [20, 1500]
input_slew = [0.02, 0.4]
load = [0.002, 0.04]
branched_share = 0.5
redraws = 2
"""


def test_study_with_wires_and_paths_reads(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text(HEAD + WIRES + PATHS)
    study = read_study(path)

    assert study.wires.layers[0].ohm_per_um == 2.535
    assert study.paths.stages == (3, 5)


@pytest.mark.parametrize("text, message", [
    (HEAD + WIRES.replace('source = "OpenROAD flow scripts, ihp-sg13g2 platform, layer RC"\n', "") + PATHS,
     "must name the source"),
    (HEAD + WIRES.replace("ohm_per_um = 2.535", "ohm_per_um = -2.535") + PATHS,
     "wires.layers.Metal2.ohm_per_um must be a number above zero"),
    (HEAD + WIRES + PATHS.replace("stages = [3, 5]", "stages = [5, 3]"), "paths.stages must be"),
    (HEAD + PATHS, "needs the [wires] layers"),
], ids=["no_source", "negative_resistance", "stages_reversed", "paths_without_wires"])
def test_bad_wires_or_paths_are_refused(tmp_path, text, message):
    path = tmp_path / "study.toml"
    path.write_text(text)
    with pytest.raises(StudyError, match=re.escape(message)):
        read_study(path)

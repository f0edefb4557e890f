import os
import re
from pathlib import Path

import pytest

from lirac import cli
from lirac.kit import Kit, KitError
from lirac.study import StudyError, check_cells, read_study

ROOT = Path(__file__).resolve().parents[1]

GOOD = {
    "kit": '"ihp-sg13g2"',
    "corners": '["tt"]',
    "cells": '["sg13g2_inv_4"]',
}


def study_text(**changes):
    fields = {**GOOD, **changes}
    return "".join(f"{key} = {value}\n" for key, value in fields.items() if value is not None)


def write_study(folder, text):
    path = folder / "study.toml"
    path.write_text(text)
    return path


@pytest.fixture
def workdir(tmp_path, monkeypatch):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    monkeypatch.chdir(tmp_path)
    return tmp_path


# Reading

def test_release_study_reads():
    study = read_study(ROOT / "studies/release.toml")

    assert study.corners == ("tt", "ss", "ff")
    assert study.cells == ("sg13g2_inv_4", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a21oi_2", "sg13g2_mux2_1",
                           "sg13g2_xor2_1")
    assert study.jobs == 2


def test_release_cells_are_in_the_kit(workdir):
    check_cells(read_study(ROOT / "studies/release.toml"), Kit())


def test_study_on_unknown_kit_is_refused(tmp_path):
    with pytest.raises(KitError):
        read_study(write_study(tmp_path, study_text(kit='"nokit"')))


@pytest.mark.parametrize("text", [
    study_text(corners='["tt", "zz"]'),
    study_text() + "voltage = 1.2\n",
    study_text(cells=None),
    study_text(cells='["sg13g2_inv_4", "sg13g2_inv_4"]'),
    study_text(cells="[]"),
    study_text() + "[characterise]\njobs = 0\n",
    study_text() + "[characterise]\njobs = true\n",
    study_text() + '[characterise]\nsample = ["sg13g2_mux2_1"]\n',
    study_text() + "[characterise]\nsample = []\n",
], ids=["unknown_corner", "unknown_key", "no_cells", "cell_twice", "no_cell", "no_jobs", "jobs_not_a_number",
        "sample_not_a_study_cell", "empty_sample"])
def test_bad_study_is_refused(tmp_path, text):
    with pytest.raises(StudyError):
        read_study(write_study(tmp_path, text))


# Refused by the command, before any run

@pytest.mark.parametrize("changes, message", [
    ({"corners": "[]"}, "corners is empty"),
    ({"corners": '"tt"'}, "corners must be a list of corner names"),
    ({"corners": '["tt", "ss", "tt"]'}, "corner 'tt' is named twice"),
    ({"cells": '"sg13g2_inv_4"'}, "cells must be a list of cell names"),
    ({"cells": '["sg13g2_inv_4", "sg13g2_inv_99"]'}, "cell 'sg13g2_inv_99' is not in the kit's cell library"),
], ids=["no_corner", "corners_string", "corner_twice", "cells_string", "unknown_cell"])
def test_characterise_refuses_study(workdir, capsys, changes, message):
    write_study(workdir, study_text(**changes))

    code = cli.main(["characterise", "study.toml"])
    error = capsys.readouterr().err

    assert code != 0
    assert re.search(r"^lirac: study\.toml: .*" + re.escape(message), error, re.M), error
    assert not (workdir / "build").exists()


def test_study_corner_not_in_the_table_names_those_that_are(tmp_path):
    with pytest.raises(StudyError, match=r"corner 'xx' is not in the corner table; the corners are tt, ss, ff"):
        read_study(write_study(tmp_path, study_text(corners='["tt", "xx"]')))

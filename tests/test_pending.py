import json
import shutil
from pathlib import Path

import pytest

from lirac import pending
from lirac.cli import main

ROOT = Path(__file__).resolve().parents[1]
STUDY_CELLS = ("sg13g2_inv_4", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a21oi_2", "sg13g2_mux2_1", "sg13g2_xor2_1")
BUF_8_SS = [{"cell": "sg13g2_buf_8", "corner": "ss", "pin": "A", "table": "cell_rise", "error_pct": 5.4}]


@pytest.fixture
def files(tmp_path):
    for name in ("signoff/pending", "signoff/lirac.limits.toml", "studies/release.toml"):
        shutil.copyfile(ROOT / name, tmp_path / Path(name).name)
    (tmp_path / "left_out.json").write_text("[]\n")
    return tmp_path


def run_check(folder):
    return main(["pending", "--check", "--file", str(folder / "pending"),
                 "--left-out", str(folder / "left_out.json"),
                 "--study", str(folder / "release.toml"),
                 "--limits", str(folder / "lirac.limits.toml")])


def add_row(folder, row):
    with open(folder / "pending", "a") as handle:
        handle.write(row + "\n")


# Committed list

def test_committed_list_passes(files, capsys):
    rows, found = pending.check(files / "pending", files / "left_out.json", STUDY_CELLS,
                                files / "lirac.limits.toml")

    assert found == []
    assert not any(key.endswith("/present") for key, _ in rows)
    assert any(key == "unbuilt:paths" for key, _ in rows)
    assert run_check(files) == 0
    assert capsys.readouterr().err == ""


# Rows that may not stand

@pytest.mark.parametrize("key", [
    "lirac:arcs:sg13g2_inv_4/tt",
    "lirac:reference",
    "lirac:spec:path_error_pct",
    "lirac:spec:elmore_moment_error_pct",
    "lirac:liberty:sg13g2_inv_4/tt/present",
])
def test_forbidden_row_fails(files, capsys, key):
    add_row(files, f"{key}    waiting on the next release")
    rows = pending.read_rows(files / "pending")

    assert any(key in problem for problem in pending.problems(rows, [], STUDY_CELLS,
                                                              pending.locked_cells(files / "lirac.limits.toml")))
    assert run_check(files) != 0
    assert key in capsys.readouterr().err


def test_left_out_cell_without_a_row_fails(files, capsys):
    (files / "left_out.json").write_text(json.dumps(BUF_8_SS))
    _, found = pending.check(files / "pending", files / "left_out.json", STUDY_CELLS,
                             files / "lirac.limits.toml")

    assert found == ["lirac:liberty:sg13g2_buf_8/ss/present: left out of the Liberty but not on the list"]
    assert run_check(files) != 0
    assert "sg13g2_buf_8/ss/present" in capsys.readouterr().err


def test_cell_outside_the_study_needs_a_row(files):
    rows = pending.read_rows(files / "pending")
    cells = pending.locked_cells(files / "lirac.limits.toml")

    found = pending.problems(rows, [], STUDY_CELLS[:5], cells)
    assert found == ["lirac:liberty:sg13g2_xor2_1/*/present: left out of the Liberty but not on the list"]
    rows.append(("lirac:liberty:sg13g2_xor2_1/*/present", "not in this study"))
    assert pending.problems(rows, [], STUDY_CELLS[:5], cells) == []


def test_left_out_cell_with_its_row_passes(files):
    (files / "left_out.json").write_text(json.dumps(BUF_8_SS))
    add_row(files, "lirac:liberty:sg13g2_buf_8/ss/present    worst unseen cell_rise 5.4% at ss")

    assert run_check(files) == 0


# Files that cannot be read

def test_row_without_a_reason_fails(files, capsys):
    add_row(files, "unbuilt:reduce:awe")
    with pytest.raises(pending.PendingError):
        pending.read_rows(files / "pending")

    assert run_check(files) != 0
    assert "unbuilt:reduce:awe" in capsys.readouterr().err


def test_missing_left_out_fails(files, capsys):
    (files / "left_out.json").unlink()
    with pytest.raises(pending.PendingError):
        pending.check(files / "pending", files / "left_out.json", STUDY_CELLS, files / "lirac.limits.toml")

    assert run_check(files) != 0
    assert "left_out.json" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    '[{"cell": "sg13g2_buf_8", "corner": ',
    '{"cell": "sg13g2_buf_8", "corner": "ss"}',
    '[{"cell": "sg13g2_buf_8"}]',
    "[1]",
], ids=["cut_off", "not_a_list", "no_corner", "not_an_entry"])
def test_garbled_left_out_fails(files, capsys, text):
    (files / "left_out.json").write_text(text)

    assert run_check(files) != 0
    assert "left_out.json" in capsys.readouterr().err

import json
import shutil
from pathlib import Path

import pytest

from lirac import pending
from lirac.cli import main

ROOT = Path(__file__).resolve().parents[1]
STUDY_CELLS = ("sg13g2_inv_4", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a21oi_2", "sg13g2_mux2_1", "sg13g2_xor2_1")
BUF_8_SS = [{"cell": "sg13g2_buf_8", "corner": "ss", "pin": "A", "table": "cell_rise", "error_pct": 5.4}]


def path_miss(path, error_pct, corner="tt", edge="rise"):
    return {"path": path, "corner": corner, "edge": edge, "error_pct": error_pct}


def slew_miss(path, pin, kit_ps, spice_ps, corner="tt", edge="rise"):
    return {"path": path, "pin": pin, "corner": corner, "edge": edge, "kit_slew_ps": kit_ps, "ngspice_slew_ps": spice_ps}


# What the last release path run found (20261222T022557Z): the shipped Liberty within 10% on every path, and
# on every slew that a case names.
RELEASE_RUN = {"kit_misses": [], "kit_slew_misses": []}
# A run in which the shipped Liberty misses on p09 at every corner, and its a21oi_2 B1 fall slew on the N5
# case at tt and ff.
MISSING_RUN = {"kit_misses": [path_miss("p09", 12.25, "tt"), path_miss("p09", 12.54, "ss"),
                              path_miss("p09", 12.90, "ff")],
               "kit_slew_misses": [slew_miss("n5_a21oi_xor2_nand3", "u0/Y", 111.2, 97.1),
                                   slew_miss("n5_a21oi_xor2_nand3", "u0/Y", 85.7, 72.2, "ff")]}
P09_ROW = "kit:path:p09    the shipped buf_8 tables read slow"
N5_ROW = "kit:slew:n5_a21oi_xor2_nand3:u0/Y    the shipped a21oi_2 B1 fall table reads slow"


def write_run(folder, run):
    (folder / "run.json").write_text(json.dumps(run))


@pytest.fixture
def files(tmp_path):
    for name in ("signoff/pending", "signoff/lirac.limits.toml", "studies/release.toml", "doc/combinational.json"):
        shutil.copyfile(ROOT / name, tmp_path / Path(name).name)
    (tmp_path / "left_out.json").write_text("[]\n")
    write_run(tmp_path, RELEASE_RUN)
    return tmp_path


def run_check(folder):
    return main(["pending", "--check", "--file", str(folder / "pending"),
                 "--left-out", str(folder / "left_out.json"),
                 "--study", str(folder / "release.toml"),
                 "--limits", str(folder / "lirac.limits.toml"),
                 "--paths-run", str(folder / "run.json"),
                 "--combinational", str(folder / "combinational.json")])


def add_row(folder, row):
    with open(folder / "pending", "a") as handle:
        handle.write(row + "\n")


# Committed list

def test_committed_list_passes(files, capsys):
    rows, found = pending.check(files / "pending", files / "left_out.json", STUDY_CELLS,
                                files / "lirac.limits.toml", files / "run.json", files / "combinational.json")

    assert found == []
    assert not any(key.endswith("/present") for key, _ in rows)
    assert not any(key.startswith("unbuilt:corner") for key, _ in rows)
    assert run_check(files) == 0
    assert capsys.readouterr().err == ""


# Rows that may not stand

@pytest.mark.parametrize("key", [
    "lirac:arcs:sg13g2_inv_4/tt",
    "lirac:reference",
    "lirac:spec:path_error_pct",
    "lirac:spec:case_path_error_pct",
    "lirac:spec:elmore_moment_error_pct",
    "lirac:spec:pi_path_error_pct",
    "lirac:spec:d2m_over_bound_count",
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
                             files / "lirac.limits.toml", files / "run.json", files / "combinational.json")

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
        pending.check(files / "pending", files / "left_out.json", STUDY_CELLS, files / "lirac.limits.toml",
                      files / "run.json", files / "combinational.json")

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


# The kit's misses

def without_kit_rows(folder):
    lines = (folder / "pending").read_text().splitlines(keepends=True)
    (folder / "pending").write_text("".join(line for line in lines if not line.startswith("kit:")))


@pytest.mark.parametrize("run, key", [
    ({"kit_misses": [path_miss("p03", 10.01)], "kit_slew_misses": []}, "kit:path:p03"),
    ({"kit_misses": [path_miss("p03", -10.01, "ss", "fall")], "kit_slew_misses": []}, "kit:path:p03"),
    ({"kit_misses": [path_miss("p03", 10.01, "ff")], "kit_slew_misses": []}, "kit:path:p03"),
    ({"kit_misses": [], "kit_slew_misses": [slew_miss("n5", "u0/Y", 111.2, 97.1)]}, "kit:slew:n5:u0/Y"),
], ids=["path", "path_fast_at_ss", "path_at_ff_alone", "slew"])
def test_kit_miss_without_its_row_fails_and_with_it_passes(files, capsys, run, key):
    without_kit_rows(files)
    write_run(files, run)

    assert run_check(files) != 0
    assert f"{key}: the shipped Liberty misses" in capsys.readouterr().err
    add_row(files, f"{key}    the shipped tables miss")
    assert run_check(files) == 0


def test_kit_rows_of_a_missing_run_pass(files):
    add_row(files, P09_ROW)
    add_row(files, N5_ROW)
    write_run(files, MISSING_RUN)
    assert run_check(files) == 0


def test_kit_row_whose_path_no_longer_misses_fails(files, capsys):
    # p09 at 9.99%: the run lists no miss, so the row must go
    add_row(files, P09_ROW)
    add_row(files, N5_ROW)
    write_run(files, {"kit_misses": [], "kit_slew_misses": MISSING_RUN["kit_slew_misses"]})

    assert run_check(files) != 0
    assert "kit:path:p09: the shipped Liberty no longer misses" in capsys.readouterr().err


def test_kit_row_of_one_path_does_not_stand_for_another(files):
    add_row(files, P09_ROW)
    write_run(files, {**RELEASE_RUN, "kit_misses": [path_miss("p10", 12.0)]})
    _, found = pending.check(files / "pending", files / "left_out.json", STUDY_CELLS,
                             files / "lirac.limits.toml", files / "run.json", files / "combinational.json")

    assert sorted(problem.split(":", 3)[2] for problem in found) == ["p09", "p10"]


@pytest.mark.parametrize("key", ["kit:path:", "kit:path:p09:u0/Y", "kit:paths:p09", "kit:slew:n5", "kit:slew:n5:Y",
                                 "kit:p09"])
def test_garbled_kit_row_fails(files, capsys, key):
    add_row(files, f"{key}    the shipped tables miss")

    assert run_check(files) != 0
    assert f"{key}: not a kit row" in capsys.readouterr().err


@pytest.mark.parametrize("run", [None, '{"kit_misses": [', {"kit_slew_misses": []}, {"kit_misses": [], "kit_slew_misses": [{"path": "n5"}]},
                                 {"kit_misses": {"p09": 12.2}, "kit_slew_misses": []}, [1]],
                         ids=["missing", "cut_off", "no_kit_misses", "slew_without_fields", "not_a_list", "not_a_table"])
def test_missing_or_garbled_path_run_fails(files, capsys, run):
    if run is None:
        (files / "run.json").unlink()
    else:
        (files / "run.json").write_text(run if isinstance(run, str) else json.dumps(run))

    assert run_check(files) != 0
    assert "run.json" in capsys.readouterr().err


# The combinational study's rows, held to its committed summary

LEFT_OUT_NOR4 = {"cell": "sg13g2_nor4_1", "corner": "ss", "pin": "D", "when": "!A&!B&!C", "table": "fall_transition",
                 "slew": 1.2, "load": 0.3, "error_pct": -6.1, "error_ps": -40.2}


def edit_summary(folder, change):
    found = json.loads((folder / "combinational.json").read_text())
    change(found)
    (folder / "combinational.json").write_text(json.dumps(found))


def without_rows(folder, prefix):
    lines = (folder / "pending").read_text().splitlines()
    (folder / "pending").write_text("\n".join(line for line in lines if not line.startswith(prefix)) + "\n")


def test_left_out_combinational_cell_without_a_row_fails(files, capsys):
    without_rows(files, "combinational:liberty:")
    edit_summary(files, lambda found: found.update(left_out=[LEFT_OUT_NOR4]))

    assert run_check(files) != 0
    assert "combinational:liberty:sg13g2_nor4_1/ss/present: left out" in capsys.readouterr().err


def test_combinational_row_without_a_left_out_cell_fails(files, capsys):
    without_rows(files, "combinational:liberty:")
    edit_summary(files, lambda found: found.update(left_out=[]))
    add_row(files, "combinational:liberty:sg13g2_nor4_1/ss/present    worst unseen -6.1%")

    assert run_check(files) != 0
    assert "sg13g2_nor4_1/ss/present: on the list but" in capsys.readouterr().err


def test_left_out_combinational_cell_with_its_row_passes(files):
    without_rows(files, "combinational:liberty:")
    edit_summary(files, lambda found: found.update(left_out=[LEFT_OUT_NOR4]))
    add_row(files, "combinational:liberty:sg13g2_nor4_1/ss/present    worst unseen -6.1%")

    assert run_check(files) == 0


def test_kit_table_finding_and_its_row_agree_both_ways(files, capsys):
    without_rows(files, "kit:table:")
    edit_summary(files, lambda found: found.update(kit_findings=[{"cell": "sg13g2_or4_1", "corner": "ff",
                                                                  "median_pct": 25.01}]))
    assert run_check(files) != 0
    assert "kit:table:sg13g2_or4_1/ff: the shipped tables lie 25.01%" in capsys.readouterr().err

    add_row(files, "kit:table:sg13g2_or4_1/ff    median 25.01%")
    assert run_check(files) == 0

    edit_summary(files, lambda found: found.update(kit_findings=[]))
    assert run_check(files) != 0
    assert "kit:table:sg13g2_or4_1/ff: on the list but" in capsys.readouterr().err


@pytest.mark.parametrize("change", [
    lambda found: found.pop("left_out"),
    lambda found: found.update(version=0),
    lambda found: found.update(run_id=""),
    lambda found: found.update(left_out=[{"cell": "sg13g2_nor4_1", "corner": "ss"}]),
    lambda found: found.update(left_out=[{**LEFT_OUT_NOR4, "corner": "xx"}]),
    lambda found: found.update(kit_findings=[{"cell": "sg13g2_or4_1", "corner": "ff", "median_pct": 25.0}]),
    lambda found: found.update(kit_findings=[{"cell": "sg13g2_or4_1", "corner": "ff", "median_pct": "30"}]),
], ids=["no left_out", "wrong version", "empty run id", "left-out cell without its error", "unknown corner",
        "kit finding at the bar", "kit median as text"])
def test_garbled_combinational_summary_fails(files, capsys, change):
    edit_summary(files, change)

    assert run_check(files) != 0
    assert "combinational.json" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "{", "[]", '{"version": 1}'])
def test_unreadable_combinational_summary_fails(files, capsys, text):
    (files / "combinational.json").write_text(text)

    assert run_check(files) != 0
    assert "combinational.json" in capsys.readouterr().err


def test_missing_combinational_summary_fails(files, capsys):
    (files / "combinational.json").unlink()

    assert run_check(files) != 0
    assert "combinational.json is missing" in capsys.readouterr().err


@pytest.mark.parametrize("key", ["combinational:arcs:sg13g2_nor4_1/ss", "combinational:reference"])
def test_combinational_accuracy_row_may_not_stand(files, capsys, key):
    add_row(files, f"{key}    waiting")

    assert run_check(files) != 0
    assert key in capsys.readouterr().err

"""The combinational run's report: the kit's tables against ours per cell, by hand, and the inputs refused."""

import csv
import json

import pytest

from lirac.report import library
from lirac.report.tables import ReportError

COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]

# nor2_1: three judged entries with errors (own - kit) / kit of -20%, +10% and +40%, and one energy entry
# that is not judged; or2_1: two entries, +5% and -30%. Each entry's magnitude differs, so a worst taken
# by sign, or a median taken over the energy entry too, shows.
ROWS = [
    ["sg13g2_nor2_1", "A-Y", "combinational", "cell_rise", "0 0", "40", "50"],
    ["sg13g2_nor2_1", "A-Y", "combinational", "fall_transition", "1 2", "55", "50"],
    ["sg13g2_nor2_1", "B-Y", "combinational", "cell_fall", "6 6", "70", "50"],
    ["sg13g2_nor2_1", "B-Y", "combinational", "rise_power", "0 0", "900", "50"],
    ["sg13g2_or2_1", "A-X", "combinational", "cell_rise", "3 4", "21", "20"],
    ["sg13g2_or2_1", "B-X", "combinational", "rise_transition", "2 0", "14", "20"],
]


def write_reference(folder, corner, rows):
    models = folder / "models"
    models.mkdir(parents=True, exist_ok=True)
    with open(models / f"reference.{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def cell_entry(cell, corner, written=True, error_pct=1.5):
    return {"cell": cell, "corner": corner, "index_1": 13, "index_2": 14, "side_states": 2, "instances_per_run": 4,
            "runs": 9, "instance_transients": 1400, "setup_seconds": 3.2, "transient_seconds": 61.0,
            "worst_unseen": {"error_pct": error_pct}, "written": written}


def run_files(folder, cells, left_out=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "characterisation.json").write_text(json.dumps(
        {"run_id": "20261221T120000Z-abc1234", "study": "studies/combinational.toml", "cells": cells, "jobs": 6,
         "seconds": 100.0}))
    (folder / "left_out.json").write_text(json.dumps(list(left_out)))


LEFT = {"cell": "sg13g2_or2_1", "corner": "tt", "pin": "B", "when": None, "table": "rise_transition", "slew": 0.5,
        "load": 0.1, "error_pct": 5.5, "error_ps": 3.0}


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_kit_median_and_worst_by_hand(tmp_path, order):
    write_reference(tmp_path, "tt", ROWS[::order])
    from lirac.report import tables

    found = library.kit_by_cell(tables.read_reference(tmp_path, "tt"))

    # nor2_1: magnitudes 20, 10 and 40: median 20, worst +40% at B-Y cell_fall 6 6
    assert found["sg13g2_nor2_1"]["entries"] == 3
    assert found["sg13g2_nor2_1"]["median_pct"] == pytest.approx(20.0)
    assert found["sg13g2_nor2_1"]["worst"] == {"arc": "B-Y", "table": "cell_fall", "index": "6 6", "kit_ps": 50.0,
                                               "own_ps": 70.0, "error_pct": 40.0}
    # or2_1: magnitudes 5 and 30: median 17.5, worst -30% below the kit
    assert found["sg13g2_or2_1"]["median_pct"] == pytest.approx(17.5)
    assert found["sg13g2_or2_1"]["worst"]["error_pct"] == pytest.approx(-30.0)
    assert found["sg13g2_or2_1"]["worst"]["table"] == "rise_transition"


def test_summary_lists_findings_beyond_the_bar_only(tmp_path):
    # nor2_1 at 25.01% is a finding, or2_1 at 25.0% is not
    rows = [["sg13g2_nor2_1", "A-Y", "combinational", "cell_rise", "0 0", "125.01", "100"],
            ["sg13g2_or2_1", "A-X", "combinational", "cell_rise", "0 0", "75", "100"]]
    write_reference(tmp_path / "signoff", "tt", rows)
    run_files(tmp_path / "lib", [cell_entry("sg13g2_nor2_1", "tt"), cell_entry("sg13g2_or2_1", "tt")])

    folder, found = library.write(tmp_path / "lib", tmp_path / "signoff", tmp_path / "reports",
                                  tmp_path / "combinational.json")

    assert [(entry["cell"], entry["median_pct"]) for entry in found["kit_findings"]] == [("sg13g2_nor2_1", 25.01)]
    assert library.read_summary(tmp_path / "combinational.json") == found
    assert "sg13g2_nor2_1 at tt: 25.01%" in (folder / "combinational.md").read_text()


def test_left_out_cell_is_in_the_summary_with_its_error(tmp_path):
    write_reference(tmp_path / "signoff", "tt", ROWS[:3])
    run_files(tmp_path / "lib", [cell_entry("sg13g2_nor2_1", "tt"), cell_entry("sg13g2_or2_1", "tt", written=False)],
              [LEFT])

    _, found = library.write(tmp_path / "lib", tmp_path / "signoff", tmp_path / "reports")

    assert found["left_out"] == [LEFT]
    assert [row["kit"] is None for row in found["by_cell"]] == [False, True]


@pytest.mark.parametrize("case", ["written cell missing from signoff", "left-out cell in signoff",
                                  "unknown cell in signoff", "unwritten without a left_out entry",
                                  "left_out entry of a written cell"])
def test_disagreeing_inputs_fail(tmp_path, case):
    cells = [cell_entry("sg13g2_nor2_1", "tt"), cell_entry("sg13g2_or2_1", "tt")]
    rows, left_out = ROWS, []
    if case == "written cell missing from signoff":
        rows = ROWS[:3]
    elif case == "left-out cell in signoff":
        cells[1]["written"], left_out = False, [LEFT]
    elif case == "unknown cell in signoff":
        cells = cells[:1]
        rows = ROWS[:3] + [["sg13g2_and4_1", "A-X", "combinational", "cell_rise", "0 0", "1", "1"]]
    elif case == "unwritten without a left_out entry":
        cells[1]["written"] = False
        rows = ROWS[:3]
    else:
        left_out = [LEFT]
    write_reference(tmp_path / "signoff", "tt", rows)
    run_files(tmp_path / "lib", cells, left_out)

    with pytest.raises(ReportError):
        library.write(tmp_path / "lib", tmp_path / "signoff", tmp_path / "reports")


@pytest.mark.parametrize("text", ["", "{", '{"run_id": "x"}', '{"run_id": "x", "study": "s", "cells": [{}], '
                                  '"jobs": 1, "seconds": 1}'])
def test_garbled_characterisation_fails(tmp_path, text):
    write_reference(tmp_path / "signoff", "tt", ROWS)
    run_files(tmp_path / "lib", [cell_entry("sg13g2_nor2_1", "tt")])
    (tmp_path / "lib" / "characterisation.json").write_text(text)

    with pytest.raises(ReportError):
        library.write(tmp_path / "lib", tmp_path / "signoff", tmp_path / "reports")


def test_missing_reference_table_fails(tmp_path):
    run_files(tmp_path / "lib", [cell_entry("sg13g2_nor2_1", "tt")])

    with pytest.raises(ReportError, match="reference.tt.csv"):
        library.write(tmp_path / "lib", tmp_path / "signoff", tmp_path / "reports")

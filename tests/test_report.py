import csv
import json

import pytest

from lirac.cli import main
from lirac.paths.figures import COLUMNS
from lirac.report import ReportError, summary, tables, write_report
from lirac.report import estimates, stages
from lirac.report import wires as wire_report
from lirac.wire import check as wire_check
from lirac.paths import playback as playback_rows
from lirac.wire import estimate

RUN_ID = "20261220T040000Z-abc1234"
STAGES = "buf_8 A, mux2_1 S (A0=0,A1=1), inv_4 A"
REFERENCE_HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]


def path_row(path, corner, edge, error, kit=None, reason="", sdf=None):
    """A row of correlation.csv; error is our own Liberty's (gated) and left out where reason is given."""
    kit = error - 0.5 if kit is None else kit
    own = {"sta_ps": f"{500 * (1 + error / 100):.2f}", "error_pct": f"{error:.3f}", "worst_stage": "u1",
           "worst_stage_ps": "+12.50", "pi_error_pct": f"{error * 0.9:.3f}",
           "prima_error_pct": f"{error * 0.8:.3f}"}
    if reason:
        own = {column: "" for column in own}
    return {"path": path, "corner": corner, "edge": edge, "stages": STAGES, "ngspice_ps": "500.00", **own,
            "kit_sta_ps": f"{500 * (1 + kit / 100):.2f}", "kit_error_pct": f"{kit:.3f}",
            "case_only_error_pct": f"{error + 0.5:.3f}", "two_pole_error_pct": f"{error - 15:.3f}",
            "arnoldi_error_pct": f"{error + 3:.3f}", "sdf_error_pct": f"{error / 2 if sdf is None else sdf:.3f}",
            "d2m_error_pct": f"{error / 3:.3f}",
            "kit_worst_stage": "u2", "kit_worst_stage_ps": "-8.25", "own_liberty_reason": reason}


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, header)
        writer.writeheader()
        writer.writerows(rows)


def stage_pins(stages):
    """Pins from in to out of a stages column, as lirac paths names them."""
    names = ["in"]
    for number, part in enumerate(stages.split(", ")):
        cell, pin = part.split()[:2]
        names += [f"u{number}/{pin}", f"u{number}/{'Y' if cell.startswith('inv') else 'X'}"]
    return names + ["out"]


def pin_table(stages, step, ngspice_total, sta_total):
    """Arrivals of every pin: in and the first input pin at 0, then 60 ps (ngspice) or step (OpenSTA) a
    part, and out at the totals."""
    pins = stage_pins(stages)
    table = []
    for number, pin in enumerate(pins):
        ngspice, sta = 60.0 * max(number - 1, 0), step * max(number - 1, 0)
        if pin == "out":
            ngspice, sta = ngspice_total, sta_total
        table.append({"pin": pin, "ngspice_ps": ngspice, "sta_ps": sta, "ngspice_slew_ps": 40.0 + number,
                      "sta_slew_ps": 40.0 + step / 60.0 * number})
    return table


def write_stages(folder, rows):
    """stages.json for the rows of one correlation.csv, with the own run where the row was timed with it."""
    found = {}
    for row in rows:
        ngspice = float(row["ngspice_ps"])
        runs = {"dmp_ceff_elmore": pin_table(row["stages"], 61.0, ngspice, float(row["kit_sta_ps"])),
                "sdf": pin_table(row["stages"], 62.0, ngspice, ngspice * (1 + float(row["sdf_error_pct"]) / 100))}
        if not row["own_liberty_reason"]:
            runs["own"] = pin_table(row["stages"], 60.5, ngspice, float(row["sta_ps"]))
            runs["prima"] = pin_table(row["stages"], 60.4, ngspice,
                                      ngspice * (1 + float(row["prima_error_pct"]) / 100))
        found.setdefault(row["path"], {})[row["edge"]] = runs
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stages.json").write_text(json.dumps(found))


def worst_cell(stages, instance):
    cell, pin = stages.split(", ")[int(instance.removeprefix("u"))].split()[:2]
    return f"sg13g2_{cell}", pin


def kit_miss(row):
    timed = not row["own_liberty_reason"]
    return {"path": row["path"], "corner": row["corner"], "edge": row["edge"],
            "error_pct": float(row["kit_error_pct"]), "own_error_pct": float(row["error_pct"]) if timed else None,
            "stages": row["stages"], "worst_stage": row["kit_worst_stage"],
            **dict(zip(("cell", "pin"), worst_cell(row["stages"], row["kit_worst_stage"]))),
            "stage_ps": float(row["kit_worst_stage_ps"]), "ngspice_ps": 60.0, "kit_ps": 61.0,
            "own_ps": 60.5 if timed else None, "ngspice_slew_ps": 44.0, "kit_slew_ps": 44.07,
            "own_slew_ps": 44.03 if timed else None}


def write_run(paths, slew_misses=()):
    """run.json as lirac paths leaves it, from the correlation tables under paths."""
    run = {"run_id": RUN_ID, "cases": {}, "kit_misses": [], "kit_slew_misses": list(slew_misses)}
    tables = sorted(paths.glob("*/correlation.csv")) + sorted(paths.glob("cases/*/correlation.csv"))
    for table in tables:
        with open(table, newline="") as handle:
            for row in csv.DictReader(handle):
                if table.parent.parent.name == "cases":
                    case = run["cases"].setdefault(row["path"], {"file": f"tests/cases/{row['path']}.toml",
                                                                 "stages": row["stages"], "corners": {}})
                    case["corners"].setdefault(row["corner"], {"edges": {}})["edges"][row["edge"]] = {
                        "ngspice_ns": float(row["ngspice_ps"]) / 1000}
                if abs(float(row["kit_error_pct"])) > 10.0:
                    run["kit_misses"].append(kit_miss(row))
    paths.mkdir(parents=True, exist_ok=True)
    (paths / "run.json").write_text(json.dumps(run))


def write_paths(paths, corner, rows, case=False):
    """correlation.csv and stages.json of a corner, and run.json to match."""
    folder = (paths / "cases" if case else paths) / corner
    write_csv(folder / "correlation.csv", COLUMNS, rows)
    write_stages(folder, rows)
    write_run(paths)


def write_correlation(folder, corner, errors):
    rows = [path_row(f"p{number:02d}", corner, edge, error)
            for number, error in enumerate(errors) for edge in ("rise", "fall")]
    write_paths(folder, corner, rows)
    write_estimates(folder, corner)
    write_playback(folder, corner)


def edit_run(paths, change):
    run = json.loads((paths / "run.json").read_text())
    change(run)
    (paths / "run.json").write_text(json.dumps(run))


def write_playback(folder, corner):
    rows = [playback_rows.Row(corner, "p00", "u0", "sg13g2_buf_8", "n1", "rise", 100.0, 104.0, 50.0, 45.0),
            playback_rows.Row(corner, "p00", "u0", "sg13g2_buf_8", "n1", "fall", 120.0, 118.8, 40.0, 40.4),
            playback_rows.Row(corner, "p01", "u1", "sg13g2_inv_4", "out", "rise", 80.0, 80.0, 30.0, 30.0)]
    playback_rows.write(folder / corner / "pi_playback.csv", rows)


def estimate_row(corner, net="n1", sink="u1/A", layer="Metal2", length_um=100.0, elmore_ps=30.0, group="paths",
                 path="p00", driver_cell="sg13g2_buf_8", sta_ps=(29.5, 31.5)):
    sta = {f"sta_{name}_{edge}_ps": value for name in estimate.CALCULATORS
           for edge, value in zip(("rise", "fall"), sta_ps)}
    return estimate.Row(corner=corner, group=group, path=path, net=net, layer=layer, driver_cell=driver_cell,
                        driver="u0/Y", sink=sink, length_um=length_um, pin_ff=5.0, line_t50_ps=10.0,
                        line_exact_ps=9.9, loaded_t50_ps=20.0, loaded_exact_ps=20.2, elmore_ps=elmore_ps,
                        d2m_ps=elmore_ps - 2.0, ngspice_rise_ps=29.0, ngspice_fall_ps=31.0, **sta)


def sweep_row(corner, layer, driver_cell, length_um, elmore_ps, sta_ps=(29.5, 31.5)):
    return estimate_row(corner, layer=layer, length_um=length_um, elmore_ps=elmore_ps, group="sweep",
                        path=f"sweep_{layer.lower()}_{driver_cell.removeprefix('sg13g2_')}_{int(length_um)}",
                        driver_cell=driver_cell, sta_ps=sta_ps)


def write_estimates(folder, corner, rows=None):
    rows = rows or [estimate_row(corner), estimate_row(corner, sink="l0_0/A", length_um=60.0, elmore_ps=32.0),
                    estimate_row(corner, net="n2", layer="Metal4", length_um=300.0),
                    sweep_row(corner, "Metal2", "sg13g2_buf_8", 10.0, 32.0),
                    sweep_row(corner, "Metal2", "sg13g2_buf_8", 100.0, 30.5),
                    sweep_row(corner, "Metal2", "sg13g2_inv_4", 100.0, 30.8, sta_ps=(29.0, 33.0)),
                    sweep_row(corner, "Metal5", "sg13g2_inv_4", 1000.0, 35.0, sta_ps=(27.0, 31.0))]
    (folder / corner).mkdir(parents=True, exist_ok=True)
    estimate.write(folder / corner / "wire_estimate.csv", rows)


def reference_rows(spread=0.02):
    rows = []
    for cell in ("sg13g2_inv_4", "sg13g2_buf_8"):
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for index in range(4):
                kit = 100.0 + 10 * index
                rows.append({"cell": cell, "arc": "A-Y", "timing_type": "combinational", "table": table,
                             "index": f"0 {index}", "own_ps": f"{kit * (1 + spread):.6g}", "kit_ps": f"{kit:.6g}"})
    return rows


def signoff_report(corners):
    items = [{"name": f"{corner}/plain", "status": "pass", "text": "2.0 % (at most 25), the median of 32 entries"}
             for corner in corners]
    figures = {f"kit_median_error_{corner}_plain_pct": 2.0 for corner in corners}
    return {"verdict": "PARTIAL", "figures": figures,
            "checks": {"reference": {"status": "pass", "items": items, "figures": figures, "notes": []}}}


@pytest.fixture(autouse=True)
def quick_images(request, monkeypatch):
    """The tests marked images draw the histograms; the others take a stand-in, since drawing takes seconds."""
    if request.node.get_closest_marker("images"):
        return
    from lirac.report import plots

    def stand_in(path, corner, *rest):
        path.write_text(f"stand-in for {corner}, run {rest[-1]}")
    monkeypatch.setattr(plots, "path_errors", stand_in)
    monkeypatch.setattr(plots, "arc_errors", stand_in)
    monkeypatch.setattr(wire_report, "plot_ratios", lambda path, check, run_id: path.write_text(f"run {run_id}"))
    monkeypatch.setattr(wire_report, "plot_t50_errors", lambda path, check, run_id: path.write_text(f"run {run_id}"))
    monkeypatch.setattr(estimates, "plot", stand_in)


def wire_item(tree, sink, error, ratio, kind="tree", estimate="elmore", d2m_error=1.0):
    return wire_check.Item(tree=tree, kind=kind, sink=sink, estimate=estimate, layer="Metal2", length_um=500.0,
                           value=1e-11 * (1 + error / 100), moment=1e-11, elmore=1e-11, t50=ratio * 1e-11,
                           spice_t50=ratio * 1e-11, d2m=ratio * 1e-11 * (1 + d2m_error / 100))


def write_wires(folder, items, counterexamples=()):
    report = {"run_id": RUN_ID, "figures": wire_check.figures(items), "counterexamples": list(counterexamples),
              "misses": [wire_check.describe(item) for item in items if abs(item.error_pct) > wire_check.GATE_PCT],
              "d2m_over_bound": [wire_check.describe_d2m(item) for item in wire_check.d2m_over_bound(items)]}
    wire_check.write_tables(folder, items, report)


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """Correlation tables of tt and ss, signoff's reference tables and report.json for both, and the wire
    check's tables in build/wires of the folder the test runs in."""
    monkeypatch.chdir(tmp_path)
    write_wires(tmp_path / "build/wires", [wire_item("t00", "s0", 0.2, 0.61), wire_item("t00", "s1", -0.4, 0.45),
                                           wire_item("l00", "end", 0.1, 0.74, kind="ladder"),
                                           wire_item("l00", "end", 0.3, 0.74, kind="ladder", estimate="closed_form")])
    paths, signoff = tmp_path / "paths", tmp_path / "signoff"
    write_correlation(paths, "tt", [3.0, -4.5, 1.0])
    write_correlation(paths, "ss", [2.0, 6.0])
    write_correlation(paths, "ff", [-1.5, 0.5])
    for corner in ("tt", "ss", "ff"):
        write_csv(signoff / "models" / f"reference.{corner}.csv", REFERENCE_HEADER, reference_rows())
    (signoff / "report.json").write_text(json.dumps(signoff_report(["tt", "ss", "ff"])))
    return paths, signoff, tmp_path / "reports"


def replace_line(path, number, old, new):
    lines = path.read_text().splitlines(keepends=True)
    assert old in lines[number]
    lines[number] = lines[number].replace(old, new, 1)
    path.write_text("".join(lines))


# The folder and its files

@pytest.mark.images
def test_folder_holds_summary_and_histograms(inputs):
    folder = write_report(*inputs, RUN_ID)

    assert folder == inputs[2] / RUN_ID
    names = sorted(path.name for path in folder.iterdir())
    assert names == ["arc_error.ff.png", "arc_error.ss.png", "arc_error.tt.png", "d2m_elmore_t50.png",
                     "path_error.ff.png", "path_error.ss.png", "path_error.tt.png",
                     "stage_split.csv", "summary.md", "t50_over_elmore.png", "wire_estimate.csv",
                     "wire_estimates.ff.png", "wire_estimates.ss.png", "wire_estimates.tt.png"]
    images = [name for name in names if name.endswith(".png")]
    for name in images + ["summary.md"]:
        assert RUN_ID.encode() in (folder / name).read_bytes(), name
    for name in images:
        assert (folder / name).read_bytes().startswith(b"\x89PNG")
    text = (folder / "summary.md").read_text()
    assert text.startswith(f"# Correlation report, run {RUN_ID}")
    for name in images:
        assert f"]({name})" in text


def test_summary_counts_paths_and_edges(inputs):
    text = (write_report(*inputs, RUN_ID) / "summary.md").read_text()

    assert "6 path edges of 3 paths" in text
    assert "4 path edges of 2 paths" in text
    assert "No path edge of the gated run misses the 10% gate." in text
    assert "No path edge lies beyond 10% with the kit's shipped Liberty." in text
    assert "The shipped Liberty met 10% on every path edge." in text
    assert "Every path was timed with our own Liberty as well." in text


# Worst path error

@pytest.mark.parametrize("errors", [[-12.0, 5.0], [5.0, -12.0]])
def test_worst_error_keeps_its_sign(tmp_path, errors):
    write_correlation(tmp_path, "tt", errors)
    edges = tables.read_correlation(tmp_path / "tt" / "correlation.csv", "tt")

    worst = summary.worst_edge(edges)
    assert worst.errors["error_pct"] == -12.0
    assert worst.path == f"p{errors.index(-12.0):02d}"
    gated = summary.run_rows(edges)[0]
    assert gated[0] == "gated (own Liberty)" and gated[2] == "-12.00"


def test_worst_of_unequal_magnitudes():
    assert tables.worst([-12.0, 5.0]) == -12.0
    assert tables.worst([5.0, -12.0]) == -12.0
    assert tables.worst([12.0, -5.0]) == 12.0


# The 10% gate

def test_gate_lists_a_path_just_past_ten_percent(inputs):
    paths, signoff, out = inputs
    write_correlation(paths, "tt", [10.01, 9.99, -10.01])

    edges = tables.read_correlation(paths / "tt" / "correlation.csv", "tt")
    assert [(edge.path, edge.edge) for edge in summary.misses(edges)] == [
        ("p00", "rise"), ("p00", "fall"), ("p02", "rise"), ("p02", "fall")]

    text = (write_report(paths, signoff, out, RUN_ID) / "summary.md").read_text()
    assert f"| p00 | tt | rise | +10.01 | u1 | +12.50 | {STAGES} |" in text
    assert "| p02 | tt | fall | -10.01 |" in text
    assert "| p01 | tt |" not in text
    assert "4 path edges of the gated run miss the 10% gate." in text


# The SDF run

def test_sdf_misses_are_listed_apart(inputs):
    paths, signoff, out = inputs
    rows = [path_row("p00", "ss", "rise", 2.0, kit=2.0, sdf=9.99), path_row("p00", "ss", "fall", 2.0, kit=3.0, sdf=4.0),
            path_row("p01", "ss", "rise", 2.0, kit=6.0, sdf=13.3), path_row("p01", "ss", "fall", 2.0, kit=1.0, sdf=-10.01)]
    write_paths(paths, "ss", rows)

    text = (write_report(paths, signoff, out, RUN_ID) / "summary.md").read_text()
    tt, ss = text.split("### Corner ss")[0], text.split("### Corner ss")[1].split("## Cases")[0]
    assert "No path edge of the SDF run lies beyond 10%." in tt
    assert "No path edge of the gated run misses the 10% gate." in ss
    assert "2 path edges of the SDF run lie beyond 10%. The SDF run is not gated." in ss
    assert f"| p01 | ss | rise | +13.30 | +6.00 | {STAGES} |" in ss
    assert "| p01 | ss | fall | -10.01 | +1.00 |" in ss
    assert "| p00 | ss |" not in ss
    assert "| SDF | 4 | +13.30 | p01 rise |" in ss


# The kit's shipped Liberty

# Every number differs, so that a delay taken from the wrong pin or run shows in the table. The pins are
# in, u0/A, u0/X, u1/S, u1/X, u2/A, u2/Y and out; in and u0/A are one node.
HAND_ARRIVALS = {"dmp_ceff_elmore": ([3.1, 3.1, 52.4, 58.9, 121.7, 130.2, 171.6, 180.3],
                                     [3.6, 3.6, 55.8, 63.0, 140.5, 149.9, 192.2, 201.7],
                                     [20.0, 20.5, 35.2, 35.9, 61.4, 62.8, 28.3, 30.1],
                                     [20.1, 21.7, 38.6, 39.2, 70.9, 72.5, 30.4, 32.6]),
                 "own": ([3.15, 3.15, 52.45, 58.95, 121.75, 130.25, 171.65, 180.35],
                         [3.3, 3.3, 53.0, 59.7, 124.9, 133.8, 175.1, 184.9],
                         [20.05, 20.55, 35.25, 35.95, 61.45, 62.85, 28.35, 30.15],
                         [20.2, 20.9, 36.1, 36.8, 63.3, 64.4, 29.0, 31.3])}


def kit_rows(corner="tt"):
    """p00 missed by the shipped Liberty at rise, p01 missed at rise and not timed with our own."""
    reason = "sg13g2_mux2_1 not in the written Liberty of tt"
    # p00 rise as its own run's HAND_ARRIVALS give it: 177.20 ps in ngspice and 181.60 ps in OpenSTA
    hand = path_row("p00", corner, "rise", 3.0, kit=12.0)
    hand.update(ngspice_ps="177.20", sta_ps="181.60", error_pct=f"{100 * 4.4 / 177.2:.3f}",
                kit_sta_ps=f"{177.2 * 1.12:.2f}")
    return [hand, path_row("p00", corner, "fall", 2.0, kit=4.0),
            path_row("p01", corner, "rise", 1.0, kit=-11.0, reason=reason),
            path_row("p01", corner, "fall", 1.0, kit=2.0, reason=reason)]


def test_kit_section_takes_a_missed_path_apart_by_stage(inputs):
    paths, signoff, out = inputs
    write_paths(paths, "tt", kit_rows())
    stages = json.loads((paths / "tt" / "stages.json").read_text())
    for run, (spice, sta, spice_slew, sta_slew) in HAND_ARRIVALS.items():
        stages["p00"]["rise"][run] = [
            {"pin": pin, "ngspice_ps": values[0], "sta_ps": values[1], "ngspice_slew_ps": values[2],
             "sta_slew_ps": values[3]}
            for pin, *values in zip(stage_pins(STAGES), spice, sta, spice_slew, sta_slew)]
    (paths / "tt" / "stages.json").write_text(json.dumps(stages))
    slew = {"path": "p00", "pin": "u1/X", "corner": "tt", "edge": "rise", "cell": "sg13g2_mux2_1", "related_pin": "S",
            "error_pct": 15.472, "ngspice_slew_ps": 61.4, "kit_slew_ps": 70.9, "own_slew_ps": 63.3}
    edit_run(paths, lambda run: run.update(kit_slew_misses=[slew]))

    text = (write_report(paths, signoff, out, RUN_ID) / "summary.md").read_text()
    kit = text.split("## The kit's shipped Liberty")[1].split("## Cases")[0]
    assert "The shipped Liberty misses on 2 path edges of 2 paths" in kit
    assert kit.count("### Path p00") == 1 and kit.count("### Path p01") == 1
    assert ("At tt with a rising input, the shipped Liberty is +12.00% from ngspice and our own Liberty +2.48%. "
            "Stage u2 (inv_4 A)") in kit
    # cell delay u1/S to u1/X, wire u1/X to u2/A, slew at u1/X; the last wire runs to out
    assert "| u0 buf_8 A | 49.30 | 52.20 | 49.70 | 6.50 | 7.20 | 6.70 | 35.20 | 38.60 | 36.10 |" in kit
    assert "| u1 mux2_1 S | 62.80 | 77.50 | 65.20 | 8.50 | 9.40 | 8.90 | 61.40 | 70.90 | 63.30 |" in kit
    assert "| u2 inv_4 A | 41.40 | 42.30 | 41.30 | 8.70 | 9.50 | 9.80 | 28.30 | 30.40 | 29.00 |" in kit
    assert "our own Liberty did not time the path" in kit
    assert "| u1 mux2_1 S | 60.00 | 61.00 | not timed | 60.00 | 61.00 | not timed |" in kit
    assert "1 cell output slew of the shipped Liberty lies beyond 10% of ngspice's:" in kit
    assert "| p00 | u1/X | mux2_1 | S | tt | rise | +15.47 | 61.40 | 70.90 | 63.30 |" in kit
    assert "No path edge" not in kit


def test_kit_lists_a_path_just_past_ten_percent(inputs):
    paths, signoff, out = inputs
    rows = [path_row("p00", "tt", "rise", 1.0, kit=10.01), path_row("p01", "tt", "rise", 1.0, kit=9.99),
            path_row("p02", "tt", "rise", 1.0, kit=-10.01)]
    write_paths(paths, "tt", rows)

    edges = tables.read_correlation(paths / "tt" / "correlation.csv", "tt")
    assert [edge.path for edge in summary.misses(edges, tables.KIT)] == ["p00", "p02"]

    text = (write_report(paths, signoff, out, RUN_ID) / "summary.md").read_text()
    assert "| p00 | tt | rise | +10.01 | +1.00 | u2 | -8.25 |" in text
    assert "| p02 | tt | rise | -10.01 | +1.00 | u2 | -8.25 |" in text
    assert "### Path p00" in text and "### Path p02" in text
    assert "| p01 | tt |" not in text and "### Path p01" not in text


def test_gate_reads_own_error_and_kit_list_shipped_error(inputs):
    paths, signoff, out = inputs
    write_paths(paths, "tt", [path_row("p00", "tt", "rise", 12.0, kit=4.0), path_row("p01", "tt", "rise", 4.0, kit=12.0)])

    edges = tables.read_correlation(paths / "tt" / "correlation.csv", "tt")
    assert [edge.path for edge in summary.misses(edges)] == ["p00"]
    assert [edge.path for edge in summary.misses(edges, tables.KIT)] == ["p01"]

    text = (write_report(paths, signoff, out, RUN_ID) / "summary.md").read_text()
    assert "1 path edge of the gated run misses the 10% gate." in text
    assert f"| p00 | tt | rise | +12.00 | u1 | +12.50 | {STAGES} |" in text
    assert "| p01 | tt | rise | +4.00 | u1 |" not in text
    assert "| p01 | tt | rise | +12.00 | +4.00 | u2 | -8.25 |" in text
    assert "| p00 | tt | rise | +4.00 | +12.00 |" not in text
    assert "### Path p01" in text and "### Path p00" not in text


@pytest.mark.parametrize("damage, message", [
    ("missing", r"run\.json is missing"),
    ("no kit_misses", "holds no list kit_misses"),
    ("no kit_slew_misses", "holds no list kit_slew_misses"),
    ("entry without a field", r"kit_misses\[0\] lacks kit_ps"),
    ("text for a number", r"kit_misses\[0\]: error_pct is '12.0', not a finite number"),
    ("entry not a table", r"kit_misses\[0\] is not a table"),
    ("miss left out", "does not list the kit miss of p00 at tt rise"),
    ("miss of no table", "lists a kit miss of p09 at tt rise, which no correlation.csv holds"),
])
def test_run_json_that_cannot_be_read_fails(inputs, damage, message):
    paths, signoff, out = inputs
    write_paths(paths, "tt", kit_rows())
    if damage == "missing":
        (paths / "run.json").unlink()
    elif damage.startswith("no "):
        edit_run(paths, lambda run: run.pop(damage.removeprefix("no ")))
    elif damage == "entry without a field":
        edit_run(paths, lambda run: run["kit_misses"][0].pop("kit_ps"))
    elif damage == "text for a number":
        edit_run(paths, lambda run: run["kit_misses"][0].update(error_pct="12.0"))
    elif damage == "entry not a table":
        edit_run(paths, lambda run: run["kit_misses"].__setitem__(0, "p00 tt rise +12.00%"))
    elif damage == "miss left out":
        edit_run(paths, lambda run: run["kit_misses"].pop(0))
    else:
        edit_run(paths, lambda run: run["kit_misses"][0].update(path="p09"))

    with pytest.raises(ReportError, match=message):
        write_report(paths, signoff, out, RUN_ID)
    assert not out.exists()


@pytest.mark.parametrize("damage, message", [
    ("missing", r"tt/stages\.json is missing"),
    ("garbled", r"tt/stages\.json cannot be read"),
    ("no entry", r"tt/stages\.json holds no rise edge of p00"),
    ("no own run", "the own run is missing"),
    ("no shipped run", "p00 rise holds no dmp_ceff_elmore run"),
    ("pin without a slew", "a pin lacks sta_slew_ps"),
])
def test_stages_json_that_cannot_be_read_fails(inputs, damage, message):
    paths, signoff, out = inputs
    write_paths(paths, "tt", kit_rows())
    table = paths / "tt" / "stages.json"
    stages = json.loads(table.read_text())
    if damage == "missing":
        table.unlink()
    elif damage == "garbled":
        table.write_text(table.read_text()[:60])
    else:
        if damage == "no entry":
            del stages["p00"]
        elif damage == "no own run":
            del stages["p00"]["rise"]["own"]
        elif damage == "no shipped run":
            del stages["p00"]["rise"]["dmp_ceff_elmore"]
        else:
            del stages["p00"]["rise"]["dmp_ceff_elmore"][3]["sta_slew_ps"]
        table.write_text(json.dumps(stages))

    with pytest.raises(ReportError, match=message):
        write_report(paths, signoff, out, RUN_ID)
    assert not out.exists()


# Cases

CASE = "r6_buf8_metal2_2000um"


def write_case(folder, corner="ss", errors=(0.2, 1.3), kit=(4.1, -3.2), sdf=(13.3, 15.2), d2m=(1.1, 2.4)):
    rows = []
    for edge, error, shipped, late, two_moment in zip(("rise", "fall"), errors, kit, sdf, d2m):
        row = path_row(CASE, corner, edge, error, kit=shipped)
        row.update(sdf_error_pct=f"{late:.3f}", d2m_error_pct=f"{two_moment:.3f}", stages="buf_8 A, xor2_1 A (B=0)",
                   kit_worst_stage="u1")
        rows.append(row)
    write_paths(folder, corner, rows, case=True)


def test_cases_stand_in_their_own_section(inputs):
    paths, signoff, out = inputs
    write_case(paths)
    write_case(paths, corner="tt", errors=(-0.4, 0.6))

    text = (write_report(paths, signoff, out, RUN_ID) / "summary.md").read_text()
    cases = text.split("## Cases")[1].split("## Arcs")[0]
    assert f"| {CASE} | ss | rise | 500.00 | +0.20 | +4.10 | +13.30 | +1.10 | buf_8 A, xor2_1 A (B=0) |" in cases
    assert f"| {CASE} | ss | fall | 500.00 | +1.30 | -3.20 | +15.20 | +2.40 |" in cases
    assert f"| {CASE} | tt | rise | 500.00 | -0.40 | +4.10 |" in cases
    assert "r6_buf8" not in text.split("## Cases")[0]


def test_case_missed_by_the_kit_is_taken_apart(inputs):
    paths, signoff, out = inputs
    write_case(paths, kit=(11.5, 3.2))

    text = (write_report(paths, signoff, out, RUN_ID) / "summary.md").read_text()
    kit = text.split("## The kit's shipped Liberty")[1].split("## Cases")[0]
    assert f"### Case {CASE}" in kit
    assert "At ss with a rising input, the shipped Liberty is +11.50% from ngspice and our own Liberty +0.20%." in kit
    assert "| u1 xor2_1 A | 60.00 | 61.00 | 60.50 |" in kit


def test_no_case_is_said_so(inputs):
    text = (write_report(*inputs, RUN_ID) / "summary.md").read_text()
    assert "The run held no hand-drawn case." in text


def test_garbled_case_fails(inputs):
    paths, signoff, out = inputs
    write_case(paths)
    replace_line(paths / "cases" / "ss" / "correlation.csv", 1, "13.300", "13.3.0")

    with pytest.raises(ReportError, match=r"cases/ss/correlation\.csv:2: sdf_error_pct"):
        write_report(paths, signoff, out, RUN_ID)


def test_case_named_by_the_run_but_missing_fails(inputs):
    paths, signoff, out = inputs
    write_case(paths)
    edit_run(paths, lambda run: run["cases"][CASE]["corners"].update(tt={"edges": {}}))

    with pytest.raises(ReportError, match=f"names the case {CASE} at tt"):
        write_report(paths, signoff, out, RUN_ID)


def test_case_the_run_does_not_name_fails(inputs):
    paths, signoff, out = inputs
    write_case(paths)
    edit_run(paths, lambda run: run.update(cases={}))

    with pytest.raises(ReportError, match=f"holds the case {CASE}, which .*run\\.json does not name at ss"):
        write_report(paths, signoff, out, RUN_ID)


@pytest.mark.parametrize("case, message", [
    ({"file": "tests/cases/r6.toml", "corner": "ss", "stages": "buf_8 A", "edges": {}}, "names one corner"),
    ({"file": "tests/cases/r6.toml", "stages": "buf_8 A", "corners": {}}, "not a table of its corners"),
    ({"file": "tests/cases/r6.toml", "stages": "buf_8 A", "corners": {"ss": {"edge": {}}}}, "each with its edges"),
    ("ss", "not a table of its corners"),
])
def test_old_or_garbled_case_in_the_run_fails(inputs, case, message):
    paths, signoff, out = inputs
    write_case(paths)
    edit_run(paths, lambda run: run["cases"].update({CASE: case}))

    with pytest.raises(ReportError, match=message):
        write_report(paths, signoff, out, RUN_ID)


def test_garbled_run_json_fails(inputs):
    paths, signoff, out = inputs
    (paths / "run.json").write_text('{"cases": ')

    with pytest.raises(ReportError, match=r"run\.json cannot be read"):
        write_report(paths, signoff, out, RUN_ID)


# Paths not timed with the own Liberty

def test_untimed_paths_are_listed_with_the_reason(inputs):
    paths, signoff, out = inputs
    reason = "sg13g2_xor2_1 not in the written Liberty of tt"
    rows = [path_row("p00", "tt", edge, 3.0) for edge in ("rise", "fall")]
    rows += [path_row("p01", "tt", edge, 4.0, reason=reason) for edge in ("rise", "fall")]
    write_paths(paths, "tt", rows)

    text = (write_report(paths, signoff, out, RUN_ID) / "summary.md").read_text()
    assert f"| p01 | {reason} |" in text
    assert text.count(f"| p01 | {reason} |") == 1
    assert "| gated (own Liberty) | 2 | +3.00 | p00 rise |" in text
    assert "| shipped Liberty | 4 | +3.50 | p01 rise |" in text


@pytest.mark.parametrize("column", ["error_pct", "sta_ps", "worst_stage", "worst_stage_ps"])
def test_own_column_empty_without_reason_fails(inputs, column):
    paths, signoff, out = inputs
    row = path_row("p00", "tt", "rise", 2.0)
    row[column] = ""
    write_csv(paths / "tt" / "correlation.csv", COLUMNS, [row])

    with pytest.raises(ReportError, match=rf"tt/correlation\.csv:2: {column} is empty and own_liberty_reason gives no"):
        write_report(paths, signoff, out, RUN_ID)


def test_own_column_filled_with_a_reason_fails(inputs):
    paths, signoff, out = inputs
    row = path_row("p00", "tt", "rise", 2.0, reason="no written Liberty for tt under build/lib")
    row["error_pct"] = "2.000"
    write_csv(paths / "tt" / "correlation.csv", COLUMNS, [row])

    with pytest.raises(ReportError, match=r"tt/correlation\.csv:2: error_pct is filled although own_liberty_reason"):
        write_report(paths, signoff, out, RUN_ID)


# Arcs against the kit

def test_arcs_beyond_the_bar_are_listed(inputs):
    paths, signoff, out = inputs
    rows = reference_rows()
    for row in rows:
        if row["cell"] == "sg13g2_buf_8" and row["table"] == "cell_fall":
            row["own_ps"] = f"{float(row['kit_ps']) * 1.3:.6g}"
    rows.append({"cell": "sg13g2_buf_8", "arc": "A-Y", "timing_type": "setup_rising", "table": "rise_constraint",
                 "index": "0 0", "own_ps": "50", "kit_ps": "20"})
    write_csv(signoff / "models" / "reference.tt.csv", REFERENCE_HEADER, rows)

    entries = tables.read_reference(signoff, "tt")
    arcs = tables.arcs(entries)
    assert len(arcs) == 8
    assert [arc.table for arc in arcs if arc.median_abs_pct > tables.REFERENCE_PCT] == ["cell_fall"]

    text = (write_report(paths, signoff, out, RUN_ID) / "summary.md").read_text()
    assert "1 arc table lies beyond 25% at the median:" in text
    assert "| sg13g2_buf_8 | A-Y | cell_fall | 4 | 30.00 | +30.00 |" in text
    assert "The 1 constraint entry" in text
    assert "No arc table lies beyond 25% at the median." in text


def test_median_counts_only_delays_and_slews(tmp_path):
    rows = reference_rows(spread=-0.04)
    rows.append({"cell": "sg13g2_inv_4", "arc": "A-Y", "timing_type": "hold_rising", "table": "fall_constraint",
                 "index": "1 1", "own_ps": "90", "kit_ps": "10"})
    write_csv(tmp_path / "models" / "reference.tt.csv", REFERENCE_HEADER, rows)

    entries = tables.read_reference(tmp_path, "tt")
    assert sum(entry.judged for entry in entries) == 32
    assert all(arc.worst_pct == pytest.approx(-4.0) for arc in tables.arcs(entries))


# Inputs that cannot be read

def test_missing_reference_file_fails(inputs):
    paths, signoff, out = inputs
    (signoff / "models" / "reference.ss.csv").unlink()

    with pytest.raises(ReportError, match=r"reference\.ss\.csv"):
        write_report(paths, signoff, out, RUN_ID)
    assert not out.exists()


def test_missing_correlation_file_fails(inputs):
    paths, signoff, out = inputs
    (paths / "ss" / "correlation.csv").unlink()

    with pytest.raises(ReportError, match=r"ss/correlation\.csv"):
        write_report(paths, signoff, out, RUN_ID)


def test_no_corner_fails(tmp_path):
    (tmp_path / "paths").mkdir()

    with pytest.raises(ReportError, match="no corner"):
        write_report(tmp_path / "paths", tmp_path / "signoff", tmp_path / "reports", RUN_ID)


@pytest.mark.parametrize("old, new", [("3.000", "3.0.0"), ("3.000", "nan"), ("3.000", "")])
def test_garbled_path_number_fails(inputs, old, new):
    paths, signoff, out = inputs
    replace_line(paths / "tt" / "correlation.csv", 1, old, new)

    with pytest.raises(ReportError, match=r"tt/correlation\.csv:2: error_pct"):
        write_report(paths, signoff, out, RUN_ID)


def test_garbled_reference_number_fails(inputs):
    paths, signoff, out = inputs
    replace_line(signoff / "models" / "reference.tt.csv", 3, ",120", ",12O")

    with pytest.raises(ReportError, match=r"reference\.tt\.csv:4: kit_ps is '12O'"):
        write_report(paths, signoff, out, RUN_ID)


def test_short_row_fails(inputs):
    paths, signoff, out = inputs
    path = paths / "tt" / "correlation.csv"
    lines = path.read_text().splitlines(keepends=True)
    lines[2] = lines[2].rsplit(",", 3)[0] + "\n"
    path.write_text("".join(lines))

    with pytest.raises(ReportError, match=r"tt/correlation\.csv:3: the row has fewer fields"):
        write_report(paths, signoff, out, RUN_ID)


@pytest.mark.parametrize("column", ["arnoldi_error_pct", "sdf_error_pct", "own_liberty_reason", "worst_stage_ps",
                                    "kit_error_pct", "kit_worst_stage"])
def test_missing_path_column_fails(inputs, column):
    paths, signoff, out = inputs
    rows = [path_row("p00", "tt", "rise", 1.0)]
    write_csv(paths / "tt" / "correlation.csv", [name for name in COLUMNS if name != column],
              [{name: value for name, value in row.items() if name != column} for row in rows])

    with pytest.raises(ReportError, match=rf"tt/correlation\.csv lacks the column {column}"):
        write_report(paths, signoff, out, RUN_ID)


def test_missing_reference_column_fails(inputs):
    paths, signoff, out = inputs
    rows = [{name: value for name, value in row.items() if name != "kit_ps"} for row in reference_rows()]
    write_csv(signoff / "models" / "reference.tt.csv", REFERENCE_HEADER[:-1], rows)

    with pytest.raises(ReportError, match=r"reference\.tt\.csv lacks the column kit_ps"):
        write_report(paths, signoff, out, RUN_ID)


def test_report_json_without_reference_check_fails(inputs):
    paths, signoff, out = inputs
    (signoff / "report.json").write_text(json.dumps({"verdict": "PARTIAL", "figures": {}, "checks": {}}))

    with pytest.raises(ReportError, match=r"report\.json holds no reference check"):
        write_report(paths, signoff, out, RUN_ID)


def test_table_without_rows_fails(inputs):
    paths, signoff, out = inputs
    write_csv(paths / "ss" / "correlation.csv", COLUMNS, [])

    with pytest.raises(ReportError, match=r"ss/correlation\.csv holds no rows"):
        write_report(paths, signoff, out, RUN_ID)


# The command

@pytest.mark.images
def test_command_writes_the_report(inputs, capsys):
    paths, signoff, out = inputs

    assert main(["report", "--paths", str(paths), "--signoff", str(signoff), "--out", str(out)]) == 0
    folder = capsys.readouterr().out.strip().removeprefix("lirac report: ")
    assert (out / folder.split("/")[-1] / "summary.md").is_file()


def test_command_fails_on_a_missing_reference(inputs, capsys):
    paths, signoff, out = inputs
    (signoff / "models" / "reference.tt.csv").unlink()

    assert main(["report", "--paths", str(paths), "--signoff", str(signoff), "--out", str(out)]) == 1
    assert "reference.tt.csv" in capsys.readouterr().err


# The wire check

def test_wire_section_gives_the_figures_and_the_ratio_range(inputs):
    text = (write_report(*inputs, RUN_ID) / "summary.md").read_text()
    section = text[text.index("## Wire check"):]

    assert "1 tree and 1 ladder, 3 sinks" in section
    assert "| elmore_moment_error_pct | -0.4000% | 1% |" in section
    assert "| t50_over_elmore_count | 0 | 0 |" in section
    assert "from 0.4500 to 0.7400" in section
    assert "No sink has an exact t50 above its Elmore delay." in section
    assert "D2M, ln 2 m1² / √m2 from the first two moments, lies up to +1.00% from the exact t50" in section
    assert "| d2m_over_bound_count | 0 | 0 |" in section
    assert "| d2m_error_pct (stretch) | +1.0000% | 10% |" in section
    assert "![D2M and Elmore against the exact t50](d2m_elmore_t50.png)" in section
    assert "Sinks whose D2M exceeds" not in section


def test_wire_section_lists_a_d2m_above_the_bound(inputs, tmp_path):
    # t50 / Elmore 0.9 and D2M 10% above it: 0.99 Elmore, past the bound of 0.980
    items = [wire_item("t03", "s2", 0.1, 0.9, d2m_error=10.0), wire_item("t04", "s0", 0.1, 0.6)]
    write_wires(tmp_path / "build/wires", items)
    text = (write_report(*inputs, RUN_ID) / "summary.md").read_text()

    assert "| d2m_over_bound_count | 1 | 0 |" in text
    assert "- tree t03 sink s2 (Metal2, 500 um): D2M 9.9 ps against exact t50 9 ps (+10.000%)" in text
    # D2M nearer than Elmore at t04 alone: |6.06 - 6| < |10 - 6|, |9.9 - 9| < |10 - 9| too
    assert "nearer it than Elmore at 100.00% of the sinks" in text


def test_wire_counterexample_is_listed(inputs, tmp_path):
    items = [wire_item("t03", "s2", 0.1, 1.02), wire_item("t04", "s0", 0.1, 0.6)]
    lines = [wire_check.describe_counterexample(item) for item in wire_check.counterexamples(items)]
    write_wires(tmp_path / "build/wires", items, lines)
    text = (write_report(*inputs, RUN_ID) / "summary.md").read_text()

    assert "| t50_over_elmore_count | 1 | 0 |" in text
    assert "- tree t03 sink s2: exact t50 10.2 ps above Elmore 10 ps" in text


@pytest.mark.parametrize("damage", ["no run.json", "no sinks.csv", "garbled json", "no figure", "bad number",
                                    "short row", "no rows"])
def test_wire_check_input_that_cannot_be_read_fails(inputs, tmp_path, damage):
    folder = tmp_path / "build/wires"
    run, table = folder / "run.json", folder / "sinks.csv"
    if damage == "no run.json":
        run.unlink()
    elif damage == "no sinks.csv":
        table.unlink()
    elif damage == "garbled json":
        run.write_text(run.read_text()[:40])
    elif damage == "no figure":
        report = json.loads(run.read_text())
        del report["figures"]["t50_over_elmore_count"]
        run.write_text(json.dumps(report))
    elif damage == "bad number":
        table.write_text(table.read_text().replace("0.45000", "x0.45"))
    elif damage == "short row":
        lines = table.read_text().splitlines()
        table.write_text("\n".join(lines[:-1] + [",".join(lines[-1].split(",")[:5])]) + "\n")
    else:
        table.write_text(table.read_text().splitlines()[0] + "\n")

    with pytest.raises(ReportError):
        write_report(*inputs, RUN_ID)
    assert not (inputs[2] / RUN_ID).exists()


# The wire estimates

def test_estimate_section_counts_the_unsafe_rows_and_the_shortest_length(inputs):
    text = (write_report(*inputs, RUN_ID) / "summary.md").read_text()
    section = text[text.index("## Wire estimates"):text.index("### Corner ss", text.index("## Wire estimates"))]

    assert "3 sinks on 2 nets, from 60.0 to 300.0 µm from the driver." in section
    assert "| 0.38 r c L² | exact t50 of the bare line | 0 | +1.01 | +0.100 | p00 n1 u1/A, Metal2 100 µm |" in section
    # Elmore 30 ps against a fall of 31 ps in two rows; the row at 60 um has 32 ps and is safe
    assert "| Elmore with the pins | ngspice wire delay in the path, each edge | 2 | -3.23 | -1.000 |" in section
    assert "| OpenSTA dmp_ceff_elmore | ngspice wire delay in the path, the same edge | 0 | +1.61 | +0.500 |" in section

    # the sweep: Elmore 32 ps at 10 um is safe, 30.5 ps at 100 um (buf_8) is under the fall of 31 ps
    assert "4 points: the margin of each estimate" in section
    assert "| Metal2 | buf_8 | 100 | 29 | 31 | +1.01 | -0.99 | -67.74 | -35.48 | -1.61 | -8.06 | +1.61 |" in section
    assert "| Metal5 | inv_4 | 1000 | 29 | 31 | +1.01 | -0.99 | -67.74 | -35.48 | +12.90 | +6.45 | -6.90 |" in section
    # of two unsafe rows at 100 um the one of least margin, buf_8's Elmore at -1.61% against inv_4's -0.65%
    assert ("| Metal2 | none | 10 µm, buf_8 (-0.99%, -0.200 ps) | 10 µm, buf_8 (-67.74%, -21.000 ps) | "
            "10 µm, buf_8 (-35.48%, -11.000 ps) | 100 µm, buf_8 (-1.61%, -0.500 ps) | "
            "10 µm, buf_8 (-3.23%, -1.000 ps) | none | none | none |") in section
    assert "| Metal5 | none |" in section and "| 1000 µm, inv_4 (-6.90%, -2.000 ps) |" in section
    assert ("`sta_wire_error_pct` at tt: -6.90% (sweep_metal5_inv_4_1000 rise, 27 ps against 29 ps)."
            in section)
    assert "](wire_estimates.tt.png)" in section


def test_report_writes_every_wire_row_of_every_corner(inputs):
    folder = write_report(*inputs, RUN_ID)
    with open(folder / "wire_estimate.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == estimate.COLUMNS
    assert [(row["corner"], row["group"]) for row in rows].count(("ss", "sweep")) == 4
    assert [(row["corner"], row["group"]) for row in rows].count(("ff", "sweep")) == 4
    assert [row["corner"] for row in rows] == ["tt"] * 7 + ["ss"] * 7 + ["ff"] * 7


@pytest.mark.parametrize("group", ["paths", "sweep"])
def test_estimates_without_the_sweep_or_the_path_set_fail(inputs, group):
    paths, signoff, out = inputs
    rows = [estimate_row("tt"), sweep_row("tt", "Metal2", "sg13g2_buf_8", 10.0, 32.0)]
    write_estimates(paths, "tt", [row for row in rows if row.group != group])
    with pytest.raises(ReportError, match=f"holds no row of the {group}"):
        write_report(paths, signoff, out, RUN_ID)


# The stage split

def test_stage_split_adds_up_to_the_path_error_and_names_the_part_behind_it(inputs):
    text = (write_report(*inputs, RUN_ID) / "summary.md").read_text()
    section = text[text.index("## Stage split"):text.index("### Corner ss", text.index("## Stage split"))]
    # p01 at -4.50%: five parts of 60.5 against 60 ps, and the last wire takes the rest of 477.5 against 500
    assert ("The worst own-Liberty path is p01 with a rising input, -4.50% (-22.50 ps of 500.00 ps). The part "
            "behind it is u2 inv_4 A wire, -25.00 ps (-12.50%).") in section
    assert "| u2 inv_4 A | wire | 200.00 | 175.00 | -25.00 | -12.50 | 46.00 | 46.05 |" in section
    assert "| u1 mux2_1 S | cell | 60.00 | 60.50 | +0.50 | +0.83 | 43.00 | 43.02 |" in section

    with open(inputs[2] / RUN_ID / "stage_split.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if (row["path"], row["corner"], row["edge"]) == ("p01", "tt", "rise")]
    assert len(rows) == 6
    assert sum(float(row["error_ps"]) for row in rows) == pytest.approx(-22.5)


def split_edge(ngspice_ps, sta_ps, parts):
    """A PathEdge of three stages and its own-run stages, parts giving (ngspice, OpenSTA) of each cell and wire."""
    edge = tables.PathEdge(path="p00", corner="tt", edge="fall", stages=STAGES, ngspice_ps=ngspice_ps, sta_ps=sta_ps,
                           errors={"error_pct": 100 * (sta_ps - ngspice_ps) / ngspice_ps}, worst_stage="u1",
                           worst_stage_ps=0.0, own_reason="", kit_sta_ps=sta_ps, kit_worst_stage="u1",
                           kit_worst_stage_ps=0.0)
    found = [tables.Stage(f"u{k}", pin, parts[2 * k], parts[2 * k + 1], (40.0, 40.0), (50.0, 45.0))
             for k, (_, pin) in enumerate(tables.stage_cells(STAGES, "test"))]
    return edge, found


def test_stage_split_picks_the_largest_part_in_both_orders():
    from lirac.report import stages

    first = [(50.0, 52.0), (10.0, 7.0), (60.0, 60.0), (5.0, 5.0), (40.0, 41.0), (2.0, 2.0)]
    for parts in (first, first[::-1]):
        edge, found = split_edge(167.0, 167.0, parts)
        split = stages.split(edge, found)
        assert sum(part.error_ps for part in split) == pytest.approx(0.0)
        assert stages.worst(split).error_ps == pytest.approx(-3.0)
    assert stages.worst([]) is None


def test_stage_split_that_does_not_add_up_fails():
    from lirac.report import stages

    parts = [(50.0, 52.0), (10.0, 7.0), (60.0, 60.0), (5.0, 5.0), (40.0, 41.0), (2.0, 2.0)]
    # the parts add up to 0 ps; 0.01 ps of rounding passes and 0.02 ps fails
    stages.split(*split_edge(167.0, 167.01, parts))
    with pytest.raises(ReportError, match="add up to"):
        stages.split(*split_edge(167.0, 167.02, parts))


def test_stages_whose_input_pin_lags_in_fail(inputs):
    paths, signoff, out = inputs
    found = json.loads((paths / "tt" / "stages.json").read_text())
    found["p00"]["rise"]["own"][1]["sta_ps"] = 0.5
    (paths / "tt" / "stages.json").write_text(json.dumps(found))
    with pytest.raises(ReportError, match="u0/A is reached"):
        write_report(paths, signoff, out, RUN_ID)


# The pi model played back

def test_playback_section_gives_the_worst_and_the_median(inputs):
    text = (write_report(*inputs, RUN_ID) / "summary.md").read_text()
    section = text[text.index("## Pi model played back"):]
    assert ("| tt | 3 | +4.00 | p00 u0 (buf_8, net n1, input rise) | 1.000 | -10.00 | "
            "p00 u0 (buf_8, net n1, input rise) |") in section
    assert "9 stage edges in all" in section
    # the slew of p00's net n1 reads 45 ps against 50 ps, beyond 5% (2.5 ps) and 2 ps, at every corner
    assert "3 nets miss by corner:" in section
    for corner in ("tt", "ss", "ff"):
        assert (f"- p00/n1 {corner} (u0 buf_8): input rise: slew -10.00% (45.00 ps against 50.00 ps); "
                "beyond 5% or 2 ps") in section
    assert "p01/out" not in section


@pytest.mark.parametrize("table, old, new, message", [
    ("tt/wire_estimate.csv", None, None, r"tt/wire_estimate\.csv is missing"),
    ("tt/wire_estimate.csv", ",30,", ",3O,", r"tt/wire_estimate\.csv:2: elmore_ps is"),
    ("tt/wire_estimate.csv", "loaded line_path", "loaded", r"tt/wire_estimate\.csv:2: unsafe reads"),
    ("tt/wire_estimate.csv", "tt,", "ss,", r"tt/wire_estimate\.csv:2: corner is 'ss'"),
    ("tt/wire_estimate.csv", ",29,", ",0,", r"tt/wire_estimate\.csv:2: .*above zero"),
    ("tt/wire_estimate.csv", ",paths,", ",path,", r"tt/wire_estimate\.csv:2: group is 'path'"),
    ("tt/wire_estimate.csv", ",29.5,", ",29.5,x,", r"tt/wire_estimate\.csv:2: the row has more fields"),
    ("ss/pi_playback.csv", None, None, r"ss/pi_playback\.csv is missing"),
    ("ss/pi_playback.csv", ",104,", ",1O4,", r"ss/pi_playback\.csv:2: pi_delay_ps is"),
    ("ss/pi_playback.csv", ",100,", ",0,", r"ss/pi_playback\.csv:2: full_delay_ps is 0"),
])
def test_wire_table_that_cannot_be_read_fails(inputs, table, old, new, message):
    paths, signoff, out = inputs
    if old is None:
        (paths / table).unlink()
    else:
        replace_line(paths / table, 1, old, new)

    with pytest.raises(ReportError, match=message):
        write_report(paths, signoff, out, RUN_ID)


# The pi run beside the detailed one

def pi_edge(path, own, pi, edge="rise"):
    errors = {column: 0.0 for column in tables.RUNS}
    errors.update({tables.GATED: own, tables.PI: pi})
    return tables.PathEdge(path, "tt", edge, STAGES, 500.0, 500 * (1 + own / 100), errors, "u1", 1.0, "", 500.0,
                           "u2", 1.0)


def test_pi_change_against_a_hand_calculation():
    # 510 ps detailed and 515 ps with the pi: 515 / 510 - 1
    assert summary.pi_change(pi_edge("p00", 2.0, 3.0)) == pytest.approx(100 * (515 / 510 - 1), rel=1e-12)


def test_pi_lines_give_the_worst_and_the_largest_change_in_both_orders():
    small = pi_edge("p00", 2.0, -4.0)
    large = pi_edge("p01", -6.0, -5.5, "fall")
    for edges in ([small, large], [large, small]):
        text = "\n".join(summary.pi_lines(edges))
        assert "the worst path edge reads -5.50% (p01 fall), against -6.00% (p01 fall)" in text
        assert "largest change from the detailed run is -5.88% (p00 rise)" in text
        assert "miss" not in text


def test_pi_miss_just_past_the_gate_is_listed():
    text = "\n".join(summary.pi_lines([pi_edge("p00", 2.0, 10.01), pi_edge("p01", 2.0, -9.99)]))
    assert "1 path edge of the pi run misses the 10% gate" in text
    assert "| p00 | rise | +10.01 | +2.00 |" in text and "| p01 |" not in text


def test_no_pi_run_is_said_so():
    assert summary.pi_lines([pi_edge("p00", 2.0, None)]) == ["No path was timed with our pi models.", ""]


# The stage split under prima

def test_slew_error_is_named_by_the_larger_share_in_both_orders():
    # driver pin 10 ps fast, growth along the net 2 ps slow: made at the driver pin
    at_driver = stages.SlewSplit((100.0, 150.0), (90.0, 142.0))
    assert (at_driver.driver_error_ps, at_driver.net_error_ps) == pytest.approx((-10.0, 2.0))
    assert at_driver.made_at == stages.DRIVER
    assert at_driver.sink_error_pct == pytest.approx(100 * (142 - 150) / 150)
    # driver pin 2 ps slow, growth 10 ps fast: made along the net
    along = stages.SlewSplit((100.0, 150.0), (102.0, 142.0))
    assert along.made_at == stages.NET


def test_summary_holds_the_stage_split_under_prima(inputs):
    text = (write_report(*inputs, RUN_ID) / "summary.md").read_text()
    assert "## Stage split under prima" in text
    assert "Sink slew error made (dmp / prima)" in text
    assert "sinks have a slew error beyond 10%" in text

"""The prima run's check that prima itself timed every stage (N27, N29)."""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from lirac import spice
from lirac.kit import Kit
from lirac.paths import prima, runs, timing
from path_cases import RELEASE, stage
from path_n5 import n5_path
from lirac.study import read_study

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "liberty" / "lirac_sg13g2_tt_1p20V_25C.lib"
NS = 1e-9

PATH = SimpleNamespace(name="p", stages=[stage(0, "sg13g2_inv_4", "A", "Y"), stage(1, "sg13g2_buf_8", "A", "X")])
AXES = prima.Axes((0.004, 0.5), (0.001, 0.3))
LIBRARY = prima.CurrentLibrary(True, {("sg13g2_inv_4", "A"): AXES, ("sg13g2_buf_8", "A"): AXES})
LOADS = {"u0/Y": (0.02, 0.021), "u1/X": (0.01, 0.01)}
DRIVERS = {"u0/Y", "u1/X"}
SIMULATED = {"u0/Y", "u1/X"}


def slews(first=0.05, second=0.05):
    return {edge: {"u0/A": first * NS, "u1/A": second * NS} for edge in timing.EDGES}


def check(**changes):
    arguments = dict(path=PATH, slews=slews(), loads=LOADS, library=LIBRARY, simulated=SIMULATED,
                     drivers=DRIVERS, time_unit=NS)
    arguments.update(changes)
    prima.check_stages(**arguments)


def test_every_condition_held_passes():
    check()


@pytest.mark.parametrize("changes, named", [
    (dict(slews=slews(second=0.5001)), "stage u1 .*slew 0.5001"),
    (dict(slews=slews(second=0.0039)), "stage u1 .*slew 0.0039"),
    (dict(slews=slews(first=0.5001)), "stage u0 .*slew 0.5001"),
    (dict(loads={**LOADS, "u1/X": (0.3, 0.3001)}), "stage u1 .*load 0.3 to 0.3001"),
    (dict(loads={**LOADS, "u0/Y": (0.00099, 0.002)}), "stage u0 .*load 0.00099"),
    (dict(library=prima.CurrentLibrary(False, LIBRARY.arcs)), "stage u0 .*voltage_map names no VDD"),
    (dict(drivers={"u0/Y"}), "stage u1 .*u1/X has no net in the SPEF"),
    (dict(library=prima.CurrentLibrary(True, {**LIBRARY.arcs, ("sg13g2_buf_8", "A"): "its arc has no "
                                                                "output_current_fall"})),
     "stage u1 .*output_current_fall"),
    (dict(simulated={"u0/Y"}), "stage u1 .*debug lines name no simulation of u1/X"),
])
def test_a_stage_prima_did_not_time_fails_by_name(changes, named):
    with pytest.raises(prima.PrimaError, match=named):
        check(**changes)


@pytest.mark.parametrize("changes, named", [
    (dict(loads={"u0/Y": (0.02, 0.02)}), "no load on u1/X"),
    (dict(slews={edge: {"u0/A": 0.05 * NS} for edge in timing.EDGES}), "no slew at u1/A"),
])
def test_a_missing_input_fails(changes, named):
    with pytest.raises(prima.PrimaError, match=named):
        check(**changes)


def test_loads_are_read_and_a_garbled_line_fails():
    assert prima.read_loads("u0/Y 0.0123 0.0125\nout 0 0\n") == {"u0/Y": (0.0123, 0.0125), "out": (0.0, 0.0)}
    for text in ("u0/Y 0.0123\n", "u0/Y 0.01 0.02\nu0/Y 0.01 0.02\n", "u0/Y a b\n"):
        with pytest.raises(prima.PrimaError):
            prima.read_loads(text)


def test_debug_lines_name_the_driver_pins():
    log = ("ccs_dcalc: sg13g2_inv_4 ^\nccs_dcalc: pin u0/Y node 0\nccs_dcalc: pin u1/A node 1\n"
           "ccs_dcalc: sg13g2_buf_8 v\nccs_dcalc: pin out node 0\nccs_dcalc: pin u1/X node 1\n"
           "ccs_dcalc: time step 0.027\n")
    assert prima.simulated_pins(log) == {"u0/Y", "u1/A", "out", "u1/X"}


def without_current_fall(text, cell, related_pin):
    """The Liberty text with every output_current_fall group of cell's arcs from related_pin removed."""
    start = text.index(f"cell (\"{cell}\")") if f"cell (\"{cell}\")" in text else text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]
    removed = 0
    for timing_group in re.finditer(r"timing \(\) \{.*?\n      \}", body, re.S):
        group = timing_group.group(0)
        if f'related_pin : "{related_pin}"' not in group:
            continue
        trimmed = re.sub(r"\n        output_current_fall \(\) \{.*?\n        \}", "", group, flags=re.S)
        assert trimmed != group
        body = body.replace(group, trimmed)
        removed += 1
    assert removed
    return text[:start] + body + text[end:]


def prima_check(liberty, tmp_path):
    study = read_study(RELEASE)
    kit = Kit(study.kit)
    path = n5_path()
    header = kit.header("tt")
    files = runs.path_files(path, header, runs.PinCapacitance(kit, "tt", study.cells).of(path),
                            runs.generated_by(study.path))
    run = runs.prima_run(path, files, [liberty])
    run.execute()
    reports = {edge: timing.read_path(run.report(runs.PRIMA, edge), path.pins(), f"{run.folder} {edge}")
               for edge in timing.EDGES}
    prima.check_runs([path], {path.name: run}, {path.name: reports}, [liberty], header.time_unit)


def test_our_liberty_is_timed_by_prima_at_every_stage(tmp_path):
    spice.require_tool("sta")
    prima_check(LIBERTY, tmp_path)


def test_a_middle_stage_without_output_current_fall_fails_by_name(tmp_path):
    spice.require_tool("sta")
    liberty = tmp_path / LIBERTY.name
    liberty.write_text(without_current_fall(LIBERTY.read_text(), "sg13g2_nand3_1", "A"))
    with pytest.raises(prima.PrimaError, match=r"stage u2 \(sg13g2_nand3_1 A\).*output_current_fall"):
        prima_check(liberty, tmp_path)


# p05's buf_8 stage, the largest cell part of the release set under dmp_ceff_elmore (N22, N32)

STAGE_PCT = 5.0


@pytest.fixture(scope="module")
def p05_at_tt(tmp_path_factory):
    from lirac.paths import correlate
    from path_cases import release_set

    study, kit, paths = release_set()
    path, = [path for path in paths if path.name == "p05"]
    folder = tmp_path_factory.mktemp("p05")
    (folder / "lib" / "tt").mkdir(parents=True)
    (folder / "lib" / "tt" / LIBERTY.name).symlink_to(LIBERTY)
    # the project's cache, where lirac paths finds the same ngspice runs of p05
    result, = correlate.correlate_corner(study, kit, "tt", [path], jobs=2, own_folder=folder / "lib",
                                         spice_root=ROOT / "build" / "spice", out=folder / "out")
    return result


def cell_part(result, edge, run, instance):
    number = next(k for k, stage in enumerate(result.path.stages) if stage.instance == instance)
    found, = [part for part in result.edges[edge].parts(run) if part[0] == number and part[1] == "cell"]
    return found


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:stage_split:cell_part: p05 u2 buf_8 A's cell part under prima, its input slew set "
                          "at the xor2_1 driver pin by the receivers' load")
def test_p05_buf_8_cell_part_under_prima_within_five_percent(p05_at_tt):
    *_, error_pct = cell_part(p05_at_tt, "rise", runs.PRIMA, "u2")
    assert abs(error_pct) <= STAGE_PCT, f"{error_pct:+.2f}%"


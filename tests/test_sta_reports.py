import math
import os
import re
import subprocess

import pytest

from lirac import spice
from lirac.paths import runs, timing
from lirac.paths.timing import StaError, check_log, read_limits, read_path
from path_cases import release_set

PINS = ["in", "u0/A", "u0/Y", "u1/A", "u1/X", "out"]

# (instance, cell, pin, net, arrival, capacitance, slew) as OpenSTA prints them, in seconds and farads
POINTS = [
    ("", "p00", "in", None, "0.000e+00", "6.850e-15", "1.418e-10"),
    ("u0", "sg13g2_inv_4", "u0/A", "in", "0.000e+00", None, "1.418e-10"),
    ("u0", "sg13g2_inv_4", "u0/Y", "n1", "8.246e-11", "5.385e-14", "6.686e-11"),
    ("u1", "sg13g2_buf_8", "u1/A", "n1", "8.521e-11", None, "6.702e-11"),
    ("u1", "sg13g2_buf_8", "u1/X", "out", "1.009e-09", "3.952e-14", "4.966e-11"),
    ("", "p00", "out", None, "1.010e-09", None, "4.967e-11"),
]


def point_text(instance, cell, pin, net, arrival, capacitance, slew):
    lines = [f'      "instance": "{instance}",', f'      "cell": "{cell}",', '      "verilog_src": "",',
             f'      "pin": "{pin}",']
    if net:
        lines.append(f'      "net": "{net}",')
    lines.append(f'      "arrival": {arrival},')
    if capacitance:
        lines.append(f'      "capacitance": {capacitance},')
    lines.append(f'      "slew": {slew}')
    return "    {\n" + "\n".join(lines) + "\n    }"


def check_text(points, endpoint="out"):
    body = ",\n".join(point_text(*point) for point in points)
    return ('{\n  "type": "unconstrained",\n  "path_group": "unconstrained",\n  "path_type": "max",\n'
            f'  "startpoint": "in",\n  "endpoint": "{endpoint}",\n  "source_path": [\n{body}\n  ]\n}}')


def report(*checks):
    return '{"checks": [\n' + ",\n".join(checks) + "\n]\n}\n"


GOOD = report(check_text(POINTS))


# The one path, through the expected pins, to out (I1)

def test_good_report_gives_arrivals_in_seconds():
    found = read_path(GOOD, PINS)

    assert list(found) == PINS
    assert found["out"] == pytest.approx((1.010e-9, 4.967e-11))
    assert found["u0/Y"] == pytest.approx((8.246e-11, 6.686e-11))


def test_path_ending_at_a_load_pin_is_refused():
    points = POINTS[:5] + [("l1_0", "sg13g2_inv_4", "l1_0/A", "out", "1.011e-09", None, "4.970e-11")]
    with pytest.raises(StaError, match="ending at l1_0/A"):
        read_path(report(check_text(points, endpoint="l1_0/A")), PINS)


def test_endpoint_other_than_out_is_refused():
    with pytest.raises(StaError, match="ending at l1_0/A"):
        read_path(report(check_text(POINTS, endpoint="l1_0/A")), PINS)


def test_report_without_path_is_refused():
    with pytest.raises(StaError, match="0 paths"):
        read_path('{"checks": []}', PINS)


def test_report_with_two_paths_is_refused():
    with pytest.raises(StaError, match="2 paths"):
        read_path(report(check_text(POINTS), check_text(POINTS)), PINS)


def test_path_through_other_pins_is_refused():
    points = [point if point[2] != "u0/A" else ("u0", "sg13g2_nand3_1", "u0/B") + point[3:] for point in POINTS]
    with pytest.raises(StaError, match="not through"):
        read_path(report(check_text(points)), PINS)


# The JSON against OpenSTA's own text report (R1)

def text_report(run, kit, path, folder):
    """OpenSTA's text report of in rise to out, after the same steps as time_path.tcl."""
    spice.require_tool("sta")
    for name in (timing.SCRIPT, timing.COMMON):
        (folder / name).write_text(timing.script_text(name))
    (folder / "text.tcl").write_text(f"source {timing.SCRIPT}\n"
                                     f"set_delay_calculator {timing.GATED}\n"
                                     "report_checks -unconstrained -rise_from in -to out -digits 4\n")
    environment = {**os.environ, "LIRAC_LIBERTY": str(kit.shipped_path("tt")), "LIRAC_TOP": path.name,
                   "LIRAC_VERILOG": str(run.folder / "path.v"), "LIRAC_SPEF": str(run.folder / "path.spef"),
                   "LIRAC_SDC": str(run.folder / "path.sdc")}
    result = subprocess.run(["sta", "-no_init", "-exit", "text.tcl"], cwd=folder, env=environment,
                            capture_output=True, text=True, check=True)
    return result.stdout


def test_json_arrival_matches_the_text_report(tmp_path):
    study, kit, paths = release_set()
    path = paths[0]
    capacitance = runs.PinCapacitance(kit, "tt", study.cells).of(path)
    files = runs.path_files(path, kit.header("tt"), capacitance, runs.generated_by(study.path))
    run = runs.sta_run(path, files, [kit.shipped_path("tt")])
    run.execute()

    from_json = read_path(run.report(timing.GATED, "rise"), path.pins())["out"][0] * 1e9
    text = text_report(run, kit, path, tmp_path)
    rows = re.findall(r"^\s*[-\d.]+\s+([-\d.]+) [v^] out \(out\)$", text, re.M)

    # OpenSTA 3.1.0 prints JSON arrivals with four significant digits ({:.3e}) whatever -digits
    # says, so the two agree to the rounding of both printouts
    assert len(rows) == 1, text
    json_rounding = 0.5 * 10 ** (math.floor(math.log10(from_json)) - 3)
    assert abs(from_json - float(rows[0])) <= json_rounding + 0.00005, (from_json, rows[0])


# report_check_types

LIMITS = """\
max slew

Pin                                      Limit      Slew     Slack
------------------------------------------------------------------
u2/A                                    2.5074    {slew}   {slack} ({verdict})

max capacitance

Pin                                      Limit       Cap     Slack
------------------------------------------------------------------
u1/X                                    0.3000    0.2600    0.0400 (MET)
"""


def test_limits_met_give_no_breach():
    assert read_limits(LIMITS.format(slew="1.4270", slack=" 1.0804", verdict="MET")) == []


def test_violated_max_slew_is_a_breach():
    text = LIMITS.format(slew="3.4557", slack="-0.9483", verdict="VIOLATED")
    assert read_limits(text) == ["max slew at u2/A 3.4557 over 2.5074"]


def test_limits_without_max_capacitance_are_refused():
    text = LIMITS.format(slew="1.4270", slack=" 1.0804", verdict="MET").split("max capacitance")[0]
    with pytest.raises(StaError, match="no max capacitance row"):
        read_limits(text)


# The log

LOG = """\
OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.
lirac: 9 timing edges disabled by constants
"""


def test_clean_log_passes():
    check_log(LOG + "lirac_done\n")


def test_log_with_a_warning_is_refused():
    text = LOG + "Warning 168: path.spef line 31, instance u9 not found.\nlirac_done\n"
    with pytest.raises(StaError, match="Warning 168"):
        check_log(text)


def test_log_without_done_mark_is_refused():
    with pytest.raises(StaError, match="lirac_done"):
        check_log(LOG)

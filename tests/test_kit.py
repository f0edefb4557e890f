import os

import pytest

from lirac.kit import HeaderError, Kit, KitError, parse_liberty_text, parse_unit, read_header

HEADER = {
    "time_unit": 'time_unit : "1ns";',
    "voltage_unit": 'voltage_unit : "1V";',
    "leakage_power_unit": 'leakage_power_unit : "1pW";',
    "capacitive_load_unit": "capacitive_load_unit (1,pf);",
    "pulling_resistance_unit": 'pulling_resistance_unit : "1kohm";',
    "input_threshold_pct_rise": "input_threshold_pct_rise : 50;",
    "input_threshold_pct_fall": "input_threshold_pct_fall : 40;",
    "output_threshold_pct_rise": "output_threshold_pct_rise : 60;",
    "output_threshold_pct_fall": "output_threshold_pct_fall : 45;",
    "slew_lower_threshold_pct_rise": "slew_lower_threshold_pct_rise : 20;",
    "slew_upper_threshold_pct_rise": "slew_upper_threshold_pct_rise : 80;",
    "slew_lower_threshold_pct_fall": "slew_lower_threshold_pct_fall : 10;",
    "slew_upper_threshold_pct_fall": "slew_upper_threshold_pct_fall : 90;",
    "slew_derate_from_library": "slew_derate_from_library : 0.5;",
}


def liberty_text(leave_out=None):
    lines = [line for key, line in HEADER.items() if key != leave_out]
    return "library (x) {\n  " + "\n  ".join(lines) + "\n}\n"


# Liberty header

def test_header_reads_fractions_and_si_units():
    header = read_header(parse_liberty_text(liberty_text()))

    assert (header.input_rise, header.input_fall) == pytest.approx((0.5, 0.4))
    assert (header.output_rise, header.output_fall) == pytest.approx((0.6, 0.45))
    assert (header.slew_lower_rise, header.slew_upper_rise) == pytest.approx((0.2, 0.8))
    assert (header.slew_lower_fall, header.slew_upper_fall) == pytest.approx((0.1, 0.9))
    assert header.slew_derate == 0.5
    assert header.time_unit == pytest.approx(1e-9)
    assert header.capacitance_unit == pytest.approx(1e-12)
    assert header.voltage_unit == 1.0
    assert header.leakage_power_unit == pytest.approx(1e-12)
    assert (header.time_unit_text, header.leakage_power_unit_text) == ("1ns", "1pW")
    assert (header.resistance_unit, header.resistance_unit_text) == (pytest.approx(1e3), "1kohm")


@pytest.mark.parametrize("key", list(HEADER))
def test_header_without_a_key_is_refused(key):
    library = parse_liberty_text(liberty_text(leave_out=key))
    with pytest.raises(HeaderError, match=key):
        read_header(library)


# Units

def test_unit_in_seconds():
    assert parse_unit("1ns", "s") == pytest.approx(1e-9)
    assert parse_unit('"10ps"', "s") == pytest.approx(1e-11)


@pytest.mark.parametrize("text", ["1 furlong", "ns", "1nV", "1..ns"])
def test_garbled_unit_is_refused(text):
    with pytest.raises(HeaderError):
        parse_unit(text, "s")


@pytest.mark.parametrize("text, base, value", [
    ("1V", "V", 1.0),
    ("1mV", "V", 1e-3),
    ("1pf", "f", 1e-12),
    ("1pF", "f", 1e-12),
    ("1ff", "f", 1e-15),
    ("1pW", "W", 1e-12),
    ("1uW", "W", 1e-6),
    ("1kohm", "ohm", 1e3),
])
def test_unit_prefix(text, base, value):
    assert parse_unit(text, base) == pytest.approx(value)


# Liberty prefixes are lower case; M is mega, never milli
@pytest.mark.parametrize("text, base", [("1MV", "V"), ("1Mns", "s"), ("1xV", "V"), ("1NS", "s"), ("1Ff", "f")])
def test_prefix_outside_the_table_is_refused(text, base):
    with pytest.raises(HeaderError):
        parse_unit(text, base)


# Kit name

def test_unknown_kit_is_refused():
    with pytest.raises(KitError):
        Kit("nokit")


# Installed kit

@pytest.fixture(scope="module")
def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    return Kit()


def test_kit_header(kit):
    header = kit.header("tt")

    for value in (header.input_rise, header.input_fall, header.output_rise, header.output_fall):
        assert value == pytest.approx(0.5)
    assert (header.slew_lower_rise, header.slew_lower_fall) == pytest.approx((0.2, 0.2))
    assert (header.slew_upper_rise, header.slew_upper_fall) == pytest.approx((0.8, 0.8))
    assert header.slew_derate == 1.0
    assert header.time_unit == pytest.approx(1e-9)
    assert header.capacitance_unit == pytest.approx(1e-12)


def test_kit_ports(kit):
    assert kit.ports("sg13g2_inv_4") == ["Y", "A", "VDD", "VSS"]


def test_kit_area(kit):
    assert kit.area("sg13g2_inv_4") == pytest.approx(2.88 * 3.78, abs=1e-6)


def test_kit_cells(kit):
    assert {"sg13g2_inv_4", "sg13g2_buf_8"} <= kit.cells
    assert "sg13g2_inv_99" not in kit.cells


# Corner table

@pytest.mark.parametrize("name, section, vdd, temp, shipped, library", [
    ("tt", "mos_tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C", "lirac_sg13g2_tt_1p20V_25C"),
    ("ss", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C", "lirac_sg13g2_ss_1p08V_125C"),
    ("ff", "mos_ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C", "lirac_sg13g2_ff_1p32V_m40C"),
])
def test_corner_table(kit, name, section, vdd, temp, shipped, library):
    corner = kit.corner(name)

    assert (corner.name, corner.section, corner.vdd, corner.temp) == (name, section, vdd, temp)
    assert corner.shipped == shipped
    assert corner.library_name == library
    assert kit.shipped_path(name).is_file()
    assert kit.shipped(name, cells=()).args[0].strip('"') == shipped


def test_corner_not_in_the_table_is_refused(kit):
    with pytest.raises(KitError, match=r"corner 'xx' is not in the corner table; the corners are tt, ss, ff$"):
        kit.corner("xx")


def test_ff_header_is_read_from_the_fast_library(kit):
    header = kit.header("ff")

    assert (header.input_rise, header.output_fall) == pytest.approx((0.5, 0.5))
    assert (header.slew_lower_rise, header.slew_upper_fall) == pytest.approx((0.2, 0.8))
    assert header.time_unit == pytest.approx(1e-9)
    assert header.capacitance_unit == pytest.approx(1e-12)

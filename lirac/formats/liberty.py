"""Liberty writer and reader, on liberty-parser's own groups."""

import math
import os
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from lirac.cells import waveform
from lirac.cells.model import CURRENT_UNIT, Arc, Cell, Currents, Leakage, Pin, Table, Vector

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CURRENT_TABLES = ("output_current_rise", "output_current_fall")
CURRENT_TEMPLATE = "ccs_current"
WAVEFORM_TEMPLATE = "driver_waveform"
CURRENT_UNITS = {1e-6: "1uA", 1e-3: "1mA"}

CAPACITANCE_UNITS = {1e-12: "pf", 1e-15: "ff"}
VOLTAGE_UNITS = {1.0: "1V", 1e-3: "1mV"}

THRESHOLDS = (
    ("input_threshold_pct_rise", "input_rise"),
    ("input_threshold_pct_fall", "input_fall"),
    ("output_threshold_pct_rise", "output_rise"),
    ("output_threshold_pct_fall", "output_fall"),
    ("slew_lower_threshold_pct_rise", "slew_lower_rise"),
    ("slew_lower_threshold_pct_fall", "slew_lower_fall"),
    ("slew_upper_threshold_pct_rise", "slew_upper_rise"),
    ("slew_upper_threshold_pct_fall", "slew_upper_fall"),
)

SIGNIFICANT_DIGITS = 6
_CELL = re.compile(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', re.M)


class LibertyWriteError(Exception):
    pass


def number(value):
    """Six significant digits, never in exponent form."""
    value = float(value)
    if not math.isfinite(value):
        raise LibertyWriteError(f"{value} is not a finite number")
    if value == 0:
        return "0"
    return np.format_float_positional(value, precision=SIGNIFICANT_DIGITS, unique=False, fractional=False, trim="-")


def row(values):
    return ", ".join(number(value) for value in values)


def quoted(text):
    # A plain quoted string keeps an index on one line; liberty-parser puts a
    # list holding an EscapedString onto continuation lines.
    return f'"{text}"'


def unit_text(value, units, what):
    for unit, text in units.items():
        if math.isclose(value, unit, rel_tol=1e-9):
            return text
    raise LibertyWriteError(f"no Liberty text for a {what} unit of {value}")


def sdf_condition(when):
    """'A&!B' as 'A == 1'b1 && B == 1'b0'."""
    terms = []
    for literal in when.replace(" ", "").split("&"):
        name = literal.lstrip("!")
        if not name.isidentifier() or len(literal) - len(name) > 1:
            raise LibertyWriteError(f"when {when!r} is not a product of pins")
        terms.append(f"{name} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(terms)


def arc_tables(arc, names):
    return [(name, getattr(arc, name)) for name in names]


def checked(table, where):
    values = np.asarray(table.values, dtype=float)
    shape = (len(table.index_1), len(table.index_2))
    if values.shape != shape:
        raise LibertyWriteError(f"{where}: values of shape {values.shape} on a {shape[0]} x {shape[1]} index")
    if not np.all(np.isfinite(values)):
        raise LibertyWriteError(f"{where}: a value is not finite")
    return values


def table_shape(table):
    return len(table.index_1), len(table.index_2)


# Groups

def template_tables(library):
    """The first delay and the first power table of every table shape."""
    delay, power = {}, {}
    for cell in library.cells:
        for arc in cell.arcs:
            for _, table in arc_tables(arc, DELAY_TABLES):
                delay.setdefault(table_shape(table), table)
            for _, table in arc_tables(arc, POWER_TABLES):
                power.setdefault(table_shape(table), table)
    return delay, power


def template_group(kind, name, variable_1, table):
    return Group(kind, [name], attributes=[
        Attribute("variable_1", variable_1),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [quoted(row(table.index_1))]),
        Attribute("index_2", [quoted(row(table.index_2))]),
    ])


def delay_template(shape):
    return f"delay_{shape[0]}x{shape[1]}"


def energy_template(shape):
    return f"energy_{shape[0]}x{shape[1]}"


def table_group(kind, template, table, where):
    values = checked(table, where)

    # Rows are formatted here, not by Group.set_array, which writes six
    # decimal places and so drops the digits of a femtojoule entry.
    return Group(kind, [template], attributes=[
        Attribute("index_1", [quoted(row(table.index_1))]),
        Attribute("index_2", [quoted(row(table.index_2))]),
        Attribute("values", [EscapedString(row(line)) for line in values]),
    ])


def timing_group(arc, where):
    attributes = [
        Attribute("related_pin", EscapedString(arc.related_pin)),
        Attribute("timing_sense", arc.sense),
        Attribute("timing_type", "combinational"),
    ]
    if arc.when:
        attributes += [
            Attribute("when", EscapedString(arc.when)),
            Attribute("sdf_cond", EscapedString(sdf_condition(arc.when))),
        ]
    tables = [table_group(name, delay_template(table_shape(table)), table, f"{where}/{name}")
              for name, table in arc_tables(arc, DELAY_TABLES)]
    tables += [current_group(name, currents, f"{where}/{name}")
               for name, currents in arc_tables(arc, CURRENT_TABLES) if currents is not None]
    return Group("timing", [], attributes=attributes, groups=tables)


def current_group(kind, currents, where):
    """output_current_rise or _fall: one vector a (slew, load), on the CCS grid's full product."""
    vectors = []
    for x in currents.index_1:
        for y in currents.index_2:
            vector = currents.vectors[(x, y)]
            place = f"{where} at {x:g}, {y:g}"
            times = checked_row(vector.times, place)
            if any(b <= a for a, b in zip(times, times[1:])):
                raise LibertyWriteError(f"{place}: times do not increase")
            vectors.append(Group("vector", [CURRENT_TEMPLATE], attributes=[
                Attribute("reference_time", number(vector.reference_time)),
                Attribute("index_1", [quoted(number(x))]),
                Attribute("index_2", [quoted(number(y))]),
                Attribute("index_3", [quoted(row(times))]),
                Attribute("values", [quoted(row(checked_row(vector.currents, place)))]),
            ]))
    return Group(kind, [], groups=vectors)


def checked_row(values, where):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise LibertyWriteError(f"{where}: a value is not finite")
    return values


def power_group(arc, where):
    attributes = [Attribute("related_pin", EscapedString(arc.related_pin))]
    if arc.when:
        attributes.append(Attribute("when", EscapedString(arc.when)))
    tables = [table_group(name, energy_template(table_shape(table)), table, f"{where}/{name}")
              for name, table in arc_tables(arc, POWER_TABLES)]
    return Group("internal_power", [], attributes=attributes, groups=tables)


def pin_group(cell, pin):
    attributes = [Attribute("direction", pin.direction)]
    groups = []

    if pin.direction == "input":
        if pin.rise_capacitance is not None and pin.fall_capacitance is not None:
            attributes.append(Attribute("capacitance", number(pin.capacitance)))
        for key in ("rise_capacitance", "fall_capacitance", "max_transition"):
            if getattr(pin, key) is not None:
                attributes.append(Attribute(key, number(getattr(pin, key))))

    else:
        if pin.function is not None:
            attributes.append(Attribute("function", EscapedString(pin.function)))
        if pin.max_capacitance is not None:
            attributes.append(Attribute("max_capacitance", number(pin.max_capacitance)))
        arcs = [arc for arc in cell.arcs if arc.output == pin.name]
        for position, arc in enumerate(arcs):
            groups.append(timing_group(arc, f"{cell.name}/{pin.name}/timing {position}"))
        for position, arc in enumerate(arcs):
            groups.append(power_group(arc, f"{cell.name}/{pin.name}/internal_power {position}"))

    return Group("pin", [pin.name], attributes=attributes, groups=groups)


def cell_group(cell):
    outputs = {pin.name for pin in cell.pins if pin.direction == "output"}
    for arc in cell.arcs:
        if arc.output not in outputs:
            raise LibertyWriteError(f"{cell.name}: arc from {arc.related_pin} ends on {arc.output}, not an output pin")

    attributes = [Attribute("area", number(cell.area))]
    if cell.leakage:
        attributes.append(Attribute("cell_leakage_power", number(cell.cell_leakage_power)))
    groups = [Group("leakage_power", [], attributes=[
        Attribute("when", EscapedString(state.when)),
        Attribute("value", number(state.value)),
    ]) for state in cell.leakage]
    groups += [pin_group(cell, pin) for pin in cell.pins]
    return Group("cell", [cell.name], attributes=attributes, groups=groups)


def build_groups(library) -> Group:
    header, corner = library.header, library.corner
    voltage_text = unit_text(header.voltage_unit, VOLTAGE_UNITS, "voltage")
    capacitance_text = unit_text(header.capacitance_unit, CAPACITANCE_UNITS, "capacitance")
    nominal_voltage = number(corner.vdd / header.voltage_unit)

    # header
    attributes = [
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString(header.time_unit_text)),
        Attribute("voltage_unit", EscapedString(voltage_text)),
        Attribute("current_unit", EscapedString(unit_text(CURRENT_UNIT, CURRENT_UNITS, "current"))),
        Attribute("leakage_power_unit", EscapedString(header.leakage_power_unit_text)),
        Attribute("capacitive_load_unit", [1, capacitance_text]),
        Attribute("pulling_resistance_unit", EscapedString(header.resistance_unit_text)),
    ]
    attributes += [Attribute(key, number(100.0 * getattr(header, field))) for key, field in THRESHOLDS]
    attributes += [
        Attribute("slew_derate_from_library", number(header.slew_derate)),
        Attribute("nom_process", 1),
        Attribute("nom_voltage", nominal_voltage),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("default_operating_conditions", library.name),
    ]
    # prima takes its supply from the voltage map, by the name VDD
    if has_currents(library):
        attributes += [Attribute("voltage_map", ["VDD", nominal_voltage]), Attribute("voltage_map", ["VSS", 0])]

    # operating conditions and templates
    groups = [Group("operating_conditions", [library.name], attributes=[
        Attribute("process", 1),
        Attribute("voltage", nominal_voltage),
        Attribute("temperature", number(corner.temp)),
    ])]
    delay, power = template_tables(library)
    groups += [template_group("lu_table_template", delay_template(shape), "input_net_transition", table)
               for shape, table in delay.items()]
    groups += [template_group("power_lut_template", energy_template(shape), "input_transition_time", table)
               for shape, table in power.items()]
    groups += waveform_groups(library)
    if has_currents(library):
        groups.append(Group("output_current_template", [CURRENT_TEMPLATE], attributes=[
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("variable_3", "time"),
        ]))

    groups += [cell_group(cell) for cell in library.cells]
    return Group("library", [library.name], attributes=attributes, groups=groups)


def waveform_slews(library):
    """Every input slew of the library's delay tables, in its time unit, in rising order."""
    return sorted({slew for cell in library.cells for arc in cell.arcs for _, table in arc_tables(arc, DELAY_TABLES)
                   for slew in table.index_1})


def waveform_times(header, slews):
    """The driver waveform's times at each of its levels, for each slew, in the library's time unit: the
    edge under which every table was characterised. One table serves both edges, so their slew thresholds
    must mirror each other."""
    lower, upper = header.slew_lower_rise, header.slew_upper_rise
    if abs(lower - (1.0 - header.slew_upper_fall)) > 1e-9 or abs(upper - (1.0 - header.slew_lower_fall)) > 1e-9:
        raise LibertyWriteError("one normalized_driver_waveform needs fall slew thresholds that mirror the rise's")
    return [[time for time, _ in waveform.scaled(waveform.SHAPE, lower, upper, slew * header.slew_derate)]
            for slew in slews]


def waveform_groups(library):
    """The template and the library's normalized_driver_waveform, which names the shape of the input edge
    that every table point was characterised under."""
    slews = waveform_slews(library)
    levels = [share for _, share in waveform.SHAPE]
    template = Group("lu_table_template", [WAVEFORM_TEMPLATE], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "normalized_voltage"),
        Attribute("index_1", [quoted(row(slews))]),
        Attribute("index_2", [quoted(row(levels))]),
    ])
    times = waveform_times(library.header, slews)
    table = Group("normalized_driver_waveform", [WAVEFORM_TEMPLATE], attributes=[
        Attribute("index_1", [quoted(row(slews))]),
        Attribute("index_2", [quoted(row(levels))]),
        Attribute("values", [quoted(row(values)) for values in times]),
    ])
    return [template, table]


def has_currents(library):
    return any(getattr(arc, name) is not None for cell in library.cells for arc in cell.arcs for name in CURRENT_TABLES)


def format_library(groups, generated_by):
    if "*/" in generated_by:
        raise LibertyWriteError("the generated-by line must not close a comment")
    return f"/* {generated_by} */\n{groups}\n"


# Read-back check

def text_of(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def array_of(value, where):
    try:
        rows = [[float(item) for item in text_of(line).split(",")] for line in value]
    except (TypeError, ValueError) as error:
        raise LibertyWriteError(f"{where}: {error}") from None
    if len({len(line) for line in rows}) != 1:
        raise LibertyWriteError(f"{where}: rows of {[len(line) for line in rows]} values")
    return np.array(rows)


def expected(values):
    """The model's values as written, rounded independently of number()."""
    return np.vectorize(lambda value: float(f"{value:.{SIGNIFICANT_DIGITS}g}"))(np.asarray(values, dtype=float))


def compare_numbers(where, written, model):
    if any(value is None for value in np.ravel(np.asarray(written, dtype=object))):
        raise LibertyWriteError(f"{where}: missing on read-back")
    try:
        written = np.asarray(written, dtype=float)
    except (TypeError, ValueError):
        raise LibertyWriteError(f"{where}: read back {written!r}, not a number") from None
    model = expected(model)
    if written.shape != model.shape:
        raise LibertyWriteError(f"{where}: read back {written.shape}, model {model.shape}")
    if not np.allclose(written, model, rtol=1e-6, atol=0):
        worst = np.unravel_index(np.argmax(np.abs(written - model)), model.shape)
        raise LibertyWriteError(f"{where}: read back {written[worst]}, model {model[worst]} at {tuple(map(int, worst))}")


def compare_text(where, written, model):
    written = None if written is None else text_of(written)
    if written != model:
        raise LibertyWriteError(f"{where}: read back {written!r}, model {model!r}")


def one_group(parent, kind, name, where):
    found = [group for group in parent.get_groups(kind) if group.args and text_of(group.args[0]) == name]
    if len(found) != 1:
        raise LibertyWriteError(f"{where}: {len(found)} {kind} groups named {name}")
    return found[0]


def check_table(where, group, table, templates):
    if not group.args or text_of(group.args[0]) not in templates:
        raise LibertyWriteError(f"{where}: template {group.args} is not in the library")
    for key, model in (("index_1", [table.index_1]), ("index_2", [table.index_2]), ("values", table.values)):
        compare_numbers(f"{where}/{key}", array_of(group.get(key), f"{where}/{key}"), model)


def check_arcs(where, pin, arcs, kind, names, templates):
    groups = pin.get_groups(kind)
    if len(groups) != len(arcs):
        raise LibertyWriteError(f"{where}: {len(groups)} {kind} groups, model {len(arcs)} arcs")
    for position, (group, arc) in enumerate(zip(groups, arcs)):
        place = f"{where}/{kind} {position}"
        compare_text(f"{place}/related_pin", group.get("related_pin"), arc.related_pin)
        compare_text(f"{place}/when", group.get("when"), arc.when)
        if kind == "timing":
            compare_text(f"{place}/timing_sense", group.get("timing_sense"), arc.sense)
        for name, table in arc_tables(arc, names):
            tables = group.get_groups(name)
            if len(tables) != 1:
                raise LibertyWriteError(f"{place}: {len(tables)} {name} tables")
            check_table(f"{place}/{name}", tables[0], table, templates)
        if kind == "timing":
            for name, currents in arc_tables(arc, CURRENT_TABLES):
                check_currents(f"{place}/{name}", group.get_groups(name), currents)


def check_currents(where, groups, currents):
    if currents is None:
        if groups:
            raise LibertyWriteError(f"{where}: {len(groups)} groups where the model has none")
        return
    if len(groups) != 1:
        raise LibertyWriteError(f"{where}: {len(groups)} groups")
    vectors = groups[0].get_groups("vector")
    points = [(x, y) for x in currents.index_1 for y in currents.index_2]
    if len(vectors) != len(points):
        raise LibertyWriteError(f"{where}: {len(vectors)} vectors, model {len(points)}")
    for group, (x, y) in zip(vectors, points):
        place = f"{where} at {x:g}, {y:g}"
        if not group.args or text_of(group.args[0]) != CURRENT_TEMPLATE:
            raise LibertyWriteError(f"{place}: template {group.args}, not {CURRENT_TEMPLATE}")
        vector = currents.vectors[(x, y)]
        compare_numbers(f"{place}/reference_time", [group.get("reference_time")], [vector.reference_time])
        for key, model in (("index_1", [[x]]), ("index_2", [[y]]), ("index_3", [vector.times]),
                           ("values", [vector.currents])):
            compare_numbers(f"{place}/{key}", array_of(group.get(key), f"{place}/{key}"), model)


def check_pin(where, group, cell, pin, templates):
    compare_text(f"{where}/direction", group.get("direction"), pin.direction)
    if pin.direction == "input":
        if pin.rise_capacitance is not None and pin.fall_capacitance is not None:
            compare_numbers(f"{where}/capacitance", [group.get("capacitance")], [pin.capacitance])
        for key in ("rise_capacitance", "fall_capacitance", "max_transition"):
            if getattr(pin, key) is not None:
                compare_numbers(f"{where}/{key}", [group.get(key)], [getattr(pin, key)])
        return

    compare_text(f"{where}/function", group.get("function"), pin.function)
    if pin.max_capacitance is not None:
        compare_numbers(f"{where}/max_capacitance", [group.get("max_capacitance")], [pin.max_capacitance])
    arcs = [arc for arc in cell.arcs if arc.output == pin.name]
    check_arcs(where, group, arcs, "timing", DELAY_TABLES, templates["lu_table_template"])
    check_arcs(where, group, arcs, "internal_power", POWER_TABLES, templates["power_lut_template"])


def check_waveform(parsed, library):
    """The one normalized_driver_waveform, on the library's slews and the shape's levels, at the shape's times."""
    groups = parsed.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise LibertyWriteError(f"library: {len(groups)} normalized_driver_waveform groups, not 1")
    group = groups[0]
    slews = waveform_slews(library)
    times = waveform_times(library.header, slews)
    for key, model in (("index_1", [slews]), ("index_2", [[share for _, share in waveform.SHAPE]]),
                       ("values", times)):
        compare_numbers(f"normalized_driver_waveform/{key}",
                        array_of(group.get(key), f"normalized_driver_waveform/{key}"), model)


def check_library(parsed, library):
    compare_text("library", parsed.args[0] if parsed.args else None, library.name)
    names = [text_of(group.args[0]) for group in parsed.get_groups("cell")]
    if names != [cell.name for cell in library.cells]:
        raise LibertyWriteError(f"read back cells {names}, model {[cell.name for cell in library.cells]}")
    templates = {kind: {text_of(group.args[0]) for group in parsed.get_groups(kind)}
                 for kind in ("lu_table_template", "power_lut_template")}
    check_waveform(parsed, library)

    for cell in library.cells:
        group = one_group(parsed, "cell", cell.name, "library")
        compare_numbers(f"{cell.name}/area", [group.get("area")], [cell.area])
        if cell.leakage:
            compare_numbers(f"{cell.name}/cell_leakage_power", [group.get("cell_leakage_power")],
                            [cell.cell_leakage_power])

        states = group.get_groups("leakage_power")
        if len(states) != len(cell.leakage):
            raise LibertyWriteError(f"{cell.name}: {len(states)} leakage_power groups, model {len(cell.leakage)}")
        for state_group, state in zip(states, cell.leakage):
            compare_text(f"{cell.name}/leakage_power/when", state_group.get("when"), state.when)
            compare_numbers(f"{cell.name}/leakage_power {state.when}", [state_group.get("value")], [state.value])

        pins = [text_of(pin.args[0]) for pin in group.get_groups("pin")]
        if pins != [pin.name for pin in cell.pins]:
            raise LibertyWriteError(f"{cell.name}: read back pins {pins}, model {[pin.name for pin in cell.pins]}")
        for pin in cell.pins:
            check_pin(f"{cell.name}/{pin.name}", one_group(group, "pin", pin.name, cell.name), cell, pin, templates)


# Files

def read_library(path) -> Group:
    return parse_liberty(Path(path).read_text())


def cell_names(text):
    """The names of the cell groups in a Liberty text, without parsing the rest."""
    return set(_CELL.findall(text))


def write_library(library, path, generated_by) -> Path:
    path = Path(path)
    text = format_library(build_groups(library), generated_by)

    try:
        parsed = parse_liberty(text)
    except Exception as error:
        raise LibertyWriteError(f"{path.name} does not parse back: {error}") from None
    check_library(parsed, library)

    # same folder, so that the rename cannot cross a filesystem
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


# Reading our own Liberty back into the model

def _number_of(group, key, where):
    value = group.get(key)
    if value is None:
        raise LibertyWriteError(f"{where}: no {key}")
    try:
        return float(text_of(value))
    except ValueError:
        raise LibertyWriteError(f"{where}: {key} is {value!r}, not a number") from None


def _table_of(group, where):
    index_1 = array_of(group.get("index_1"), f"{where}/index_1")[0]
    index_2 = array_of(group.get("index_2"), f"{where}/index_2")[0]
    return Table(list(index_1), list(index_2), array_of(group.get("values"), f"{where}/values"))


def _currents_of(group, where):
    vectors = {}
    for vector in group.get_groups("vector"):
        x = array_of(vector.get("index_1"), f"{where}/index_1")[0]
        y = array_of(vector.get("index_2"), f"{where}/index_2")[0]
        if len(x) != 1 or len(y) != 1:
            raise LibertyWriteError(f"{where}: a vector of {len(x)} slews and {len(y)} loads")
        vectors[(float(x[0]), float(y[0]))] = Vector(
            _number_of(vector, "reference_time", where), list(array_of(vector.get("index_3"), where)[0]),
            list(array_of(vector.get("values"), where)[0]))
    return Currents(sorted({x for x, _ in vectors}), sorted({y for _, y in vectors}), vectors)


def _one_of(group, kind, where):
    found = group.get_groups(kind)
    if len(found) != 1:
        raise LibertyWriteError(f"{where}: {len(found)} {kind} groups")
    return found[0]


def _optional_text(value):
    return None if value is None else text_of(value)


def read_cell(group):
    """A cell group that Lirac wrote, as the model that writes it again."""
    name = text_of(group.args[0])
    leakage = [Leakage(text_of(state.get("when")), _number_of(state, "value", f"{name}/leakage_power"))
               for state in group.get_groups("leakage_power")]
    pins, arcs = [], []
    for pin in group.get_groups("pin"):
        pin_name, where = text_of(pin.args[0]), f"{name}/{text_of(pin.args[0])}"
        direction = text_of(pin.get("direction"))
        if direction == "input":
            pins.append(Pin(pin_name, direction, rise_capacitance=_number_of(pin, "rise_capacitance", where),
                            fall_capacitance=_number_of(pin, "fall_capacitance", where),
                            max_transition=_number_of(pin, "max_transition", where),
                            written_capacitance=_number_of(pin, "capacitance", where)))
            continue
        pins.append(Pin(pin_name, direction, function=_optional_text(pin.get("function")),
                        max_capacitance=_number_of(pin, "max_capacitance", where)))
        timings, powers = pin.get_groups("timing"), pin.get_groups("internal_power")
        if len(timings) != len(powers):
            raise LibertyWriteError(f"{where}: {len(timings)} timing and {len(powers)} internal_power groups")
        for position, (timing, power) in enumerate(zip(timings, powers)):
            place = f"{where}/timing {position}"
            related, when = text_of(timing.get("related_pin")), _optional_text(timing.get("when"))
            if text_of(power.get("related_pin")) != related or _optional_text(power.get("when")) != when:
                raise LibertyWriteError(f"{place}: its internal_power group is of another arc")
            tables = {kind: _table_of(_one_of(timing, kind, place), f"{place}/{kind}") for kind in DELAY_TABLES}
            tables.update({kind: _table_of(_one_of(power, kind, place), f"{place}/{kind}") for kind in POWER_TABLES})
            currents = {kind: _currents_of(_one_of(timing, kind, place), f"{place}/{kind}")
                        for kind in CURRENT_TABLES if timing.get_groups(kind)}
            arcs.append(Arc(related, pin_name, text_of(timing.get("timing_sense")), when, **tables, **currents))
    written = _number_of(group, "cell_leakage_power", name) if group.get("cell_leakage_power") is not None else None
    return Cell(name, _number_of(group, "area", name), pins, arcs, leakage, written)


def read_cells(path, names):
    """The named cells of a Liberty file that Lirac wrote, as the model, by name."""
    parsed = parse_liberty(Path(path).read_text())
    found = {text_of(group.args[0]): group for group in parsed.get_groups("cell")}
    missing = [name for name in names if name not in found]
    if missing:
        raise LibertyWriteError(f"{path}: no cell {', '.join(missing)}")
    return {name: read_cell(found[name]) for name in names}

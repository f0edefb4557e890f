"""The combinational study's report: per cell and corner the grid, the worst unseen point, the cost of its
runs and the kit's shipped tables against ours, and the short committed summary that `lirac pending
--check` holds the list to."""

import json
import statistics
from pathlib import Path

from lirac.cells.measures import TIMING
from lirac.kit import Kit
from lirac.report import changes, tables
from lirac.report.tables import REFERENCE_PCT, ReportError

SUMMARY_VERSION = 1
LEFT_OUT_FIELDS = ("cell", "corner", "pin", "when", "table", "slew", "load", "error_pct", "error_ps")
CELL_FIELDS = ("cell", "corner", "index_1", "index_2", "side_states", "instances_per_run", "runs",
               "instance_transients", "setup_seconds", "transient_seconds", "worst_unseen", "written")


def read_json(path, what):
    return tables._json_file(path, what)


def read_characterisation(library):
    """characterisation.json and left_out.json of a characterisation run, checked field by field."""
    library = Path(library)
    run = read_json(library / "characterisation.json", "run lirac characterise on the study first")
    left_out = read_json(library / "left_out.json", "run lirac characterise on the study first")
    where = library / "characterisation.json"
    if not isinstance(run, dict) or not all(key in run for key in ("run_id", "study", "cells", "jobs", "seconds")):
        raise ReportError(f"{where} lacks run_id, study, cells, jobs or seconds")
    if not isinstance(run["cells"], list) or not run["cells"]:
        raise ReportError(f"{where}: cells is not a list of cells")
    for entry in run["cells"]:
        if not isinstance(entry, dict) or any(field not in entry for field in CELL_FIELDS):
            raise ReportError(f"{where}: a cell lacks one of {', '.join(CELL_FIELDS)}")
    if not isinstance(left_out, list) or any(not isinstance(entry, dict) or any(field not in entry
                                                                                 for field in LEFT_OUT_FIELDS)
                                             for entry in left_out):
        raise ReportError(f"{library / 'left_out.json'} is not a list of left-out cells with "
                          f"{', '.join(LEFT_OUT_FIELDS)}")
    written = {(entry["cell"], entry["corner"]) for entry in run["cells"] if not entry["written"]}
    listed = {(entry["cell"], entry["corner"]) for entry in left_out}
    if written != listed:
        raise ReportError(f"{library}: the cells that characterisation.json marks unwritten, {sorted(written)}, "
                          f"are not those of left_out.json, {sorted(listed)}")
    return run, left_out


def _state(when):
    """The assignment that a when names, whatever its syntax: "!A1&!A2" and "(!A1 * !A2)" are one state."""
    text = when.replace("(", "").replace(")", "").replace(" ", "")
    if not text:
        return frozenset()
    terms = text.replace("*", "&").split("&")
    if any(not term or "|" in term or "+" in term for term in terms):
        raise ReportError(f"when {when!r} is not a conjunction of pins")
    return frozenset((term.lstrip("!"), not term.startswith("!")) for term in terms)


def _position(value, index, where):
    for n, other in enumerate(index):
        if abs(value - other) <= 1e-9 * max(abs(value), abs(other)):
            return n
    raise ReportError(f"{where}: the kit's grid point {value} is not a point of our index")


def kit_entries(own, kit, scale):
    """Our delay and slew tables against the kit's at the kit's own grid points, as reference entries.

    own and kit are {cell: {(pin, when, table): (index_1, index_2, values)}} of our Liberty and the
    shipped one (changes.tables_of), scale takes their time unit to ps. Our index holds every point of
    the kit's, so both sides are table entries there and neither is interpolated. An arc with when is
    set against the kit's arc of the same state, whatever the syntax of its when; our arc without when,
    the slowest of its states, against the slowest of the kit's arcs of that pin.
    """
    entries = []
    for cell, tables_of_cell in own.items():
        if cell not in kit:
            raise ReportError(f"{cell} is not in the shipped Liberty")
        for (pin, when, table), (index_1, index_2, values) in tables_of_cell.items():
            if table not in TIMING:
                continue
            where = f"{cell} {pin} {when or 'default'} {table}"
            theirs = [value for (related, other, kind), value in kit[cell].items()
                      if related == pin and kind == table and (not when or _state(other) == _state(when))]
            if when and len(theirs) != 1:
                # the kit may hold a pin's arc only once, without when
                theirs = [value for (related, other, kind), value in kit[cell].items()
                          if related == pin and kind == table and not other]
            if not theirs or (when and len(theirs) != 1):
                raise ReportError(f"{where}: {len(theirs)} matching tables in the shipped Liberty, not one")
            kit_1, kit_2, _ = theirs[0]
            if any(list(other_1) != list(kit_1) or list(other_2) != list(kit_2) for other_1, other_2, _ in theirs):
                raise ReportError(f"{where}: the shipped tables of {pin} differ in index")
            arc = f"{pin} when {when}" if when else pin
            for k, x in enumerate(kit_1):
                i = _position(x, index_1, where)
                for m, y in enumerate(kit_2):
                    j = _position(y, index_2, where)
                    entries.append(tables.Entry(cell, arc, "combinational", table, f"{k} {m}", values[i][j] * scale,
                                                max(value[k][m] for _, _, value in theirs) * scale))
    return entries


def kit_by_cell(entries):
    """Per cell, the delay and slew entries: their count, the median of their magnitudes and the entry of
    largest magnitude, each error as signoff's reference check takes it, (ours - kit's) / kit's."""
    found = {}
    for entry in entries:
        if entry.judged:
            found.setdefault(entry.cell, []).append(entry)
    result = {}
    for cell, judged in found.items():
        worst = max(judged, key=lambda entry: (abs(entry.error_pct), entry.arc, entry.table, entry.index))
        result[cell] = {"entries": len(judged),
                        "median_pct": round(statistics.median(abs(entry.error_pct) for entry in judged), 3),
                        "worst": {"arc": worst.arc, "table": worst.table, "index": worst.index,
                                  "kit_ps": round(worst.kit_ps, 4), "own_ps": round(worst.own_ps, 4),
                                  "error_pct": round(worst.error_pct, 3)}}
    return result


def read_kit_entries(library, corner, kit=None):
    """The entries of kit_entries for the one Liberty file of library/corner."""
    kit = kit or Kit()
    own = sorted((Path(library) / corner).glob("*.lib"))
    if len(own) != 1:
        raise ReportError(f"{Path(library) / corner} holds {len(own)} Liberty files, not one")
    try:
        header, ours = changes.read(own[0])
        theirs = changes.tables_of(kit.shipped(corner, cells=list(ours)), kit.shipped_path(corner), kinds=TIMING)
    except changes.ChangeError as error:
        raise ReportError(str(error)) from None
    if header.time_unit != kit.header(corner).time_unit:
        raise ReportError(f"{own[0]}: time unit {header.time_unit} s, not the kit's {kit.header(corner).time_unit} s")
    return kit_entries(ours, theirs, header.time_unit * 1e12)


def summary(run, left_out, entries):
    """The short summary of one combinational run: cells, corners, left-out cells with their errors,
    the cost by cell and corner, and the kit's tables against ours by cell and corner, at the kit's
    own grid points; entries gives each corner's (kit_entries)."""
    corners = list(dict.fromkeys(entry["corner"] for entry in run["cells"]))
    cells = list(dict.fromkeys(entry["cell"] for entry in run["cells"]))
    kit = {}
    for corner in corners:
        by_cell = kit_by_cell(entries[corner])
        for entry in run["cells"]:
            if entry["corner"] != corner:
                continue
            if entry["written"] and entry["cell"] not in by_cell:
                raise ReportError(f"the Liberty of {corner} holds no table of {entry['cell']}, which the run wrote")
            if not entry["written"] and entry["cell"] in by_cell:
                raise ReportError(f"the Liberty of {corner} holds {entry['cell']}, which the run left out")
        for cell, found in by_cell.items():
            if cell not in cells:
                raise ReportError(f"the Liberty of {corner} holds {cell}, which the run did not characterise")
            kit[(cell, corner)] = found
    rows = []
    for entry in run["cells"]:
        row = {field: entry[field] for field in CELL_FIELDS if field != "worst_unseen"}
        row["worst_unseen_pct"] = entry["worst_unseen"]["error_pct"]
        row["kit"] = kit.get((entry["cell"], entry["corner"]))
        rows.append(row)
    return {
        "version": SUMMARY_VERSION,
        "generated_by": "lirac library-report, from the run's characterisation.json, left_out.json and Liberty "
                        "and the kit's shipped Liberty; do not edit",
        "run_id": run["run_id"], "study": run["study"], "jobs": run["jobs"], "seconds": run["seconds"],
        "corners": corners, "cells": cells,
        "left_out": [{field: entry[field] for field in LEFT_OUT_FIELDS} for entry in left_out],
        "kit_grid": "the kit's own grid points of each table, where its entries need no interpolation",
        "kit_findings": [{"cell": row["cell"], "corner": row["corner"], **row["kit"]} for row in rows
                         if row["kit"] and row["kit"]["median_pct"] > REFERENCE_PCT],
        "by_cell": rows,
    }


def read_summary(path):
    """A committed summary, checked enough for the pending check; a missing or garbled one fails."""
    found = read_json(path, "run make library and lirac library-report")
    where = Path(path)
    if not isinstance(found, dict) or found.get("version") != SUMMARY_VERSION:
        raise ReportError(f"{where} is not a summary of version {SUMMARY_VERSION}")
    for key, kind in (("run_id", str), ("cells", list), ("corners", list), ("left_out", list),
                      ("kit_findings", list), ("by_cell", list)):
        if not isinstance(found.get(key), kind):
            raise ReportError(f"{where}: {key} is missing or not a {kind.__name__}")
    if not found["run_id"] or not found["cells"] or not found["corners"]:
        raise ReportError(f"{where}: run_id, cells and corners may not be empty")
    for entry in found["left_out"]:
        if not isinstance(entry, dict) or any(field not in entry for field in LEFT_OUT_FIELDS):
            raise ReportError(f"{where}: a left-out cell lacks one of {', '.join(LEFT_OUT_FIELDS)}")
        if entry["cell"] not in found["cells"] or entry["corner"] not in found["corners"]:
            raise ReportError(f"{where}: left-out {entry['cell']} at {entry['corner']} is not one of its cells "
                              f"and corners")
    for entry in found["kit_findings"]:
        if not isinstance(entry, dict) or any(field not in entry for field in ("cell", "corner", "median_pct")):
            raise ReportError(f"{where}: a kit finding lacks its cell, corner or median_pct")
        if not isinstance(entry["median_pct"], (int, float)) or entry["median_pct"] <= REFERENCE_PCT:
            raise ReportError(f"{where}: kit finding {entry['cell']} at {entry['corner']} has median_pct "
                              f"{entry['median_pct']!r}, not a number beyond {REFERENCE_PCT:g}")
    return found


def _seconds(value):
    return f"{value:.0f}"


def text(found):
    """summary.md of the combinational run."""
    lines = [f"# Combinational study, run {found['run_id']}", "",
             f"Generated by `lirac library-report` from the characterisation run {found['run_id']} of "
             f"`{found['study']}` ({len(found['cells'])} cells at {', '.join(found['corners'])}, "
             f"{found['jobs']} workers, {found['seconds']:.0f} s), its Liberty and the kit's shipped Liberty. The kit's "
             f"tables are set against ours at the kit's own grid points, as (ours − kit's) / kit's.", ""]
    runs = sum(row["runs"] for row in found["by_cell"])
    transients = sum(row["instance_transients"] for row in found["by_cell"])
    setup = sum(row["setup_seconds"] for row in found["by_cell"])
    transient = sum(row["transient_seconds"] for row in found["by_cell"])
    lines += [f"{runs} runs, {transients} instance transients; ngspice took {setup:.0f} s to set the runs up and "
              f"{transient:.0f} s over their transients, summed over the runs.", ""]
    if found["left_out"]:
        lines += ["Left out of the Liberty, each with its worst unseen point:", ""]
        lines += [f"- {entry['cell']} at {entry['corner']}: {entry['pin']} {entry['when'] or 'default'} "
                  f"{entry['table']} at slew {entry['slew']} load {entry['load']}, {entry['error_pct']:+.2f}% "
                  f"({entry['error_ps']:+.2f} ps)" for entry in found["left_out"]]
    else:
        lines.append("No cell was left out.")
    lines += ["", "| Cell | Corner | Grid | States | Instances a run | Runs | Instance transients | Set-up (s) | "
              "Transients (s) | Worst unseen (%) | Kit median (%) | Kit's worst entry |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in found["by_cell"]:
        kit = row["kit"]
        worst = (f"{kit['worst']['arc']} {kit['worst']['table']} at {kit['worst']['index']}: kit "
                 f"{kit['worst']['kit_ps']:.2f} ps, ours {kit['worst']['own_ps']:.2f} ps "
                 f"({kit['worst']['error_pct']:+.2f}%)") if kit else "left out"
        median = f"{kit['median_pct']:.2f}" if kit else "-"
        lines.append(f"| {row['cell']} | {row['corner']} | {row['index_1']}×{row['index_2']} | {row['side_states']} | "
                     f"{row['instances_per_run']} | {row['runs']} | {row['instance_transients']} | "
                     f"{_seconds(row['setup_seconds'])} | {_seconds(row['transient_seconds'])} | "
                     f"{row['worst_unseen_pct']:+.2f} | {median} | {worst} |")
    lines.append("")
    if found["kit_findings"]:
        lines += [f"Cells whose shipped tables lie beyond {REFERENCE_PCT:g}% of ours at the median:", ""]
        lines += [f"- {entry['cell']} at {entry['corner']}: {entry['median_pct']:.2f}%" for entry in found["kit_findings"]]
    else:
        lines.append(f"No cell's shipped tables lie beyond {REFERENCE_PCT:g}% of ours at the median.")
    return "\n".join(lines) + "\n"


def simple_table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def rst(found):
    """The per-cell tables of each corner, as doc/results.rst takes them."""
    lines = [f".. Generated by lirac library-report from the combinational run {found['run_id']}; do not edit.", ""]
    for corner in found["corners"]:
        rows = []
        for row in found["by_cell"]:
            if row["corner"] != corner:
                continue
            kit = row["kit"]
            worst = (f"{kit['worst']['arc']} {kit['worst']['table']} ({kit['worst']['index']}) "
                     f"{kit['worst']['kit_ps']:.1f} / {kit['worst']['own_ps']:.1f} ps") if kit else "left out"
            rows.append([row["cell"], f"{row['index_1']} x {row['index_2']}", row["side_states"],
                         row["instances_per_run"], row["runs"], row["instance_transients"],
                         _seconds(row["setup_seconds"]), _seconds(row["transient_seconds"]),
                         f"{row['worst_unseen_pct']:+.2f}%", f"{kit['median_pct']:.2f}%" if kit else "-", worst])
        lines += [f"At {corner}:", ""]
        lines += simple_table(["Cell", "Grid", "States", "A run", "Runs", "Transients", "Set-up s", "Tran s",
                               "Unseen", "Kit median", "Kit's worst entry, kit / ours"], rows)
        lines.append("")
    return "\n".join(lines)


def write(library, out, summary_path=None):
    """reports/<run id>/combinational.md and .rst, and the committed summary where summary_path is given."""
    run, left_out = read_characterisation(library)
    corners = list(dict.fromkeys(entry["corner"] for entry in run["cells"]))
    kit = Kit()
    found = summary(run, left_out, {corner: read_kit_entries(library, corner, kit) for corner in corners})
    folder = Path(out) / run["run_id"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "combinational.md").write_text(text(found))
    (folder / "combinational.rst").write_text(rst(found))
    if summary_path:
        Path(summary_path).write_text(json.dumps(found, indent=1) + "\n")
    return folder, found

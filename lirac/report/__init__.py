"""The lirac report: path correlation, the kit's shipped Liberty, arcs against the kit, the wire check, the
stage split of the own-Liberty paths, the wire estimates and the pi model played back, as summary.md, figures
and the tables wire_estimate.csv and stage_split.csv."""

from pathlib import Path

from lirac.report import estimates, playback, stages, summary, tables, wires as wire_report
from lirac.report.tables import ReportError

__all__ = ["ReportError", "write_report"]


def write_report(paths, signoff, out, run_id, wires="build/wires"):
    """Write summary.md and the histograms to out/run_id/ and return that folder."""
    if not run_id or "/" in run_id or run_id in (".", ".."):
        raise ReportError(f"{run_id!r} cannot name a report folder")

    # Every input is read before anything is written, so that a bad one leaves no half-written folder.
    edges = tables.read_paths(paths)
    cases = tables.read_cases(paths)
    kit = tables.read_kit(paths, edges, cases)
    corners = {}
    for corner, found in edges.items():
        entries = tables.read_reference(signoff, corner)
        corners[corner] = {"edges": found, "entries": entries, "arcs": tables.arcs(entries)}
    checked = tables.read_signoff(signoff, list(corners))
    wire_check = wire_report.read_wires(wires)
    wire_estimates = estimates.read_estimates(paths, list(corners))
    split = stages.read_split(paths, edges)
    prima_split = stages.read_prima(paths, edges)
    played = playback.read_playback(paths, list(corners))

    # matplotlib is imported here only, so that the other lirac commands start quickly.
    from lirac.report import plots

    folder = Path(out) / run_id
    folder.mkdir(parents=True, exist_ok=True)

    images = {}
    for corner, found in corners.items():
        images[corner] = {"paths": f"path_error.{corner}.png", "arcs": f"arc_error.{corner}.png"}
        plots.path_errors(folder / images[corner]["paths"], corner, found["edges"], run_id)
        plots.arc_errors(folder / images[corner]["arcs"], corner, found["entries"], found["arcs"], run_id)

    wire_image, error_image = "t50_over_elmore.png", "d2m_elmore_t50.png"
    wire_report.plot_ratios(folder / wire_image, wire_check, run_id)
    wire_report.plot_t50_errors(folder / error_image, wire_check, run_id)

    estimates.write(folder / estimates.ESTIMATES_FILE, wire_estimates)
    stages.write(folder / "stage_split.csv", split)
    estimate_images = {corner: f"wire_estimates.{corner}.png" for corner in wire_estimates}
    for corner, rows in wire_estimates.items():
        estimates.plot(folder / estimate_images[corner], corner, rows, run_id)

    text = summary.text(run_id, paths, signoff, corners, checked, images, cases, kit)
    text += "\n" + "\n".join(wire_report.summary_lines(wire_check, wire_image, error_image)).rstrip() + "\n"
    text += "\n" + "\n".join(stages.summary_lines(edges, split)).rstrip() + "\n"
    text += "\n" + "\n".join(stages.prima_lines(edges, prima_split)).rstrip() + "\n"
    text += "\n" + "\n".join(estimates.summary_lines(paths, wire_estimates, estimate_images)).rstrip() + "\n"
    text += "\n" + "\n".join(playback.summary_lines(paths, played)).rstrip() + "\n"
    (folder / "summary.md").write_text(text)
    return folder

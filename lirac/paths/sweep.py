"""The length sweep: its legal points, their runs at a corner and its figures."""

import shutil

from lirac.paths import generate, prima, simulate, timing
from lirac.paths.figures import wire_rows
from lirac.paths.runs import (BUILD_LIB, BUILD_PATHS, PRIMA, Legality, PinCapacitance, cell_functions, generated_by,
                              own_liberty, path_files, prima_run, sta_run)
from lirac.wire import estimate

SWEEP_FOLDER = "sweep"


def sweep_set(study, kit, cost=None):
    """The study's sweep points, cut at each layer and driver's last legal length (N6), and the first
    point cut of each with its reasons."""
    if study.paths.sweep is None:
        return [], []
    functions = cell_functions(kit, study.corners[0], study.cells)
    legality = Legality(study, kit)
    kept, cut = generate.cut_sweep(generate.sweep_points(study, functions), legality)
    if cost is not None:
        cost.sta_runs += legality.runs
        cost.sta_run_fresh += legality.fresh
    return kept, [f"{point.path.name} ({point.layer} {point.length_um:g} um from {point.driver}): {'; '.join(reasons)}"
                  for point, reasons in cut]


def sweep_corner(study, kit, corner_name, points, jobs=2, own_folder=BUILD_LIB, spice_root="build/spice",
                 out=BUILD_PATHS, max_step_scale=1.0, cost=None):
    """The wire-estimate rows of the length sweep at one corner, and the points that our own Liberty
    could not time, with the reason. Each point is timed with that Liberty and the SPEF alone, and
    simulated through the same decks and pool as the path set."""
    corner = kit.corner(corner_name)
    header = kit.header(corner_name)
    capacitance = PinCapacitance(kit, corner_name, study.cells)
    stamp = generated_by(study.path)
    own_files, own_cells = own_liberty(corner_name, own_folder)
    files, runs, prima_runs, untimed = {}, {}, {}, []
    for point in points:
        path = point.path
        missing = sorted(path.cells() - own_cells)
        if not own_files:
            untimed.append(f"{path.name} (no written Liberty for {corner_name} under {own_folder})")
        elif missing:
            untimed.append(f"{path.name} ({', '.join(missing)} not in the written Liberty of {corner_name})")
        else:
            files[path.name] = path_files(path, header, capacitance.of(path), stamp)
            runs[path.name] = sta_run(path, files[path.name], own_files)
            prima_runs[path.name] = prima_run(path, files[path.name], own_files)
    every = list(runs.values()) + list(prima_runs.values())
    fresh = sum(not run.cached() for run in every)
    timing.run_all(every, jobs)
    timed = [point.path for point in points if point.path.name in runs]
    reports = {path.name: [timing.read_path(runs[path.name].report(timing.GATED, edge), path.pins(),
                                            f"{runs[path.name].folder} own.{edge}") for edge in timing.EDGES]
               for path in timed}
    prima.check_runs(timed, prima_runs, {path.name: {edge: timing.read_path(
        prima_runs[path.name].report(PRIMA, edge), path.pins(), f"{prima_runs[path.name].folder} prima.{edge}")
        for edge in timing.EDGES} for path in timed}, own_files, header.time_unit)

    def make_run(path, first, scale):
        return simulate.PathRun(path, files[path.name].trees, kit, corner, header,
                                simulate.estimate(reports[path.name]), first, window_scale=scale,
                                step_scale=max_step_scale, spice_root=spice_root)

    counts = {}
    simulated = simulate.simulate_paths(timed, make_run, jobs, counts)
    if cost is not None:
        cost.sta_runs += len(every)
        cost.sta_run_fresh += fresh
        cost.ngspice_runs += counts["runs"]
        cost.ngspice_simulated += counts["simulated"]
    # The folder holds this run's points only, so that none of a point since dropped is taken for one.
    shutil.rmtree(out / corner_name / SWEEP_FOLDER, ignore_errors=True)
    rows = []
    for path in timed:
        crossings = {first: found for first, (_, found) in simulated[path.name].items()}
        # the swept ladder alone; the sink's own net to out is the same at every point
        rows += wire_rows(estimate.SWEEP, corner_name, path, files[path.name].trees, runs[path.name],
                          prima_runs[path.name], header, simulate.pin_crossings(crossings, path.name), nets=1)
        folder = out / corner_name / SWEEP_FOLDER / path.name
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("verilog", "spef", "sdc"):
            (folder / f"path.{'v' if name == 'verilog' else name}").write_text(getattr(files[path.name], name))
        for first, (run, _) in simulated[path.name].items():
            (folder / f"path.{first}.sp").write_text(run.deck)
        for edge in timing.EDGES:
            (folder / f"sta.own.{edge}.json").write_text(runs[path.name].report(timing.GATED, edge))
            (folder / f"sta.{PRIMA}.{edge}.json").write_text(prima_runs[path.name].report(PRIMA, edge))
    return rows, untimed


# OpenSTA's wire delay against ngspice's over the length sweep, by calculator
SWEEP_FIGURES = {"sta_wire_error_pct": "dmp_ceff_elmore", "two_pole_wire_error_pct": "dmp_ceff_two_pole",
                 "arnoldi_wire_error_pct": "arnoldi", "prima_wire_error_pct": "prima"}


def sweep_figures(rows):
    """The worst signed error of each calculator's wire delay over the sweep's rows; None without rows."""
    found = {}
    for figure, calculator in SWEEP_FIGURES.items():
        worst_row = estimate.wire_error_pct(rows, calculator)
        found[figure] = None if worst_row is None else worst_row[0]
    return found

"""Path correlation: the study's path set timed by OpenSTA and simulated by ngspice, per corner."""

import json
import os
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from lirac.kit import Kit
from lirac.paths import generate, playback, prima, simulate, timing
from lirac.paths.figures import (RUN_NAMES, PathResult, describe, edge_result, figures, kit_misses,
                                 kit_slew_misses, misses, wire_rows, worst, write_estimates, write_tables)
from lirac.paths.runs import (BUILD_LIB, BUILD_PATHS, D2M, OWN, PI, PRIMA, SDF, Legality, PinCapacitance,
                              cell_functions, generate_set, generated_by, own_liberty, own_pi_files, path_files,
                              pi_run, prima_run, sdf_run, sta_run)
from lirac.paths.sweep import sweep_corner, sweep_figures, sweep_set
from lirac.study import check_cells
from lirac.wire import estimate

CASES = "cases"


@dataclass
class Cost:
    ngspice_runs: int = 0
    ngspice_simulated: int = 0
    sta_runs: int = 0
    sta_run_fresh: int = 0


def correlate_corner(study, kit, corner_name, paths, jobs=2, own_folder=BUILD_LIB, spice_root="build/spice",
                     out=BUILD_PATHS, max_step_scale=1.0, cost=None):
    """Time and simulate every path at one corner; the own-Liberty run covers the paths it can (N3)."""
    corner = kit.corner(corner_name)
    header = kit.header(corner_name)
    capacitance = PinCapacitance(kit, corner_name, study.cells)
    stamp = generated_by(study.path)
    shipped = [kit.shipped_path(corner_name)]
    own_files, own_cells = own_liberty(corner_name, own_folder)

    files = {path.name: path_files(path, header, capacitance.of(path), stamp) for path in paths}
    shipped_runs = {path.name: sta_run(path, files[path.name], shipped) for path in paths}
    sdf_runs = {path.name: sdf_run(path, files[path.name], shipped) for path in paths}
    d2m_runs = {path.name: sdf_run(path, files[path.name], shipped, files[path.name].d2m_sdf) for path in paths}
    own_runs, pi_runs, prima_runs, own_reasons = {}, {}, {}, {}
    # The pi run reads our own Liberty, so its pi models and Elmore delays hold that Liberty's pin
    # capacitance, as OpenSTA adds it to the detailed SPEF, and set_pi_model and set_elmore take its units.
    own_pins = PinCapacitance(kit, corner_name, study.cells, own_files) if own_files else None
    for path in paths:
        missing = sorted(path.cells() - own_cells)
        if not own_files:
            own_reasons[path.name] = f"no written Liberty for {corner_name} under {own_folder}"
        elif missing:
            own_reasons[path.name] = f"{', '.join(missing)} not in the written Liberty of {corner_name}"
        else:
            own_runs[path.name] = sta_run(path, files[path.name], own_files)
            prima_runs[path.name] = prima_run(path, files[path.name], own_files)
            files[path.name] = own_pi_files(path, files[path.name], own_pins, stamp)
            pi_runs[path.name] = pi_run(path, files[path.name], own_files)
    sta_runs = list(shipped_runs.values()) + list(sdf_runs.values()) + list(d2m_runs.values()) + \
        list(pi_runs.values()) + list(own_runs.values()) + list(prima_runs.values())
    fresh = sum(not run.cached() for run in sta_runs)
    timing.run_all(sta_runs, jobs)

    reports = {}
    for path in paths:
        pins = path.pins()
        runs = {name: shipped_runs[path.name] for name in timing.CALCULATORS + (timing.CASE_ONLY,)}
        reports[path.name] = {}
        for edge in timing.EDGES:
            found = {}
            for name, run in runs.items():
                found[name] = timing.read_path(run.report(name, edge), pins, f"{run.folder} {name}.{edge}")
            run = sdf_runs[path.name]
            found[SDF] = timing.read_path(run.report(timing.GATED, edge), pins, f"{run.folder} sdf.{edge}")
            run = d2m_runs[path.name]
            found[D2M] = timing.read_path(run.report(timing.GATED, edge), pins, f"{run.folder} d2m.{edge}")
            if path.name in own_runs:
                run = own_runs[path.name]
                found[OWN] = timing.read_path(run.report(timing.GATED, edge), pins, f"{run.folder} own.{edge}")
                run = pi_runs[path.name]
                found[PI] = timing.read_path(run.report(timing.GATED, edge), pins, f"{run.folder} pi.{edge}")
                run = prima_runs[path.name]
                found[PRIMA] = timing.read_path(run.report(PRIMA, edge), pins, f"{run.folder} prima.{edge}")
            reports[path.name][edge] = found
    prima.check_runs(paths, prima_runs, {name: {edge: found[PRIMA] for edge, found in by_edge.items()}
                                         for name, by_edge in reports.items() if name in prima_runs},
                     own_files, header.time_unit)

    def make_run(path, first, scale):
        gated = [reports[path.name][edge][timing.GATED] for edge in timing.EDGES]
        return simulate.PathRun(path, files[path.name].trees, kit, corner, header, simulate.estimate(gated), first,
                                window_scale=scale, step_scale=max_step_scale, spice_root=spice_root)

    counts = {}
    simulated = simulate.simulate_paths(paths, make_run, jobs, counts)
    crossings = {name: {first: found for first, (_, found) in runs.items()} for name, runs in simulated.items()}

    # Wire rows and playback take each pin's edge from the run in which the pin makes it first, so
    # that no edge of theirs starts from the charge the other edge left behind.
    first_crossings = {path.name: simulate.pin_crossings(crossings[path.name], path.name) for path in paths}

    # the pi model played back at every stage, from the slews and delays the path runs measured
    benches = [bench for path in paths
               for bench in playback.benches(path, files[path.name].trees, first_crossings[path.name])]

    def make_playback(bench, scale):
        return playback.PlaybackRun(bench, kit, corner, header, window_scale=scale, spice_root=spice_root)

    played_counts = {}
    played = simulate.simulate(benches, make_playback, jobs, played_counts)
    if cost is not None:
        cost.sta_runs += len(sta_runs)
        cost.sta_run_fresh += fresh
        cost.ngspice_runs += counts["runs"] + played_counts["runs"]
        cost.ngspice_simulated += counts["simulated"] + played_counts["simulated"]

    results = []
    for path in paths:
        result = PathResult(path, own_reason=own_reasons.get(path.name, ""))
        for edge in timing.EDGES:
            result.edges[edge] = edge_result(path, edge, crossings[path.name][edge], reports[path.name][edge])
        if path.name in own_runs:
            result.wires = wire_rows(estimate.PATHS, corner_name, path, files[path.name].trees, own_runs[path.name],
                                     prima_runs[path.name], header, first_crossings[path.name])
        result.playback = playback.rows(corner_name, [(bench, played[bench.name][1]) for bench in benches
                                                      if bench.path == path.name])
        results.append(result)
        decks = {first: run.deck for first, (run, _) in simulated[path.name].items()}
        _keep(out / corner_name / path.name, files[path.name], decks, shipped_runs[path.name], sdf_runs[path.name],
              d2m_runs[path.name], pi_runs.get(path.name), own_runs.get(path.name), prima_runs.get(path.name))
    write_tables(out / corner_name, corner_name, results)
    return results


def _keep(folder, files, decks, shipped, sdf_timed, d2m_timed, pi_timed, own, prima_timed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(files.verilog)
    (folder / "path.spef").write_text(files.spef)
    (folder / "path.sdc").write_text(files.sdc)
    (folder / "path.sdf").write_text(files.sdf)
    (folder / "path.d2m.sdf").write_text(files.d2m_sdf)
    (folder / "path.reduced.spef").write_text(files.reduced_spef)
    (folder / "path.pi.tcl").write_text(files.pi_commands)
    # The pi run reads our own Liberty; where that did not time the path, no report of an earlier build stays.
    for edge in timing.EDGES:
        (folder / f"sta.{PI}.{edge}.json").unlink(missing_ok=True)
        (folder / f"sta.{PRIMA}.{edge}.json").unlink(missing_ok=True)
    # A path.sp of an earlier build held both edges in one run, and is dropped so that it is not taken for either.
    (folder / "path.sp").unlink(missing_ok=True)
    for first, deck in decks.items():
        (folder / f"path.{first}.sp").write_text(deck)
    for name in timing.CALCULATORS + (timing.CASE_ONLY,):
        for edge in timing.EDGES:
            (folder / f"sta.{name}.{edge}.json").write_text(shipped.report(name, edge))
    for edge in timing.EDGES:
        (folder / f"sta.{SDF}.{edge}.json").write_text(sdf_timed.report(timing.GATED, edge))
        (folder / f"sta.{D2M}.{edge}.json").write_text(d2m_timed.report(timing.GATED, edge))
    if own is not None:
        for edge in timing.EDGES:
            (folder / f"sta.own.{edge}.json").write_text(own.report(timing.GATED, edge))
            (folder / f"sta.{PI}.{edge}.json").write_text(pi_timed.report(timing.GATED, edge))
            (folder / f"sta.{PRIMA}.{edge}.json").write_text(prima_timed.report(PRIMA, edge))


def check_signoff_corner(corner):
    """signoff names the corner; its voltage and temperature must be the corner table's."""
    for key, value in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
        if key in os.environ and abs(float(os.environ[key]) - value) > 1e-9:
            raise ValueError(f"{key}={os.environ[key]} is not corner {corner.name}'s {value}")


def bench(study, corner_name, jobs=2, own_folder=BUILD_LIB, out=BUILD_PATHS):
    """Figures of one corner, the paths and sweep points the written Liberty did not time with the reason,
    and the kit's misses."""
    kit = Kit(study.kit)
    if corner_name not in study.corners:
        raise ValueError(f"corner {corner_name!r} is not in {study.path}")
    check_signoff_corner(kit.corner(corner_name))
    paths, _ = generate_set(study, kit)
    sweep, _ = sweep_set(study, kit)
    results = correlate_corner(study, kit, corner_name, paths, jobs, own_folder=Path(own_folder), out=Path(out))
    sweep_rows, sweep_untimed = sweep_corner(study, kit, corner_name, sweep, jobs, own_folder=Path(own_folder),
                                             out=Path(out))
    write_estimates(Path(out) / corner_name, results, sweep_rows)
    untimed = [f"{result.path.name} ({result.own_reason})" for result in results if result.own_reason]
    played = [row for result in results for row in result.playback]

    # the study's cases that run at this corner, timed as the path set is
    chosen = [case.path for case in read_cases(study, kit) if corner_name in case.corners]
    case_results = correlate_corner(study, kit, corner_name, chosen, jobs, own_folder=Path(own_folder),
                                    out=Path(out) / CASES) if chosen else []
    untimed += [f"case {result.path.name} ({result.own_reason})" for result in case_results if result.own_reason]
    found = {**figures(results), **sweep_figures(sweep_rows), **case_figures(case_results)}
    return found, untimed + sweep_untimed, kit_misses(results, corner_name), playback.describe_misses(played)


def case_figures(results):
    """The worst error, with our own Liberty, over every edge of the cases timed at one corner; None where
    the written Liberty timed none of them."""
    return {"case_path_error_pct": worst(edge.error_pct(OWN) for result in results for edge in result.edges.values())}


def read_cases(study, kit, cost=None):
    """The study's case files, each checked to be a legal design as a drawn path is."""
    functions = cell_functions(kit, study.corners[0], study.cells)
    cases = [generate.read_case(file, study, functions) for file in study.paths.cases]
    names = [case.path.name for case in cases]
    for name in names:
        if names.count(name) > 1:
            raise generate.GenerationError(f"{study.path}: two case files name the path {name}")

    # Legal at every study corner, also those the case does not run at, as a drawn path must be.
    legality = Legality(study, kit)
    for case in cases:
        reasons = legality(case.path)
        if reasons:
            raise generate.GenerationError(f"{case.file}: the case is not a legal design: {'; '.join(reasons)}")
    if cost is not None:
        cost.sta_runs += legality.runs
        cost.sta_run_fresh += legality.fresh
    return cases


def run_cases(study, kit, cases, jobs=2, cost=None, out=BUILD_PATHS / CASES):
    """Time and simulate every case at each of its corners: the figures of each edge by case and corner, the
    kit's path misses, its slew misses, the nets whose pi misses its playback limit, and case_figures by
    corner."""
    # The folder holds this run's cases only, so that the report finds none of a case since dropped.
    shutil.rmtree(out, ignore_errors=True)
    found = {case.path.name: {"file": case.file, "stages": describe(case.path), "corners": {}} for case in cases}
    kit_found, slews, played, by_corner = [], [], [], {}
    for corner in study.corners:
        chosen = [case for case in cases if corner in case.corners]
        if not chosen:
            continue
        results = correlate_corner(study, kit, corner, [case.path for case in chosen], jobs, out=out, cost=cost)
        by_corner[corner] = case_figures(results)
        kit_found += kit_misses(results, corner)
        slews += kit_slew_misses(results, corner, {case.path.name: case.slews for case in chosen})
        played += playback.describe_misses([row for result in results for row in result.playback])
        for case, result in zip(chosen, results):
            found[case.path.name]["corners"][corner] = {
                "edges": {edge_name: {"ngspice_ns": edge.ngspice * 1e9,
                                      **{figure: edge.error_pct(name) for figure, name in RUN_NAMES.items()}}
                          for edge_name, edge in result.edges.items()}}
    return found, kit_found, slews, played, by_corner


def run_study(study, jobs=2, run_id="", progress=None):
    """The study's path set at every corner; writes build/paths/run.json with the figures and cost."""
    kit = Kit(study.kit)
    check_cells(study, kit)
    started = time.monotonic()
    cost = Cost()
    paths, draws = generate_set(study, kit, cost)
    if progress:
        progress(f"{len(paths)} paths drawn in {draws} draws")
    cases = read_cases(study, kit, cost)
    sweep, cut = sweep_set(study, kit, cost)
    if progress and study.paths.sweep:
        progress(f"{len(sweep)} sweep points legal, {len(cut)} sweeps cut at their last legal length")
    report = {"run_id": run_id, "study": str(study.path), "paths": len(paths), "draws": draws,
              "sweep_points": len(sweep), "sweep_cut": cut, "figures": {}, "misses": [], "kit_misses": [],
              "kit_slew_misses": [], "sdf_misses": [], "pi_misses": [], "pi_playback_misses": [], "untimed": {},
              "sweep_untimed": {}}
    for corner in study.corners:
        results = correlate_corner(study, kit, corner, paths, jobs, cost=cost)
        sweep_rows, report["sweep_untimed"][corner] = sweep_corner(study, kit, corner, sweep, jobs, cost=cost)
        write_estimates(BUILD_PATHS / corner, results, sweep_rows)
        report["figures"][corner] = {**figures(results), **sweep_figures(sweep_rows)}
        report["misses"] += misses(results, corner)
        report["kit_misses"] += kit_misses(results, corner)
        report["sdf_misses"] += misses(results, corner, run=SDF)
        report["pi_misses"] += misses(results, corner, run=PI)
        report["pi_playback_misses"] += playback.describe_misses([row for result in results for row in result.playback])
        report["untimed"][corner] = [f"{result.path.name} ({result.own_reason})" for result in results
                                     if result.own_reason]
        if progress:
            progress(f"{corner}: {len(results)} paths timed and simulated")
    report["cases"], case_misses, report["kit_slew_misses"], case_played, case_found = run_cases(study, kit, cases,
                                                                                               jobs, cost)
    for corner, found in case_found.items():
        report["figures"][corner].update(found)
    report["kit_misses"] += case_misses
    # the cases' nets are listed as well, after the path set's; the bench's count holds the path set alone
    report["pi_playback_misses"] += case_played
    if progress and report["cases"]:
        progress(f"{len(report['cases'])} cases timed and simulated")
    report["seconds"] = round(time.monotonic() - started, 1)
    report["cost"] = vars(cost)
    BUILD_PATHS.mkdir(parents=True, exist_ok=True)
    (BUILD_PATHS / "run.json").write_text(json.dumps(report, indent=1))
    return report

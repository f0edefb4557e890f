"""The measurements of a cell, one procedure each.

A procedure is a generator over a CellCharacteriser. It yields each list of runs it needs, gets back
what each run read, and returns its Liberty groups. A new arc type is one more procedure.
"""

from lirac.cells import grid
from lirac.cells.transition import LeakageRun

SPLIT_ROUNDS = 3
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def leakage(cell):
    """leakage_power of every input state, with the supply's current kept for the energy's own."""
    plan = LeakageRun(cell)
    values, = yield [plan]
    groups, cell.supply_leakage = plan.leakage(values)
    return groups


def delay_and_slew(cell):
    """cell_rise, cell_fall, rise_transition and fall_transition of every side state.

    The grid is simulated, then its unseen points, and up to SPLIT_ROUNDS times every interval whose
    unseen point misses half the bound is split. The last unseen errors are kept on the cell.
    """
    yield from cell.measure([(slew, cell.index_2) for slew in cell.index_1])
    cell.split = {"index_1": [], "index_2": []}
    for round_number in range(SPLIT_ROUNDS + 1):
        unseen = grid.unseen_points(cell.index_1, cell.index_2)
        by_slew = {}
        for x, y in unseen:
            by_slew.setdefault(x, []).append(y)
        yield from cell.measure([(x, sorted(ys)) for x, ys in sorted(by_slew.items())])
        errors = cell.check_unseen(unseen)
        if round_number == SPLIT_ROUNDS:
            break
        (new_1, added_1), (new_2, added_2) = cell.split_plan(errors)
        if not added_1 and not added_2:
            break

        # new rows and columns go in runs of their own, so the runs done stay cached
        requests = [(x, new_2) for x in added_1]
        if added_2:
            requests += [(x, added_2) for x in cell.index_1]
        yield from cell.measure(requests)
        cell.index_1, cell.index_2 = new_1, new_2
        cell.split["index_1"] += added_1
        cell.split["index_2"] += added_2
    cell.unseen = errors
    return {state: {kind: cell.table(state, kind) for kind in TIMING} for state in cell.all_states()}


def energy(cell):
    """rise_power and fall_power of every side state, on the timing grid.

    Each is the supply's charge over the window, less the leakage of the state the window ends in and,
    on a rising output, less the charge the load took, times VDD.
    """
    yield from cell.measure([(slew, cell.index_2) for slew in cell.index_1])
    vdd, farads = cell.corner.vdd, cell.header.capacitance_unit

    def rise(state, load, point):
        # the supply current found at the window's end rings under trtol=1, so the leakage is the
        # operating point's; the swing is the one the output really made, as a window may end with
        # the output up to 1% short of VDD, and 1% of C VDD^2 at the largest load is more than
        # the cell's own energy
        held = 1 if state.output_rises_with_input() else 0
        leak = cell.supply_current(state, held) * point.window
        return vdd * (point.supply_rise - leak) - load * farads * vdd * point.swing_rise

    def fall(state, load, point):
        held = 0 if state.output_rises_with_input() else 1
        return vdd * (point.supply_fall - cell.supply_current(state, held) * point.window)

    unit = cell.header.energy_unit
    return {state: {"rise_power": cell.table_of(state, lambda load, point: rise(state, load, point) / unit),
                    "fall_power": cell.table_of(state, lambda load, point: fall(state, load, point) / unit)}
            for state in cell.all_states()}


def currents(cell):
    """output_current_rise and output_current_fall of every side state on the CCS grid.

    The grid's points that are points of the timing grid sampled their currents in its runs. The first
    slew's row lies below the timing grid and runs apart, by Gear's method, and the loads between the
    timing grid's run in rows of their own.
    """
    yield from cell.measure([(cell.ccs_index_1[0], cell.ccs_index_2)])
    yield from cell.measure([(slew, cell.ccs_index_2) for slew in cell.ccs_index_1[1:]])
    return {state: {edge: cell.currents_of(state, edge) for edge in ("rise", "fall")} for state in cell.all_states()}


def input_capacitance(cell):
    """rise_capacitance and fall_capacitance of every input pin, the largest over its side states,
    from the input's charge at the middle slew and load."""
    slew = cell.index_1[len(cell.index_1) // 2]
    load = cell.index_2[len(cell.index_2) // 2]
    yield from cell.measure([(slew, [load])])
    scale = cell.corner.vdd * cell.header.capacitance_unit
    found = {}
    for pin in cell.function.inputs:
        points = [cell.points[(state, slew, load)] for state in cell.states[pin]]
        found[pin] = (max(point.charge_input_rise for point in points) / scale,
                      max(point.charge_input_fall for point in points) / scale)
    return found

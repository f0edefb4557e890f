import math
import re
from dataclasses import asdict

import pytest

from lirac import cli, spice
from lirac.cells import measures, transition, waveform
from lirac.cells.transition import EDGES, TransitionRun, spice_number, step_for_edge

CELL = "sg13g2_inv_4"
OPTIONS = ".options num_threads=1 reltol=1e-4 trtol=1"
MISSING_CELL = "xmissing in out0 sg13g2_no_such_cell"
STEP_BOUND_PS = 0.2
CAPACITANCE_BOUND = 0.01

# N17: a load set by alter differs at the last bit from the same value in the netlist
TIME_BOUND = 0.001e-12
CHARGE_BOUND_REL, CHARGE_BOUND_ABS = 1e-4, 1e-18

STUDY = f"""\
# One cell at one corner, for the failure test
kit = "ihp-sg13g2"
corners = ["tt"]
cells = ["{CELL}"]

[characterise]
jobs = 1
"""


@pytest.fixture(scope="module")
def characteriser(inv_4_at_tt):
    result = inv_4_at_tt(jobs=1)
    result.drive(measures.leakage)
    return result


@pytest.fixture(scope="module")
def a21oi_2(characteriser_at_tt):
    return characteriser_at_tt("sg13g2_a21oi_2", jobs=2)


def middle(index):
    return index[len(index) // 2]


def lines(text):
    return [line.strip() for line in text.splitlines()]


def times(found):
    return {name: value for name, value in asdict(found).items() if name.startswith(("delay", "slew"))}


def charges(found):
    return {name: value for name, value in asdict(found).items() if name.startswith(("charge", "supply"))}


def settled(plan):
    found, late = plan.read()
    assert late == []
    return found


def one_point_deck(plan):
    """The deck of a one-point run with its input edges and loads written into the netlist and no alter."""
    point, = plan.points
    vdd = plan.cell.corner.vdd
    deck = plan.deck
    for edge, level in (("rise", "0"), ("fall", "{vdd}")):
        placeholder = f"v{edge} in_{edge} 0 pwl(0 {level})"
        assert placeholder in deck
        deck = deck.replace(placeholder, f"v{edge} in_{edge} 0 pwl({point.wave(edge, vdd)})")
    farads = spice_number(point.load * plan.cell.header.capacitance_unit)
    deck, count = re.subn(r"^(cload\w+ \w+ 0) 0$", rf"\g<1> {farads}", deck, flags=re.M)
    assert count == plan.instances
    kept = [line for line in deck.splitlines() if not line.startswith("alter ")]
    assert len(deck.splitlines()) - len(kept) == 2 + plan.instances
    return "\n".join(kept) + "\n"


# R9 options, R10 step

def test_decks_carry_options_and_step(characteriser, monkeypatch):
    rendered = {}
    render = spice.render

    def capture(name, **fields):
        rendered[name] = render(name, **fields)
        return rendered[name]

    monkeypatch.setattr(spice, "render", capture)
    slew = middle(characteriser.index_1)
    plan = TransitionRun(characteriser, [(slew, load) for load in characteriser.index_2[:3]])
    characteriser.drive(measures.leakage)

    assert set(rendered) == {"transition", "leakage"}
    assert rendered["transition"] == plan.deck
    for text in rendered.values():
        assert OPTIONS in lines(text)

    # each point has its own step, from its quickest output edge, and the control block runs it
    deck = lines(plan.deck)
    assert not any(line.startswith(".tran") for line in deck)
    for point in plan.points:
        assert f"tran 1p {spice_number(point.end)} 0 {spice_number(point.max_step)}" in deck
        edge = min(characteriser.shipped_transitions("A", slew, point.load))
        # a point of the CCS grid also keeps its step below a twentieth of that edge
        expected = step_for_edge(edge)
        if (slew, point.load) in characteriser.current_points:
            expected = min(expected, edge / transition.CURRENT_STEPS_PER_EDGE)
        assert point.max_step == expected
        assert 0.5e-12 < point.max_step < 100e-12
    assert len({point.max_step for point in plan.points}) == 3

    # leakage comes from an operating point and has no transient to step
    assert ".op" in lines(rendered["leakage"])
    assert not any(line.startswith(".tran") for line in lines(rendered["leakage"]))


def test_each_point_sets_its_ramps_and_loads_before_its_transient(a21oi_2):
    points = [(a21oi_2.index_1[2], a21oi_2.index_2[5]), (a21oi_2.index_1[9], a21oi_2.index_2[1])]
    plan = TransitionRun(a21oi_2, points)
    vdd = spice_number(a21oi_2.corner.vdd)
    deck = lines(plan.deck)

    # the netlist holds placeholders only, and two instances for every side state
    assert "vrise in_rise 0 pwl(0 0)" in deck and "vfall in_fall 0 pwl(0 {vdd})" in deck
    assert plan.instances == 10
    for k in range(5):
        for edge in EDGES:
            assert f"vsin{k}{edge[0]} in_{edge} in{k}{edge[0]} 0" in deck
            # the load hangs behind a 0 V sense source, which reads the output current of the CCS grid
            assert f"vso{k}{edge[0]} out{k}{edge[0]} load{k}{edge[0]} 0" in deck
            assert f"cload{k}{edge[0]} load{k}{edge[0]} 0 0" in deck

    # N13: each instance makes its one edge from the DC operating point of every transient
    for n, point in enumerate(plan.points):
        block = deck[deck.index(f"echo {transition.POINT_MARK} {n}"):]
        block = block[:block.index("destroy all") + 1]
        assert point.start == 0
        assert block[1] == f"alter @vrise[pwl] = [ {point.wave('rise', a21oi_2.corner.vdd)} ]"
        assert block[2] == f"alter @vfall[pwl] = [ {point.wave('fall', a21oi_2.corner.vdd)} ]"
        assert block[1].startswith("alter @vrise[pwl] = [ 0 0 ") and block[1].endswith(f" {vdd} ]")
        assert block[2].startswith(f"alter @vfall[pwl] = [ 0 {vdd} ") and block[2].endswith(" 0 ]")
        farads = spice_number(point.load * a21oi_2.header.capacitance_unit)
        assert block[3:13] == [f"alter cload{k}{edge[0]} = {farads}" for k in range(5) for edge in EDGES]
        assert block[13] == f"tran 1p {spice_number(point.stop + transition.TAIL_TIME)} 0 {spice_number(point.max_step)}"
        measured = block[14:-1]
        assert len(measured) == 60 and all(re.match(rf"meas tran [a-z]+\d[rf]_{n} ", line) for line in measured)
        for k in range(5):
            for edge in EDGES:
                assert sum(line.startswith(f"meas tran d{k}{edge[0]}_{n} trig v(in_{edge}) ") and f" {edge}=1 " in line
                           for line in measured) == 1
    assert not any(re.search(r"\b(rise|fall)=[2-9]", line) for line in deck)


def test_step_for_edge_by_hand():
    # a 100 ps edge: tau = 100 / ln 4 = 72.13 ps, step = sqrt(8 * 72.13 * 0.05) ps
    assert step_for_edge(100e-12) == pytest.approx(5.3713e-12, rel=1e-4)

    # four times the edge doubles the step
    assert step_for_edge(400e-12) == pytest.approx(2 * step_for_edge(100e-12), rel=1e-12)


@pytest.mark.parametrize("edge, step", [
    (0.99 * 0.5e-12 ** 2 * math.log(4) / (8 * 0.05e-12), 0.5e-12),
    (1.01 * 100e-12 ** 2 * math.log(4) / (8 * 0.05e-12), 100e-12),
], ids=["just_under_the_shortest", "just_over_the_longest"])
def test_step_for_edge_stays_within_its_limits(edge, step):
    assert step_for_edge(edge) == step


@pytest.mark.parametrize("slew_at, load_at", [(0, 0), (-1, 0), (-1, -1)],
                         ids=["least_slew_least_load", "largest_slew_least_load", "largest_slew_largest_load"])
def test_halved_max_step_moves_no_delay_or_slew(characteriser, slew_at, load_at):
    point = (characteriser.index_1[slew_at], characteriser.index_2[load_at])
    chosen = TransitionRun(characteriser, [point])
    halved = TransitionRun(characteriser, [point], step_scale=0.5)
    assert halved.points[0].max_step == chosen.points[0].max_step / 2
    state, = characteriser.all_states()
    values = {"chosen": times(settled(chosen)[(state, *point)]), "halved": times(settled(halved)[(state, *point)])}

    apart = {name: (values["chosen"][name] - values["halved"][name]) * 1e12 for name in values["chosen"]}
    for name in sorted(apart):
        print(f"{name} at slew {point[0]} load {point[1]}: step {chosen.points[0].max_step * 1e12:.3f} ps "
              f"{values['chosen'][name] * 1e12:.3f} ps, halved {values['halved'][name] * 1e12:.3f} ps, "
              f"apart {apart[name]:+.3f} ps")

    too_far = {name: round(ps, 3) for name, ps in apart.items() if abs(ps) > STEP_BOUND_PS}
    assert not too_far, f"the chosen and halved steps differ by more than {STEP_BOUND_PS} ps: {too_far}"


def delayed(plan, lead):
    """The deck of a one-point run with both input edges started lead seconds after the operating point."""
    point, = plan.points
    vdd = plan.cell.corner.vdd
    deck = plan.deck
    for edge, (low, high) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
        wave = f"alter @v{edge}[pwl] = [ {point.wave(edge, vdd)} ]"
        assert wave in deck
        later = " ".join(f"{spice_number(time)} {spice_number(volts)}"
                         for time, volts in waveform.volts(point.edges[edge], low, high, lead))
        deck = deck.replace(wave, f"alter @v{edge}[pwl] = [ 0 {spice_number(low)} {later} ]")
    stop = f"tran 1p {spice_number(point.end)} "
    assert stop in deck
    return deck.replace(stop, f"tran 1p {spice_number(point.end + lead)} ")


def test_ramp_corner_point_runs_with_its_ramps_from_the_operating_point(characteriser_at, tmp_path):
    # R20 and N18: an unseen point of mux2_1 at ss whose ramps, started 20 ps after the operating
    # point, stopped with 'Timestep too small' at their first corner
    mux2_1 = characteriser_at("sg13g2_mux2_1", "ss", jobs=1)
    point = (0.446175, 0.061575)
    plan = TransitionRun(mux2_1, [point])
    assert spice_number(plan.points[0].max_step) == "9.75999958e-12"
    assert not any(line.startswith(".options") and "minbreak" in line for line in lines(plan.deck))
    found = settled(plan)
    assert len(found) == 6

    # 20 ps later, tran stops at the corner with minbreak in .options too, as it does not read it
    late = delayed(plan, 20e-12).replace("\n.temp ", "\n.options minbreak=10f\n.temp ", 1)
    assert ".options minbreak=10f" in lines(late)
    with pytest.raises(spice.SpiceError, match="Timestep too small") as failure:
        plan.parse(spice.Run(late, mux2_1.kit, root=tmp_path).text())
    assert "sg13g2_mux2_1 at ss, slew 0.446175 load 0.061575" in str(failure.value)

    # run takes minbreak from .options, and the same late ramps then give the same delays and slews
    command = next(line for line in lines(late) if line.startswith("tran "))
    dotted = late.replace(command, "run").replace("\n.control", f"\n.{command}\n.control", 1)
    again, unsettled = plan.parse(spice.Run(dotted, mux2_1.kit, root=tmp_path).text())
    assert unsettled == [] and set(again) == set(found)
    apart = max(abs(times(again[key])[name] - seconds) for key, value in found.items()
                for name, seconds in times(value).items())
    print(f"ramps from t = 0 under tran against ramps 20 ps later under .tran and run: {apart * 1e15:.3f} fs apart")
    assert apart <= 0.01e-12


# R5, N14 and N17: instances and points in one run

def test_capacitance_same_with_thirteen_points_or_one(characteriser):
    slew = middle(characteriser.index_1)
    load = middle(characteriser.index_2)
    state, = characteriser.states["A"]
    scale = characteriser.corner.vdd * characteriser.header.capacitance_unit

    capacitance = {}
    for loads in (characteriser.index_2, [load]):
        found = settled(TransitionRun(characteriser, [(slew, each) for each in loads]))[(state, slew, load)]
        capacitance[len(loads)] = (found.charge_input_rise / scale * 1e3, found.charge_input_fall / scale * 1e3)
    assert len(capacitance) == 2
    print(f"input capacitance rise, fall at slew {slew} load {load}: 13 points "
          f"{capacitance[13][0]:.4f}, {capacitance[13][1]:.4f} fF; one point "
          f"{capacitance[1][0]:.4f}, {capacitance[1][1]:.4f} fF")

    for many, one in zip(capacitance[13], capacitance[1]):
        assert many == pytest.approx(one, rel=CAPACITANCE_BOUND)


def test_side_state_capacitance_same_with_every_state_or_one(a21oi_2):
    point = (middle(a21oi_2.index_1), middle(a21oi_2.index_2))
    states = a21oi_2.states["B1"]
    assert len(states) == 3
    scale = a21oi_2.corner.vdd * a21oi_2.header.capacitance_unit

    shared = settled(TransitionRun(a21oi_2, [point]))
    assert len(shared) == 5
    for state in states:
        alone = settled(TransitionRun(a21oi_2, [point], states=[state]))[(state, *point)]
        together = shared[(state, *point)]
        print(f"B1 when {state.when} at slew {point[0]} load {point[1]}: 10 instances "
              f"{together.charge_input_rise / scale * 1e3:.4f}, {together.charge_input_fall / scale * 1e3:.4f} fF; "
              f"two instances {alone.charge_input_rise / scale * 1e3:.4f}, "
              f"{alone.charge_input_fall / scale * 1e3:.4f} fF")
        assert together.charge_input_rise == pytest.approx(alone.charge_input_rise, rel=CAPACITANCE_BOUND)
        assert together.charge_input_fall == pytest.approx(alone.charge_input_fall, rel=CAPACITANCE_BOUND)


@pytest.mark.parametrize("points", [
    [(1.263, 0.001), (1.263, 0.36), (1.263, 0.6)],
    [(1.263, 0.001), (0.1353, 0.001)],
], ids=["one_slew_three_loads", "two_slews_one_load"])
def test_points_of_one_run_agree_with_one_point_decks(a21oi_2, points):
    # second simulation: each point alone, its input edges and load written into the netlist
    many = settled(TransitionRun(a21oi_2, points))
    apart = {"time": 0.0, "charge": 0.0}
    for point in points:
        alone = TransitionRun(a21oi_2, [point])
        found = settled_text(alone, spice.Run(one_point_deck(alone), a21oi_2.kit, root=a21oi_2.spice_root))
        for state in a21oi_2.all_states():
            ours, theirs = many[(state, *point)], found[(state, *point)]
            for name, value in times(ours).items():
                apart["time"] = max(apart["time"], abs(value - times(theirs)[name]))
                assert abs(value - times(theirs)[name]) <= TIME_BOUND, (state.when, point, name)
            for name, value in charges(ours).items():
                other = charges(theirs)[name]
                bound = max(CHARGE_BOUND_REL * abs(other), CHARGE_BOUND_ABS)
                apart["charge"] = max(apart["charge"], abs(value - other) / bound)
                assert abs(value - other) <= bound, (state.pin, state.when, point, name, value, other)
    print(f"{len(points)} points in one run against one-point decks: delays and slews {apart['time'] * 1e15:.3f} fs "
          f"apart, charges at {apart['charge']:.3f} of their bound")


def settled_text(plan, run):
    found, late = plan.parse(run.text())
    assert late == []
    return found


def test_points_read_the_same_alone_and_in_either_order(a21oi_2):
    points = [(0.1353, 0.0361), (1.263, 0.001), (0.5, 0.2)]
    forward = settled(TransitionRun(a21oi_2, points))
    backward = settled(TransitionRun(a21oi_2, points[::-1]))
    assert len(forward) == 15
    assert backward == forward
    for point in points:
        alone = settled(TransitionRun(a21oi_2, [point]))
        assert alone == {key: value for key, value in forward.items() if key[1:] == point}


# Failures

@pytest.fixture(scope="module")
def two_points(characteriser):
    """A run of two points of inv_4 and its complete log."""
    plan = TransitionRun(characteriser, [(characteriser.index_1[0], characteriser.index_2[0]),
                                         (characteriser.index_1[3], characteriser.index_2[4])])
    return plan, plan.run.text()


def test_second_point_whose_measure_fails_is_named(characteriser, two_points, tmp_path):
    plan, _ = two_points
    vdd = characteriser.corner.vdd

    # the output never reaches twice VDD
    never = (f"meas tran dnever_1 trig v(in_rise) val={spice_number(vdd / 2)} rise=1 "
             f"targ v(out0r) val={spice_number(2 * vdd)} rise=1")
    last = plan.deck.rindex("destroy all")
    deck = plan.deck[:last] + never + "\n" + plan.deck[last:]
    run = spice.Run(deck, characteriser.kit, root=tmp_path)
    with pytest.raises(spice.SpiceError) as failure:
        plan.parse(run.text(), run.folder)
    message = str(failure.value)
    print(message)
    assert str(run.folder) in message
    assert f"slew {characteriser.index_1[3]:g} load {characteriser.index_2[4]:g}" in message
    assert "dnever_1" in message

    # the log is complete, so a second reading fails again
    assert run.cached()
    with pytest.raises(spice.SpiceError):
        plan.parse(run.text(), run.folder)


@pytest.mark.parametrize("damage, says", [
    (lambda text: text[:text.index(f"{transition.POINT_MARK} 1")], "the log ends before this point"),
    (lambda text: text[:text.index(spice.DONE_MARK)], "the log ends before"),
    (lambda text: re.sub(r"^(d0r_1 +=  )(\d)\.", r"\g<1>\g<2>..", text, flags=re.M), "cannot read"),
    (lambda text: re.sub(r"^s0f_1 .*\n", "", text, flags=re.M), "no value for s0f_1"),
    (lambda text: re.sub(r"^(vo0r_1 +=  )\S+", r"\g<1>nan", text, flags=re.M), "not a finite number"),
], ids=["cut_after_the_first_point", "cut_after_the_last_point", "garbled_value", "missing_value", "nan"])
def test_damaged_log_is_refused_with_the_point_named(characteriser, two_points, damage, says):
    plan, text = two_points
    damaged = damage(text)
    assert damaged != text
    with pytest.raises(spice.SpiceError, match=says) as failure:
        plan.parse(damaged)
    assert f"slew {characteriser.index_1[3]:g} load {characteriser.index_2[4]:g}" in str(failure.value)

    # the undamaged log reads both points
    assert len(plan.parse(text)[0]) == 2


def test_failed_run_stops_characterise(characteriser, tmp_path, monkeypatch, capsys):
    (tmp_path / "study.toml").write_text(STUDY)
    monkeypatch.chdir(tmp_path)
    render = spice.render

    def reject(name, **fields):
        if name == "transition":
            fields["instances"] += "\n" + MISSING_CELL
        return render(name, **fields)

    monkeypatch.setattr(spice, "render", reject)
    code = cli.main(["characterise", "study.toml"])
    error = capsys.readouterr().err

    assert code != 0
    message = re.search(r"lirac: .*", error)
    assert message, error
    print(message.group(0))
    folders = re.findall(r"build/spice/[0-9a-f]{64}", message.group(0))
    assert folders, error
    assert MISSING_CELL in (tmp_path / folders[0] / spice.DECK_NAME).read_text()
    assert not list(tmp_path.rglob("*.lib"))


def test_ngspice_error_exit_raises(characteriser, tmp_path):
    plan = TransitionRun(characteriser, [(characteriser.index_1[0], characteriser.index_2[0])])
    deck = plan.deck.replace("\n.control", f"\n{MISSING_CELL}\n.control", 1)
    assert MISSING_CELL in deck
    run = spice.Run(deck, characteriser.kit, root=tmp_path)
    with pytest.raises(spice.SpiceError, match="exited with") as failure:
        run.text()
    assert str(run.folder) in str(failure.value)
    assert not run.cached()


def test_process_that_dies_is_named_by_the_point_its_log_ends_in(characteriser, two_points, monkeypatch, tmp_path):
    plan, text = two_points
    mark = f"{transition.POINT_MARK} 1\n"
    died = text[:text.index(mark) + len(mark)]

    def exited(*arguments):
        (tmp_path / spice.LOG_NAME).write_text(died)
        raise spice.SpiceError(f"{tmp_path}: ngspice exited with -11")

    monkeypatch.setattr(plan.run, "folder", tmp_path)
    monkeypatch.setattr(plan.run, "_simulate", exited)
    with pytest.raises(spice.SpiceError, match="exited with -11, in point 1") as failure:
        plan.read()
    assert f"slew {characteriser.index_1[3]:g} load {characteriser.index_2[4]:g}" in str(failure.value)

    # a process that dies before its first point names none
    died = text[:text.index(f"{transition.POINT_MARK} 0")]
    with pytest.raises(spice.SpiceError, match="exited with -11, before its first point"):
        plan.read()


# Windows

def test_unsettled_point_is_rerun_alone_with_its_window_doubled(characteriser, monkeypatch):
    # a slew off the CCS grid, whose points settle only at their last current level
    slew = next(x for x in characteriser.index_1 if x not in characteriser.ccs_index_1)
    light, heavy = characteriser.index_2[0], characteriser.index_2[-1]
    state, = characteriser.all_states()
    reference = settled(TransitionRun(characteriser, [(slew, light), (slew, heavy)]))

    # a window sized for an eighth of the settling cannot hold the heavy edge, so its measures fail too
    shipped_settle = characteriser.shipped_settle
    monkeypatch.setattr(characteriser, "shipped_settle", lambda pin, x, y: shipped_settle(pin, x, y) / (
        8 if y == heavy else 1))
    short = TransitionRun(characteriser, [(slew, light), (slew, heavy)])
    assert short.points[0].window == reference[(state, slew, light)].window
    found, late = short.read()
    assert late == [(slew, heavy)] and list(found) == [(state, slew, light)]

    stats = transition.Stats()
    done, = transition.execute([short], jobs=1, stats=stats)
    doublings = round(math.log2(done[(state, slew, heavy)].window / short.points[1].window))
    assert doublings in (1, 2, 3)

    # the light point is read once, from the first run; each rerun holds the heavy point alone
    assert stats.runs == 1 + doublings
    assert stats.instances == 2 * 2 + 2 * doublings
    assert done[(state, slew, light)] == reference[(state, slew, light)]
    for name, value in times(done[(state, slew, heavy)]).items():
        assert value == pytest.approx(times(reference[(state, slew, heavy)])[name], abs=0.5e-12), name


def test_point_unsettled_after_the_last_doubling_fails(characteriser, monkeypatch):
    point = (characteriser.index_1[0], characteriser.index_2[-1])
    monkeypatch.setattr(characteriser, "shipped_settle", lambda *arguments: 1e-12)
    plan = TransitionRun(characteriser, [point])

    stats = transition.Stats()
    with pytest.raises(spice.SpiceError, match="not settled after 3 window doublings") as failure:
        transition.execute([plan], jobs=1, stats=stats)
    assert f"slew {point[0]:g} load {point[1]:g}" in str(failure.value)
    assert stats.runs == 4

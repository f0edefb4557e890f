import math
import re

import pytest

from lirac import cli, spice
from lirac.cells import measures, transition
from lirac.cells.transition import EDGES, LEAD_TIME, TransitionRun, spice_number, step_for_edge

CELL = "sg13g2_inv_4"
OPTIONS = ".options num_threads=1 reltol=1e-4 trtol=1"
MISSING_CELL = "xmissing in out0 sg13g2_no_such_cell"
STEP_BOUND_PS = 0.2
CAPACITANCE_BOUND = 0.01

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
    result = characteriser_at_tt("sg13g2_a21oi_2", jobs=2)
    result.drive(measures.leakage)
    return result


def middle(index):
    return index[len(index) // 2]


def lines(text):
    return [line.strip() for line in text.splitlines()]


def delays_and_slews(values):
    return {name: value for name, value in values.items() if re.fullmatch(r"[ds]\d+[rf]", name)}


# R9 options, R10 step

def test_decks_carry_options_and_step(characteriser, monkeypatch):
    rendered = {}
    render = spice.render

    def capture(name, **fields):
        rendered[name] = render(name, **fields)
        return rendered[name]

    monkeypatch.setattr(spice, "render", capture)
    plan = TransitionRun(characteriser, middle(characteriser.index_1), characteriser.instances(characteriser.index_2[:3]))
    characteriser.drive(measures.leakage)

    assert set(rendered) == {"transition", "leakage"}
    assert rendered["transition"] == plan.deck
    for text in rendered.values():
        assert OPTIONS in lines(text)
    assert f".tran 1p {spice_number(plan.stop + LEAD_TIME)} 0 {spice_number(plan.max_step)}" in lines(plan.deck)

    # the step follows the quickest output edge the run expects
    quickest = min(min(characteriser.shipped_transitions("A", plan.slew, load)) for load in plan.loads)
    assert plan.max_step == step_for_edge(quickest)
    assert 0.5e-12 < plan.max_step < 100e-12

    # leakage comes from an operating point and has no transient to step
    assert ".op" in lines(rendered["leakage"])
    assert not any(line.startswith(".tran") for line in lines(rendered["leakage"]))


def test_each_edge_starts_from_its_operating_point(a21oi_2):
    # N13: a fall after a rise reads the stack charge the rise left
    slew = middle(a21oi_2.index_1)
    loads = a21oi_2.index_2[:2]
    plan = TransitionRun(a21oi_2, slew, a21oi_2.instances(loads))
    vdd = spice_number(a21oi_2.corner.vdd)
    deck = lines(plan.deck)
    start = spice_number(plan.start)
    assert f"vrise in_rise 0 pwl(0 0 {start} 0 {spice_number(plan.start + plan.ramp['rise'])} {vdd} " \
           f"{spice_number(plan.stop)} {vdd})" in deck
    assert f"vfall in_fall 0 pwl(0 {vdd} {start} {vdd} {spice_number(plan.start + plan.ramp['fall'])} 0 " \
           f"{spice_number(plan.stop)} 0)" in deck

    # two instances for every side state and load, one on each source, each edge measured once
    assert len(plan.instances) == 5 * len(loads)
    for k in range(len(plan.instances)):
        for edge in EDGES:
            assert f"vsin{k}{edge[0]} in_{edge} in{k}{edge[0]} 0" in deck
            assert sum(line.startswith(f"meas tran d{k}{edge[0]} trig v(in_{edge}) ") and f" {edge}=1 " in line
                       for line in deck) == 1
    assert not any(re.search(r"\b(rise|fall)=[2-9]", line) for line in deck)
    assert f".tran 1p {spice_number(plan.stop + LEAD_TIME)} 0 {spice_number(plan.max_step)}" in deck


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
    slew = characteriser.index_1[slew_at]
    load = characteriser.index_2[load_at]
    chosen = TransitionRun(characteriser, slew, characteriser.instances([load]))
    halved = TransitionRun(characteriser, slew, characteriser.instances([load]), max_step=chosen.max_step / 2)
    values = {"chosen": chosen.run.execute(), "halved": halved.run.execute()}

    measured = delays_and_slews(values["chosen"])
    assert len(measured) == 4
    apart = {name: (values["chosen"][name] - values["halved"][name]) * 1e12 for name in measured}
    for name in sorted(measured):
        print(f"{name} at slew {slew} load {load}: step {chosen.max_step * 1e12:.3f} ps "
              f"{values['chosen'][name] * 1e12:.3f} ps, halved {values['halved'][name] * 1e12:.3f} ps, "
              f"apart {apart[name]:+.3f} ps")

    too_far = {name: round(ps, 3) for name, ps in apart.items() if abs(ps) > STEP_BOUND_PS}
    assert not too_far, f"the chosen and halved steps differ by more than {STEP_BOUND_PS} ps: {too_far}"


def test_run_that_stopped_at_a_ramp_corner(characteriser_at, tmp_path):
    # an unseen point of mux2_1 at ss whose run stopped with 'Timestep too small' at the
    # ramp's first corner, 20 ps, under ngspice's default minbreak
    mux2_1 = characteriser_at("sg13g2_mux2_1", "ss", jobs=1)
    plan = TransitionRun(mux2_1, 0.446175, mux2_1.instances([0.061575]))
    assert spice_number(plan.max_step) == "9.75999958e-12"
    assert ".options minbreak=10f" in lines(plan.deck)

    values = plan.run.execute()
    assert plan.unsettled(values) == []
    assert len(delays_and_slews(values)) == 4 * 6

    without = spice.Run(plan.deck.replace(".options minbreak=10f\n", ""), mux2_1.kit, root=tmp_path)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        without.execute()


# R5 instances in one run

def test_capacitance_same_with_one_instance_or_thirteen(characteriser):
    assert len(characteriser.index_2) == 13
    slew = middle(characteriser.index_1)
    load = middle(characteriser.index_2)
    state, = characteriser.states["A"]
    scale = characteriser.corner.vdd * characteriser.header.capacitance_unit

    capacitance = {}
    for loads in (characteriser.index_2, [load]):
        plan = TransitionRun(characteriser, slew, characteriser.instances(loads))
        values = plan.run.execute()
        assert plan.unsettled(values) == []
        point = plan.points(values)[(state, load)]
        capacitance[len(loads)] = (point.charge_input_rise / scale * 1e3, point.charge_input_fall / scale * 1e3)
    print(f"input capacitance rise, fall at slew {slew} load {load}: 13 instances "
          f"{capacitance[13][0]:.4f}, {capacitance[13][1]:.4f} fF; one instance "
          f"{capacitance[1][0]:.4f}, {capacitance[1][1]:.4f} fF")

    for many, one in zip(capacitance[13], capacitance[1]):
        assert many == pytest.approx(one, rel=CAPACITANCE_BOUND)


def test_side_state_capacitance_same_with_one_instance_or_thirty_nine(a21oi_2):
    slew = middle(a21oi_2.index_1)
    load = middle(a21oi_2.index_2)
    states = a21oi_2.states["B1"]
    assert len(states) == 3
    scale = a21oi_2.corner.vdd * a21oi_2.header.capacitance_unit

    many = TransitionRun(a21oi_2, slew, a21oi_2.instances(a21oi_2.index_2, pins=["B1"]))
    assert len(many.instances) == 39
    points = many.points(many.run.execute())
    for state in states:
        one = TransitionRun(a21oi_2, slew, [(state, load)])
        alone = one.points(one.run.execute())[(state, load)]
        shared = points[(state, load)]
        print(f"B1 when {state.when} at slew {slew} load {load}: 39 instances "
              f"{shared.charge_input_rise / scale * 1e3:.4f}, {shared.charge_input_fall / scale * 1e3:.4f} fF; "
              f"one instance {alone.charge_input_rise / scale * 1e3:.4f}, "
              f"{alone.charge_input_fall / scale * 1e3:.4f} fF")
        assert shared.charge_input_rise == pytest.approx(alone.charge_input_rise, rel=CAPACITANCE_BOUND)
        assert shared.charge_input_fall == pytest.approx(alone.charge_input_fall, rel=CAPACITANCE_BOUND)


# Windows

def test_unsettled_window_is_doubled(characteriser, monkeypatch):
    slew = characteriser.index_1[0]
    load = characteriser.index_2[-1]
    settled = TransitionRun(characteriser, slew, characteriser.instances([load]))
    reference = settled.points(settled.run.execute())

    # a window sized for an eighth of the settling cannot hold the edge, so its measures fail too
    settle = characteriser.shipped_settle("A", slew, load)
    monkeypatch.setattr(characteriser, "shipped_settle", lambda *arguments: settle / 8)
    short = TransitionRun(characteriser, slew, characteriser.instances([load]), max_step=settled.max_step)
    missed = []
    assert short.unsettled(short.run.execute(missed=missed))
    assert missed

    stats = transition.Stats()
    (plan, values), = transition.execute([short], jobs=1, stats=stats)
    assert plan.window / short.window in (2, 4, 8)
    assert stats.runs == 1 + {2: 1, 4: 2, 8: 3}[plan.window / short.window]

    state, = characteriser.states["A"]
    result = plan.points(values)
    assert result[(state, load)].delay_rise == pytest.approx(reference[(state, load)].delay_rise, abs=0.5e-12)
    assert result[(state, load)].delay_fall == pytest.approx(reference[(state, load)].delay_fall, abs=0.5e-12)


def test_run_unsettled_after_the_last_doubling_fails(characteriser, monkeypatch):
    slew = characteriser.index_1[0]
    load = characteriser.index_2[-1]
    monkeypatch.setattr(characteriser, "shipped_settle", lambda *arguments: 1e-12)
    plan = TransitionRun(characteriser, slew, characteriser.instances([load]))

    with pytest.raises(spice.SpiceError, match="not settled"):
        transition.execute([plan], jobs=1, stats=transition.Stats())


# R7 failed runs

def test_failed_run_stops_characterise(characteriser, tmp_path, monkeypatch, capsys):
    (tmp_path / "study.toml").write_text(STUDY)
    monkeypatch.chdir(tmp_path)
    failing = spice_number(middle(characteriser.index_1))
    render = spice.render

    def reject(name, **fields):
        if name == "transition" and fields["slew_ns"] == failing:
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


def test_failed_measure_raises(characteriser, tmp_path):
    vdd = characteriser.corner.vdd
    plan = TransitionRun(characteriser, characteriser.index_1[0], characteriser.instances([characteriser.index_2[0]]))
    plan.run.execute()

    # the output never reaches twice VDD
    never = (f"meas tran dnever trig v(in_rise) val={spice_number(vdd / 2)} rise=1 "
             f"targ v(out0r) val={spice_number(2 * vdd)} rise=1")
    deck = plan.deck.replace(f"echo {spice.DONE_MARK}", f"{never}\necho {spice.DONE_MARK}")
    assert never in deck
    run = spice.Run(deck, characteriser.kit, root=tmp_path)
    with pytest.raises(spice.SpiceError) as failure:
        run.execute()
    assert str(run.folder) in str(failure.value)

    # the log is complete, so the second call reads it again and fails again
    assert run.cached()
    with pytest.raises(spice.SpiceError):
        run.execute()


def test_ngspice_error_exit_raises(characteriser, tmp_path):
    plan = TransitionRun(characteriser, characteriser.index_1[0], characteriser.instances([characteriser.index_2[0]]))
    deck = plan.deck.replace("\n.tran ", f"\n{MISSING_CELL}\n.tran ", 1)
    assert MISSING_CELL in deck
    run = spice.Run(deck, characteriser.kit, root=tmp_path)
    with pytest.raises(spice.SpiceError, match="exited with") as failure:
        run.execute()
    assert str(run.folder) in str(failure.value)
    assert not run.cached()

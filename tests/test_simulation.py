import re

import pytest

from lirac import cli, spice
from lirac.cells.characterise import LEAD_TIME, TransitionRun, spice_number

CELL = "sg13g2_inv_4"
OPTIONS = ".options num_threads=1 reltol=1e-4 trtol=1"
MISSING_CELL = "xmissing in out0 sg13g2_no_such_cell"
STEP_BOUND_PS = 0.2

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
    result.leakage()
    return result


def middle(index):
    return index[len(index) // 2]


def lines(text):
    return [line.strip() for line in text.splitlines()]


# R9 options and step

def test_decks_carry_options_and_step(characteriser, monkeypatch):
    rendered = {}
    render = spice.render

    def capture(name, **fields):
        rendered[name] = render(name, **fields)
        return rendered[name]

    monkeypatch.setattr(spice, "render", capture)
    plan = TransitionRun(characteriser, "A", middle(characteriser.index_1), characteriser.index_2[:3])
    characteriser.leakage()

    assert set(rendered) == {"transition", "leakage"}
    assert rendered["transition"] == plan.deck
    for text in rendered.values():
        assert OPTIONS in lines(text)
    assert f".tran 1p {spice_number(plan.stop + LEAD_TIME)} 0 100p" in lines(rendered["transition"])

    # leakage comes from an operating point and has no transient to step
    assert ".op" in lines(rendered["leakage"])
    assert not any(line.startswith(".tran") for line in lines(rendered["leakage"]))


# R5 instances in one run

def test_capacitance_same_with_one_instance_or_thirteen(characteriser):
    assert len(characteriser.index_2) == 13
    slew = middle(characteriser.index_1)
    load = middle(characteriser.index_2)
    state, = characteriser.states["A"]
    scale = characteriser.corner.vdd * characteriser.header.capacitance_unit

    capacitance = {}
    for loads in (characteriser.index_2, [load]):
        plan = TransitionRun(characteriser, "A", slew, loads)
        values = plan.run.execute()
        assert plan.unsettled(values) == []
        point = plan.points(values)[(state, load)]
        capacitance[len(loads)] = (point.charge_input_rise / scale * 1e3, point.charge_input_fall / scale * 1e3)
    print(f"input capacitance rise, fall at slew {slew} load {load}: 13 instances "
          f"{capacitance[13][0]:.4f}, {capacitance[13][1]:.4f} fF; one instance "
          f"{capacitance[1][0]:.4f}, {capacitance[1][1]:.4f} fF")

    for many, one in zip(capacitance[13], capacitance[1]):
        assert many == pytest.approx(one, rel=0.01)


# R10 maximum step

# Under reltol=1e-4 trtol=1 and a 100 ps maximum step, inv_4 at tt moves by up to 0.97 ps
# (s2f) when the step is halved, and only settles below a 5 ps step. The case stays in as a
# listed miss (miss:r10:half_step in signoff/pending); strict, so that it fails once it passes.
@pytest.mark.xfail(strict=True, reason="halving the maximum step moves delays and slews by up to 0.97 ps")
def test_halved_max_step_moves_no_delay_or_slew(characteriser):
    slew = middle(characteriser.index_1)
    loads = [characteriser.index_2[0], characteriser.index_2[2], middle(characteriser.index_2)]
    values = {step: TransitionRun(characteriser, "A", slew, loads, max_step=step).run.execute()
              for step in ("100p", "50p")}

    names = sorted(name for name in values["100p"] if re.fullmatch(r"[ds]\d+[rf]", name))
    assert len(names) == 4 * len(loads)
    apart = {name: (values["100p"][name] - values["50p"][name]) * 1e12 for name in names}
    for name in names:
        print(f"{name} at slew {slew} load {loads[int(name[1:-1])]}: 100p {values['100p'][name] * 1e12:.3f} ps, "
              f"50p {values['50p'][name] * 1e12:.3f} ps, apart {apart[name]:+.3f} ps")

    too_far = {name: round(ps, 3) for name, ps in apart.items() if abs(ps) > STEP_BOUND_PS}
    assert not too_far, f"100p and 50p runs differ by more than {STEP_BOUND_PS} ps: {too_far}"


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
    plan = TransitionRun(characteriser, "A", characteriser.index_1[0], [characteriser.index_2[0]])
    plan.run.execute()

    # the output never reaches twice VDD
    never = (f"meas tran dnever trig v(in) val={spice_number(vdd / 2)} rise=1 "
             f"targ v(out0) val={spice_number(2 * vdd)} rise=1")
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
    plan = TransitionRun(characteriser, "A", characteriser.index_1[0], [characteriser.index_2[0]])
    deck = plan.deck.replace("\n.tran ", f"\n{MISSING_CELL}\n.tran ", 1)
    assert MISSING_CELL in deck
    run = spice.Run(deck, characteriser.kit, root=tmp_path)
    with pytest.raises(spice.SpiceError, match="exited with") as failure:
        run.execute()
    assert str(run.folder) in str(failure.value)
    assert not run.cached()

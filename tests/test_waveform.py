"""The driver waveform: its shape by hand, its scaling to a slew, and the input edges of the characterisation."""

import math
import tomllib
from pathlib import Path

import pytest

from lirac.cells import waveform
from lirac.cells.transition import Transient

ROOT = Path(__file__).resolve().parent.parent


def test_pole_share_by_hand():
    # a unit ramp through a pole of time constant 1: t - (1 - e^-t) up to t = 1, then 1 - (1 - e^-1) e^-(t-1)
    assert waveform.pole_share(0.5, 1.0) == pytest.approx(0.5 - (1 - math.exp(-0.5)), rel=1e-12)
    assert waveform.pole_share(1.0, 1.0) == pytest.approx(math.exp(-1.0), rel=1e-12)
    assert waveform.pole_share(2.0, 1.0) == pytest.approx(1 - (1 - math.exp(-1.0)) * math.exp(-1.0), rel=1e-12)
    assert waveform.pole_share(-1.0) == 0.0
    # a pole far quicker than the ramp leaves the ramp
    assert waveform.pole_share(0.5, pole=1e-6) == pytest.approx(0.5, abs=1e-5)


def test_pole_time_inverts_the_share():
    for share in (0.01, 0.2, 0.5, 0.8, 0.999):
        assert waveform.pole_share(waveform.pole_time(share)) == pytest.approx(share, abs=1e-12)
    assert waveform.pole_time(0.0) == 0.0
    for share in (1.0, -0.1, 1.5):
        with pytest.raises(waveform.WaveformError):
            waveform.pole_time(share)


def test_shape_spans_one_between_the_slew_thresholds():
    shape = waveform.SHAPE
    assert shape[0] == (0.0, 0.0) and shape[-1][1] == 1.0
    times = [time for time, _ in shape]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert waveform.time_at(shape, 0.8) - waveform.time_at(shape, 0.2) == pytest.approx(1.0, abs=1e-5)
    # a ramp takes half its 20 to 80% time from 50% to 80% and a sixth more to 99%; this edge takes 0.54
    # of it to 80% and 1.74 more to 99%: the pole at half the ramp's duration, by pole_share at t = 1.5
    assert waveform.pole_share(1.5, 0.5) == pytest.approx(1 - 0.5 * math.exp(-1.0) * (1 - math.exp(-2.0)), rel=1e-12)
    assert waveform.time_at(shape, 0.8) - waveform.time_at(shape, 0.5) == pytest.approx(0.5401, abs=1e-3)
    assert waveform.time_at(shape, 0.99) - waveform.time_at(shape, 0.8) == pytest.approx(1.7409, abs=1e-3)
    # the rail at the time the pole comes within 0.1% of it
    assert shape[-1][0] == pytest.approx(waveform.pole_time(0.999) / (waveform.pole_time(0.8) - waveform.pole_time(0.2)),
                                         rel=1e-5)


def test_scaled_takes_the_given_time_between_thresholds():
    edge = waveform.scaled(waveform.SHAPE, 0.2, 0.8, 3e-10)
    assert waveform.time_at(edge, 0.8) - waveform.time_at(edge, 0.2) == pytest.approx(3e-10, rel=1e-12)
    edge = waveform.scaled(waveform.SHAPE, 0.1, 0.9, 3e-10)
    assert waveform.time_at(edge, 0.9) - waveform.time_at(edge, 0.1) == pytest.approx(3e-10, rel=1e-12)


@pytest.mark.parametrize("lower, upper, seconds", [(0.8, 0.2, 1e-10), (0.5, 0.5, 1e-10), (0.2, 0.8, 0.0),
                                                   (0.2, 1.2, 1e-10), (-0.1, 0.8, 1e-10)])
def test_scaled_refuses_garbled_thresholds(lower, upper, seconds):
    with pytest.raises(waveform.WaveformError):
        waveform.scaled(waveform.SHAPE, lower, upper, seconds)


def test_time_at_refuses_a_share_off_the_swing():
    for share in (-0.01, 1.01):
        with pytest.raises(waveform.WaveformError):
            waveform.time_at(waveform.SHAPE, share)


def test_signoff_runs_the_same_shape():
    data = tomllib.loads((ROOT / "signoff" / "lirac.toml").read_text())
    assert [tuple(point) for point in data["models"]["waveform"]] == list(waveform.SHAPE)


class Header:
    time_unit = 1e-9
    slew_derate = 1.0
    slew_lower_rise = slew_lower_fall = 0.2
    slew_upper_rise = slew_upper_fall = 0.8
    input_rise = input_fall = 0.5


class Cell:
    header = Header()

    def shipped_settle(self, pin, slew, load):
        return 1e-9

    def shipped_transitions(self, pin, slew, load):
        return (1e-10, 1e-10)


def crossing(wave, level, falling=False):
    numbers = [float(item) for item in wave.split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 >= level >= v1) if falling else (v0 <= level <= v1):
            if v1 != v0:
                return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level} in {wave}")


def test_transient_edges_take_the_slew_between_thresholds():
    point = Transient(Cell(), ["A"], 0.4, 0.01)
    vdd = 1.2
    rise, fall = point.wave("rise", vdd), point.wave("fall", vdd)
    assert crossing(rise, 0.8 * vdd) - crossing(rise, 0.2 * vdd) == pytest.approx(0.4e-9, rel=1e-6)
    assert crossing(fall, 0.2 * vdd, True) - crossing(fall, 0.8 * vdd, True) == pytest.approx(0.4e-9, rel=1e-6)
    # each edge starts at its rail at t = 0 and ends at the other rail
    assert rise.split()[:2] == ["0", "0"] and rise.split()[-1] == "1.2"
    assert fall.split()[:2] == ["0", "1.2"] and fall.split()[-1] == "0"
    # the delay is measured from the 50% crossing, which comes 0.460 of the slew after the 20% crossing
    assert point.reference_time("rise", Header()) == pytest.approx(crossing(rise, 0.6), rel=1e-9)
    assert point.reference_time("fall", Header()) == pytest.approx(crossing(fall, 0.6, True), rel=1e-9)
    assert crossing(rise, 0.6) - crossing(rise, 0.24) == pytest.approx(0.4599 * 0.4e-9, rel=1e-3)
    # the window holds the whole edge, its tail to the rail too
    assert point.window >= point.duration["rise"] == pytest.approx(4.689 * 0.4e-9, rel=1e-3)

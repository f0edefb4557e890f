"""The driver waveform: the input edge under which every table point is characterised.

OpenSTA hands a cell the slew of its input and nothing more of its edge, so a table holds the delay under
one shape of edge: the one that Liberty's normalized_driver_waveform names, that signoff's [models]
waveform drives, and that the path decks give their input. The shape is a ramp through one RC pole whose
time constant is half the ramp's duration; doc/method.rst, "Driver waveform", gives why and how the pole
was chosen (R45).
"""

import math

# Levels of the swing at which the shape is sampled; the edge is the straight lines between them.
LEVELS = (0.0, 0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1.0)
# The shape reaches its rail at the time the pole has come within this share of it.
LAST_SHARE = 0.999
POLE = 0.5  # time constant over the ramp's duration


class WaveformError(ValueError):
    pass


def pole_share(t, pole=POLE):
    """Share of the swing at time t of a unit ramp (duration 1) through one pole of time constant pole."""
    if t <= 0:
        return 0.0
    if t <= 1.0:
        return t - pole * (1.0 - math.exp(-t / pole))
    return 1.0 - pole * math.exp(-(t - 1.0) / pole) * (1.0 - math.exp(-1.0 / pole))


def pole_time(share, pole=POLE):
    """When the unit ramp through the pole reaches share of the swing, by bisection."""
    if not 0.0 <= share < 1.0:
        raise WaveformError(f"a share of the swing from 0 to below 1, not {share!r}")
    if share == 0.0:
        return 0.0
    low, high = 0.0, 1.0
    while pole_share(high, pole) < share:
        high *= 2.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if pole_share(middle, pole) < share:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def unit_shape(pole=POLE, levels=LEVELS):
    """(time, share) at each level, the time in units of the 20 to 80% time to six digits, as signoff's
    [models] waveform holds them; the last level, the rail, at the time of LAST_SHARE."""
    times = [pole_time(min(level, LAST_SHARE), pole) for level in levels]
    span = times[levels.index(0.8)] - times[levels.index(0.2)]
    return tuple((float(f"{time / span:.6g}"), level) for time, level in zip(times, levels))


SHAPE = unit_shape()


def time_at(shape, share):
    """When shape, the straight lines between its points, reaches share of the swing."""
    for (t0, s0), (t1, s1) in zip(shape, shape[1:]):
        if s0 <= share <= s1 and s1 > s0:
            return t0 + (share - s0) * (t1 - t0) / (s1 - s0)
    raise WaveformError(f"share {share!r} lies outside the shape's swing")


def scaled(shape, lower, upper, seconds):
    """The shape's times scaled so that it takes seconds from share lower to share upper."""
    if not 0.0 <= lower < upper <= 1.0 or not seconds > 0:
        raise WaveformError(f"thresholds {lower!r} to {upper!r} over {seconds!r} s")
    scale = seconds / (time_at(shape, upper) - time_at(shape, lower))
    return tuple((time * scale, share) for time, share in shape)


def volts(edge, start_level, end_level, start=0.0):
    """(time, volts) of an edge from edges(), which leaves start_level at time start for end_level."""
    return [(start + time, start_level + share * (end_level - start_level)) for time, share in edge]


def edges(header, seconds, shape=SHAPE):
    """The rising and the falling edge of shape, each taking seconds between the header's slew thresholds:
    (time, share of the swing) from the starting rail."""
    return {
        "rise": scaled(shape, header.slew_lower_rise, header.slew_upper_rise, seconds),
        "fall": scaled(shape, 1.0 - header.slew_upper_fall, 1.0 - header.slew_lower_fall, seconds),
    }

"""Frequency, amplitude, distortion and linear range"""

import numpy as np
from scipy.interpolate import CubicSpline

from .waves import MeasureError, checked, window

POINTS_PER_CYCLE = 256
HARMONICS = 9
SETTLE_SPAN = 10
SETTLE_PCT = 0.5


def rising_crossings(scale, values, level=None, hysteresis=0.2):
    """Times at which the signal rises through level, by linear interpolation.

    The signal must fall below level - hysteresis * amplitude between two crossings, so ripple
    near the level counts once. level defaults to the middle of the signal's range.
    """
    scale, values = checked(scale, values)
    top, bottom = float(np.max(values)), float(np.min(values))
    half = (top - bottom) / 2
    if half <= 0:
        raise MeasureError("the signal is flat")
    level = (top + bottom) / 2 if level is None else level
    low, high = level - hysteresis * half, level + hysteresis * half

    # Track the hysteresis state
    state = np.where(values < low, -1, np.where(values > high, 1, 0))
    marked = np.flatnonzero(state)
    if len(marked) < 2:
        return np.array([])
    filled = state[marked]
    rises = marked[1:][(filled[:-1] == -1) & (filled[1:] == 1)]

    # Find the last level crossing before each rise
    through = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    times = []
    for end in rises:
        place = np.searchsorted(through, end, side="left") - 1
        if place < 0:
            continue
        index = through[place]
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        times.append(scale[index] + fraction * (scale[index + 1] - scale[index]))
    return np.array(times)


def _cycles(scale, values, cycles=None, start=None, stop=None):
    """Rising crossings that bound the last `cycles` whole cycles of the window (all of them if None)."""
    scale, values = window(scale, values, start, stop)
    if len(scale) < 8:
        raise MeasureError("the window holds too few samples")
    middle = _middle(values)
    crossings = rising_crossings(scale, values, middle)
    if len(crossings) < 3:
        raise MeasureError(f"{max(len(crossings) - 1, 0)} whole cycles in the window, at least 2 are needed")
    if cycles is not None:
        if len(crossings) < cycles + 1:
            raise MeasureError(f"{len(crossings) - 1} whole cycles in the window, {cycles} are needed")
        crossings = crossings[-(cycles + 1):]
    return scale, values, crossings


def _middle(values):
    return (float(np.max(values)) + float(np.min(values))) / 2


def frequency(scale, values, cycles=None, start=None, stop=None):
    """Mean frequency over the last whole cycles of the window, from rising crossings."""
    _, _, crossings = _cycles(scale, values, cycles, start, stop)
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def _spectrum(scale, values, first, last, count):
    """FFT of `count` whole cycles between two crossings, resampled to a uniform grid."""
    grid = np.linspace(first, last, count * POINTS_PER_CYCLE, endpoint=False)
    spline = CubicSpline(scale, values)
    return np.fft.rfft(spline(grid)) / len(grid)


def harmonics(scale, values, cycles=None, start=None, stop=None):
    """(frequency, [amplitudes of harmonics 1 to HARMONICS], phase of the fundamental in degrees)."""
    scale, values, crossings = _cycles(scale, values, cycles, start, stop)
    count = len(crossings) - 1
    spectrum = _spectrum(scale, values, crossings[0], crossings[-1], count)
    bins = [count * order for order in range(1, HARMONICS + 1)]
    amplitudes = [2 * abs(spectrum[index]) for index in bins]
    phase = float(np.degrees(np.angle(spectrum[count])))
    return count / (crossings[-1] - crossings[0]), amplitudes, phase


def thd(scale, values, cycles=None, start=None, stop=None):
    """Total harmonic distortion in dBc, harmonics 2 to HARMONICS."""
    _, amplitudes, _ = harmonics(scale, values, cycles, start, stop)
    fundamental, rest = amplitudes[0], amplitudes[1:]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(np.sqrt(np.sum(np.square(rest))) / fundamental))


def amplitude(scale, values, cycles=None, start=None, stop=None):
    """Peak amplitude, half the peak-to-peak swing, averaged over the whole cycles of the window."""
    scale, values, crossings = _cycles(scale, values, cycles, start, stop)
    swings = [_half_swing(scale, values, first, last) for first, last in zip(crossings[:-1], crossings[1:])]
    return float(np.mean(swings))


def _half_swing(scale, values, first, last):
    grid = np.linspace(first, last, POINTS_PER_CYCLE)
    cycle = np.interp(grid, scale, values)
    return (float(np.max(cycle)) - float(np.min(cycle))) / 2


def envelope_at(scale, values, when, start=None):
    """Half the peak-to-peak swing of the whole cycle that holds the time `when`, counting cycles from start.

    The hysteresis is small, so a cycle still counts after the envelope has fallen to a tenth.
    """
    scale, values = window(scale, values, start, None)
    crossings = rising_crossings(scale, values, _middle(values), hysteresis=0.05)
    place = np.searchsorted(crossings, when)
    if place == 0 or place == len(crossings):
        raise MeasureError(f"no whole cycle holds {when:g}")
    return _half_swing(scale, values, crossings[place - 1], crossings[place])


def _fundamentals(scale, reference, other, cycles, start, stop):
    """Complex fundamentals of the reference and of another signal over the reference's whole cycles."""
    scale_in, values, crossings = _cycles(scale, reference, cycles, start, stop)
    count = len(crossings) - 1
    _, other = window(scale, other, start, stop)
    return [_spectrum(scale_in, signal, crossings[0], crossings[-1], count)[count] for signal in (values, other)]


def fundamental_amplitude(scale, reference, values, cycles=None, start=None, stop=None):
    """Peak amplitude of the fundamental of values, over the whole cycles of the reference."""
    return float(2 * abs(_fundamentals(scale, reference, values, cycles, start, stop)[1]))


def cycle_mean(scale, reference, values, cycles=None, start=None, stop=None):
    """Mean of values over the whole cycles of the reference."""
    scale_in, _, crossings = _cycles(scale, reference, cycles, start, stop)
    _, values = window(scale, values, start, stop)
    grid = np.linspace(crossings[0], crossings[-1], (len(crossings) - 1) * POINTS_PER_CYCLE + 1)
    return float(np.trapezoid(np.interp(grid, scale_in, values), grid) / (crossings[-1] - crossings[0]))


def quadrature_phase(scale, first, second, cycles=None, start=None, stop=None):
    """Phase of the second signal's fundamental against the first one's, in degrees, positive when the second leads."""
    one, two = _fundamentals(scale, first, second, cycles, start, stop)
    if abs(two) < 1e-3 * abs(one):
        raise MeasureError("the second signal has no fundamental")
    return float((np.degrees(np.angle(two) - np.angle(one)) + 180) % 360 - 180)


def quadrature_error(scale, first, second, cycles=None, start=None, stop=None):
    """How far the fundamentals of two signals are from 90 degrees apart, in degrees, over the first one's cycles."""
    return abs(abs(quadrature_phase(scale, first, second, cycles, start, stop)) - 90)


def harmonic_levels(scale, values, orders, cycles=None, start=None, stop=None):
    """Amplitudes of the given harmonics in dBc."""
    _, amplitudes, _ = harmonics(scale, values, cycles, start, stop)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return [float(20 * np.log10(max(amplitudes[order - 1], 1e-12) / amplitudes[0])) for order in orders]


def envelope_trend(swings, span=SETTLE_SPAN, tolerance=SETTLE_PCT):
    """("settled", "growing" or "decaying", change in percent) of per-cycle amplitudes over `span` cycles.

    The change compares the mean of the last five cycles with that of the five cycles `span` before
    them, and the envelope has settled when it lies within `tolerance` percent.
    """
    _, swings = checked(np.arange(len(swings)), swings)
    if len(swings) < span + 5:
        raise MeasureError(f"{len(swings)} cycles, at least {span + 5} are needed to judge the envelope")
    if np.any(swings <= 0):
        raise MeasureError("a cycle has no swing")
    change = 100 * float(np.mean(swings[-5:]) / np.mean(swings[-span - 5:-span]) - 1)
    if change >= tolerance:
        return "growing", change
    if change <= -tolerance:
        return "decaying", change
    return "settled", change


def cycle_swings(scale, values, start=None):
    """(rising crossings, half swing of each whole cycle between them) after start.

    Cycles are counted about the mean of the later half, because the first swing after the
    preset can be large and lopsided while the ring settles about an offset mean.
    """
    scale, values = window(scale, values, start, None)
    if len(scale) < 8:
        raise MeasureError("the window holds too few samples")
    late = values[len(values) // 2:]
    if np.max(values) <= np.min(values):
        return np.array([]), np.array([])
    crossings = rising_crossings(scale, values, level=float(np.mean(late)), hysteresis=0.05)
    swings = [_half_swing(scale, values, first, last) for first, last in zip(crossings[:-1], crossings[1:])]
    return crossings, np.array(swings)


def settled_cycle(swings, most, span=SETTLE_SPAN, tolerance=SETTLE_PCT):
    """The count of cycles after which the envelope has first changed by under `tolerance` percent over `span` cycles.

    The envelope must settle within the first `most` cycles, or the run fails.
    """
    _, swings = checked(np.arange(len(swings)), swings)
    if np.any(swings <= 0):
        raise MeasureError("a cycle has no swing")
    judged = min(len(swings), most)
    change = float("nan")
    for end in range(span + 5, judged + 1):
        state, change = envelope_trend(swings[:end], span, tolerance)
        if state == "settled":
            return end
    raise MeasureError(f"the envelope does not settle within {judged} cycles ({change:+.2f}% over ten cycles at the last)")


def settled_level(swings, block=5):
    """The level that a geometrically settling envelope approaches, from the means of its last three blocks of cycles.

    A ring that moves the wrong way, or hardly at all, keeps the mean of its last block, and the
    step beyond that block is held within 30% of it.
    """
    _, swings = checked(np.arange(len(swings)), swings)
    if len(swings) < 3 * block:
        return float(np.mean(swings[-block:]))
    count = len(swings)
    first, second, third = (float(np.mean(swings[count - (3 - index) * block:count - (2 - index) * block])) for index in range(3))
    early, late = second - first, third - second
    if early == 0 or not 0 < late / early < 0.9:
        return third
    ratio = late / early
    return float(np.clip(third + late * ratio / (1 - ratio), 0.7 * third, 1.3 * third))


def linear_range(inputs, outputs, drop=0.1):
    """(range, (negative side, positive side)): the input at which the slope falls by `drop` from its value at zero.

    The range is the smaller of the two sides, as magnitudes.
    """
    inputs, outputs = checked(inputs, outputs, ordered=False)
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if len(inputs) < 8 or np.any(np.diff(inputs) <= 0):
        raise MeasureError("the sweep needs at least 8 distinct inputs")
    if not inputs[0] < 0 < inputs[-1]:
        raise MeasureError("the sweep must run through zero")
    slope = np.gradient(outputs, inputs)
    centre = float(np.interp(0.0, inputs, slope))
    if centre == 0:
        raise MeasureError("the slope at zero is zero")
    ratio = slope / centre
    sides = []
    for direction in (-1, 1):
        side = inputs * direction >= 0
        reach, share = np.abs(inputs[side]), ratio[side]
        order = np.argsort(reach)
        reach, share = reach[order], share[order]
        below = np.flatnonzero(share < 1 - drop)
        if len(below) == 0 or below[0] == 0:
            raise MeasureError(f"the slope does not fall by {drop:.0%} within the sweep on the {'negative' if direction < 0 else 'positive'} side")
        index = below[0]
        fraction = (share[index - 1] - (1 - drop)) / (share[index - 1] - share[index])
        sides.append(float(reach[index - 1] + fraction * (reach[index] - reach[index - 1])))
    return min(sides), tuple(sides)

"""Waveform measurements."""

from dataclasses import dataclass

import numpy as np


class MeasurementError(ValueError):
    pass


def _record(t, *signals, minimum=3):
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(signal) for signal in signals]
    if t.ndim != 1 or len(t) < minimum:
        raise MeasurementError(f"record of {t.size} points, at least {minimum} needed")
    for array in arrays:
        if array.shape != t.shape:
            raise MeasurementError("signal and time lengths differ")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("signal holds a non-finite value")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasurementError("time is not increasing")
    return (t, *arrays)


def value_at(t, v, when):
    t, v = _record(t, v, minimum=2)
    when = np.asarray(when, dtype=float)
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise MeasurementError("read time outside the record")
    return np.interp(when, t, v)


def crossings(t, v, level, rising):
    """Times at which v crosses level, upward or downward."""
    t, v = _record(t, v, minimum=2)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _logic_level(x, name):
    low, high = np.min(x), np.max(x)
    if high - low < 0.1:
        raise MeasurementError(f"{name} never switches")
    return (low + high) / 2


# Distortion

def thd_dbc(t, v, f0, harmonics=10, periods=None, points=1024):
    """Harmonics 2..harmonics against the fundamental, in dBc.

    Whole periods ending at the record end are resampled onto a uniform
    grid of points per period, so every harmonic falls on its own bin.
    """
    t, v = _record(t, v)
    if f0 <= 0 or harmonics < 2:
        raise MeasurementError("need a positive frequency and at least the second harmonic")
    period = 1.0 / f0
    available = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    periods = available if periods is None else periods
    if periods < 1 or periods > available:
        raise MeasurementError(f"{periods} periods asked, {available} whole periods recorded")
    if harmonics >= points / 2:
        raise MeasurementError("too few points per period for the harmonics asked")

    # resample the last whole periods
    start = t[-1] - periods * period
    inside = (t >= start - 1e-12 * period)
    if np.max(np.diff(t[inside])) > period / 100:
        raise MeasurementError("record too coarse for a distortion figure (step above 1% of a period)")
    grid = start + np.arange(periods * points) * (period / points)
    samples = np.interp(grid, t, v)

    # read harmonic bins
    spectrum = np.abs(np.fft.rfft(samples)) / len(samples)
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    bins = periods * np.arange(2, harmonics + 1)
    return 10 * np.log10(np.sum(spectrum[bins] ** 2) / fundamental**2)


# Acquisition and wake

@dataclass(frozen=True)
class Acquisition:
    """One input step and the hold node against its settled value."""

    begin: float
    start: float
    final: float
    hold: float
    tracked_error: float
    held_error: float


def acquisition(t, vin, vhold, sample, settled, min_step=2.3, delay=20e-9, tolerance=0.1):
    """Tracked error at the hold command and held error delay later.

    The record holds one input step of at least min_step, taken from an
    operating point, and the first falling edge of sample after it is the
    hold command. settled is the hold node's operating point at the final
    input with the switch closed, repeated on every row.
    """
    t, vin, vhold, sample, settled = _record(t, vin, vhold, sample, settled)
    if np.ptp(settled) != 0:
        raise MeasurementError("settled value changes within the record")
    settled = settled[0]

    # find the one step
    moves = input_moves(t, vin)
    if len(moves) != 1:
        raise MeasurementError(f"{len(moves)} input moves in the record, one expected")
    [(begin, _, start, final)] = moves
    if abs(final - start) < min_step:
        raise MeasurementError(f"input step of {final - start:+.3f} V, at least {min_step} V expected")
    if abs(settled - final) > tolerance:
        raise MeasurementError(f"settled hold node at {settled:.3f} V does not follow the input at {final:.3f} V")

    # find the hold command after it
    threshold = _logic_level(sample, "sample")
    falls = crossings(t, sample, threshold, rising=False)
    if np.any(falls < begin):
        raise MeasurementError(f"hold before the step at {begin * 1e9:.1f} ns")
    if len(falls) == 0:
        raise MeasurementError(f"no hold after the step at {begin * 1e9:.1f} ns")
    hold = falls[0]
    tracked, held = value_at(t, vhold, [hold, hold + delay]) - settled
    return Acquisition(begin, start, final, hold, float(tracked), float(held))


def input_moves(t, vin, still=1e-6, gap=5e-9, least=0.01):
    """Edges of a piecewise-constant input as (begin, end, before, after).

    Changes closer than gap are merged, and net moves below least (kickback
    on a driven node) are dropped.
    """
    changing = np.nonzero(np.abs(np.diff(vin)) > still)[0]
    moves = []
    for index in changing:
        if moves and t[index] - moves[-1][1] <= gap:
            moves[-1][1] = t[index + 1]
            moves[-1][3] = index + 1
        else:
            moves.append([t[index], t[index + 1], index, index + 1])
    return [
        (begin, end, vin[first], vin[last])
        for begin, end, first, last in moves
        if abs(vin[last] - vin[first]) >= least
    ]


def settle_time(t, v, t0, band, final=None, steady=None):
    """Time after t0 until v stays within band of its final value.

    final defaults to the last value of the record. The record must end
    within the band and stay there for at least steady (default a tenth
    of the record after t0).
    """
    t, v = _record(t, v)
    if band <= 0:
        raise MeasurementError("band must be positive")
    if not t[0] <= t0 < t[-1]:
        raise MeasurementError("start outside the record")
    after = t >= t0
    times = np.concatenate(([t0], t[after]))
    values = np.concatenate(([np.interp(t0, t, v)], v[after]))
    final = values[-1] if final is None else final
    steady = 0.1 * (t[-1] - t0) if steady is None else steady
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasurementError("record ends outside the band")
    if not np.any(outside):
        return 0.0

    # interpolate the last exit from the band
    last = np.nonzero(outside)[0][-1]
    edge = final + np.sign(values[last] - final) * band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    if t[-1] - settled < steady:
        raise MeasurementError(f"not seen to settle: within the band only for the last {(t[-1] - settled) * 1e9:.1f} ns")
    return settled - t0


def wake_times(t, vin, vhold, pd, band, settled, tolerance=0.1):
    """Settling time after each power-down release.

    settled holds the hold node's operating point at each release's input,
    in the order of the releases. The segment of a release runs to the next
    power-down entry or the end of the record. A release whose segment ends
    outside the band gets the segment's length, a lower bound.
    """
    t, vin, vhold, pd = _record(t, vin, vhold, pd)
    threshold = _logic_level(pd, "pd")
    releases = crossings(t, pd, threshold, rising=False)
    entries = crossings(t, pd, threshold, rising=True)
    if len(releases) == 0:
        raise MeasurementError("pd is never released")
    if len(settled) != len(releases):
        raise MeasurementError(f"{len(releases)} releases, {len(settled)} settled values")
    times = []
    for release, final in zip(releases, settled):
        later = entries[entries > release]

        # take the points from just before the release to just before the next entry
        first = np.searchsorted(t, release, side="right") - 1
        last = np.searchsorted(t, later[0], side="left") - 1 if len(later) else len(t) - 1
        if last - first < 3:
            raise MeasurementError(f"segment after {release * 1e9:.1f} ns too short")
        if not np.isfinite(final) or abs(final - vin[last]) > tolerance:
            raise MeasurementError(f"settled value {final:.3f} V does not follow the input after the release at {release * 1e9:.1f} ns")
        if abs(vhold[last] - final) > band:
            times.append(t[last] - release)
            continue
        segment = slice(first, last + 1)
        times.append(settle_time(t[segment], vhold[segment], release, band, final))
    return times


# Power

def supply_powers(t, supplies, period=200e-9):
    """Mean of v*i for each (voltage, current) pair over the whole periods
    that end at the record end, current delivered by the source."""
    if not supplies:
        raise MeasurementError("no supplies given")
    return [_window_mean(t, np.asarray(voltage) * np.asarray(current), period) for voltage, current in supplies]


def mean_power(t, supplies, period=200e-9):
    """Total of supply_powers, which must be positive."""
    total = sum(supply_powers(t, supplies, period))
    if total <= 0:
        raise MeasurementError(f"supplies absorb power ({total:.3g} W): current sign swapped")
    return total


def _window_mean(t, x, length, count=None):
    """Mean of x over count windows of length ending at the record end,
    or over as many whole windows as the record holds."""
    t, x = _record(t, x)
    available = int(np.floor((t[-1] - t[0]) / length * (1 + 1e-9)))
    count = available if count is None else count
    if count < 1 or count > available:
        raise MeasurementError(f"record shorter than {length * 1e9:.0f} ns")
    start = t[-1] - count * length
    inside = t > start
    times = np.concatenate(([start], t[inside]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside]))
    return np.trapezoid(values, times) / (count * length)


def mean_current(t, currents, window=1e-6):
    """Mean of the summed currents over the last window."""
    t = np.asarray(t, dtype=float)
    if not currents:
        raise MeasurementError("no currents given")
    total = sum(np.asarray(current, dtype=float) for current in currents)
    mean = _window_mean(t, total, window, count=1)
    if mean < 0:
        raise MeasurementError(f"supplies absorb current ({mean:.3g} A): current sign swapped")
    return mean


# Loop gain

def loop_gain(vx, vy, ix, iy):
    """Loop gain by voltage and current injection (Tian, Middlebrook).

    vx and vy are the node voltages on the amplifier-input side and the
    return side of the series source in the voltage run. ix and iy are the
    currents in the broken wire on the same two sides in the current run,
    both counted from the return side toward the amplifier input. A
    negative-feedback loop gives a positive real value at low frequency.
    """
    arrays = [np.asarray(array, dtype=complex) for array in (vx, vy, ix, iy)]
    if any(array.shape != arrays[0].shape or array.ndim != 1 for array in arrays):
        raise MeasurementError("injection vectors differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("injection vectors hold a non-finite value")
    vx, vy, ix, iy = arrays
    if np.any(vx == 0) or np.any(ix == 0):
        raise MeasurementError("zero injection response")
    gain_v = -vy / vx
    gain_i = -iy / ix
    return (gain_v * gain_i - 1) / (gain_v + gain_i + 2)


def crossover(f, gain):
    """Unity-gain frequency (log interpolation) and phase margin in degrees."""
    f, gain = _record(f, np.asarray(gain, dtype=complex))
    if np.any(f <= 0):
        raise MeasurementError("frequencies must be positive")
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    # below the UGF a negative-feedback loop lags by 0 to 180 deg; a flipped
    # sign or swapped injection sides lead instead
    if not -np.pi < phase[0] < 0:
        raise MeasurementError("loop gain does not lag by 0 to 180 deg at the lowest frequency: sign or injection sides swapped")
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasurementError("loop gain never falls to one")
    index = below[0]
    log_f = np.log(f[index - 1 : index + 1])
    log_m = np.log(magnitude[index - 1 : index + 1])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    ugf = np.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return ugf, 180 + np.degrees(phase_at)


def middle_spread(positions, values):
    """Largest deviation in % of values from the value at the middle of
    the range of positions, and that middle value."""
    positions = np.asarray(positions, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(positions) < 2 or values.shape != positions.shape:
        raise MeasurementError("need a value for each of two or more positions")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("non-finite or non-positive value")
    order = np.argsort(positions)
    if np.any(np.diff(positions[order]) <= 0):
        raise MeasurementError("positions repeat")
    middle = (positions.min() + positions.max()) / 2
    value_middle = np.interp(middle, positions[order], values[order])
    return np.max(np.abs(values / value_middle - 1)) * 100, value_middle


def ugf_spread(common_modes, ugfs, margins):
    """Largest UGF deviation in % from the value at the middle of the
    common-mode range, smallest phase margin, and that middle UGF."""
    margins = np.asarray(margins, dtype=float)
    if margins.shape != np.shape(common_modes) or not np.all(np.isfinite(margins)):
        raise MeasurementError("need a finite margin for each common mode")
    deviation, ugf_middle = middle_spread(common_modes, ugfs)
    return deviation, np.min(margins), ugf_middle


def held_values(t, vhold, reads):
    """Hold-node error at each (time, expected level)."""
    if len(reads) == 0:
        raise MeasurementError("no read times")
    times = np.array([time for time, _ in reads], dtype=float)
    levels = np.array([level for _, level in reads], dtype=float)
    return value_at(t, vhold, times) - levels


def half_point(positions, values):
    """Position where values first fall to half of their value at the first position.

    The values must start positive and fall through half; the crossing is
    interpolated between the two samples around it.
    """
    x, y = _record(positions, values)
    start = y[0]
    if not start > 0:
        raise MeasurementError("half point: the first value is not positive")
    below = np.nonzero(y <= start / 2)[0]
    if below.size == 0:
        raise MeasurementError("half point: the values never fall to half")
    index = below[0]
    return float(np.interp(start / 2, [y[index], y[index - 1]], [x[index], x[index - 1]]))

"""Measurement functions on signals with known answers."""

import math

import numpy as np
import pytest
from scipy import integrate, optimize

from lomrail import measure
from lomrail.measure import MeasurementError


def uneven_time(stop, points, seed=1):
    # jittered steps, as a simulator's adaptive timestep gives
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * stop / t[-1]


# Distortion

def test_thd_pure_sine_is_clean():
    print("thd: pure sine")
    t = uneven_time(20e-6, 40000)
    v = 1.5 + 1.3 * np.sin(2 * np.pi * 100e3 * t)
    assert measure.thd_dbc(t, v, 100e3) < -100


def test_thd_known_harmonics():
    print("thd: second and third harmonics of 1 mV and 0.3 mV")
    t = uneven_time(20e-6, 40000)
    phase = 2 * np.pi * 100e3 * t
    v = np.sin(phase) + 1e-3 * np.sin(2 * phase + 0.4) + 3e-4 * np.cos(3 * phase)
    expected = 10 * math.log10(1e-6 + 9e-8)
    assert measure.thd_dbc(t, v, 100e3) == pytest.approx(expected, abs=0.01)


def test_thd_uses_whole_periods_at_the_end():
    print("thd: a distorted start is left out")
    t = uneven_time(25e-6, 50000)
    phase = 2 * np.pi * 100e3 * t
    v = np.sin(phase) + 1e-3 * np.sin(3 * phase)
    v[t < 4e-6] += 0.2
    assert measure.thd_dbc(t, v, 100e3, periods=2) == pytest.approx(-60.0, abs=0.01)


def offset_step_thd(step, level, amplitude=1.3, harmonics=10):
    """Direct Fourier integral of a sine whose error is 0 below level and
    step above it."""
    theta_on = math.asin(level / amplitude)
    points = sorted(theta % (2 * math.pi) for theta in (theta_on, math.pi - theta_on))

    def signal(theta):
        wave = amplitude * math.sin(theta)
        return wave + (step if wave > level else 0.0)

    def harmonic(k):
        real = integrate.quad(lambda x: signal(x) * math.cos(k * x), 0, 2 * math.pi, points=points, limit=200)[0]
        imag = integrate.quad(lambda x: signal(x) * math.sin(k * x), 0, 2 * math.pi, points=points, limit=200)[0]
        return math.hypot(real, imag) / math.pi

    fundamental = harmonic(1)
    power = sum(harmonic(k) ** 2 for k in range(2, harmonics + 1))
    return 10 * math.log10(power / fundamental**2)


@pytest.mark.parametrize("level", [-0.6, 0.2])
def test_thd_offset_step_between_pairs(level):
    # A 2.6 Vpp sine whose offset steps where it crosses the pair
    # transition, checked against direct Fourier integrals.
    print(f"thd: offset steps of 2, 5 and 10 mV at {level:+.1f} V from the centre")
    frequency = 100e3
    t = uneven_time(2 / frequency, 400000)
    x = 1.3 * np.sin(2 * np.pi * frequency * t)
    results = []
    for step in (2e-3, 5e-3, 10e-3):
        v = 1.5 + x + np.where(x > level, step, 0.0)
        value = measure.thd_dbc(t, v, frequency, harmonics=10, points=8192)
        expected = offset_step_thd(step, level)
        print(f"  {step * 1e3:.0f} mV: {value:.2f} dBc, integral {expected:.2f} dBc")
        assert value == pytest.approx(expected, abs=0.1)
        results.append(value)
    assert results[0] < results[1] < results[2]
    assert results[2] > -60 > results[0]


def test_thd_abrupt_step_at_mid_scale():
    # An 8 mV step at the centre adds a square wave: odd harmonics of
    # 2d/(pi k), and 2d/pi to the fundamental.
    print("thd: 8 mV step at mid-scale against the square-wave series")
    step = 8e-3
    frequency = 100e3
    t = uneven_time(1 / frequency, 400000)
    x = 1.3 * np.sin(2 * np.pi * frequency * t)
    v = 1.5 + x + np.where(x > 0, step, 0.0)
    harmonics = [2 * step / (math.pi * k) for k in (3, 5, 7, 9)]
    fundamental = 1.3 + 2 * step / math.pi
    expected = 10 * math.log10(sum(h**2 for h in harmonics) / fundamental**2)
    assert measure.thd_dbc(t, v, frequency, points=8192) == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(-55.5, abs=0.1)


def test_thd_rejects_bad_records():
    print("thd: short, coarse, non-finite and reversed records")
    t = uneven_time(20e-6, 4000)
    v = np.sin(2 * np.pi * 100e3 * t)
    with pytest.raises(MeasurementError):
        measure.thd_dbc(t[t < 9e-6], v[t < 9e-6], 100e3)
    with pytest.raises(MeasurementError):
        measure.thd_dbc(t, v, 100e3, periods=3)
    coarse = np.linspace(0, 20e-6, 100)
    with pytest.raises(MeasurementError):
        measure.thd_dbc(coarse, np.sin(2 * np.pi * 100e3 * coarse), 100e3)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.thd_dbc(t, broken, 100e3)
    with pytest.raises(MeasurementError):
        measure.thd_dbc(t[::-1], v, 100e3)
    with pytest.raises(MeasurementError):
        measure.thd_dbc(t, v[:-1], 100e3)


# Acquisition

def acquire_record(start, final, pedestal, offset=0.0, tau=12.5e-9, droop=0.0, step_at=5e-9, hold_at=105e-9, stop=127e-9):
    """One input step from an operating point. The hold node settles to
    final + offset with time constant tau, takes the pedestal over 0.5 ns
    once the switch opens, then droops at a known slope."""
    t = np.arange(0, stop, 0.1e-9)
    vin = start + (final - start) * np.clip((t - step_at) / 1e-9, 0, 1)
    settled = final + offset
    tracked = settled + (start - settled) * np.exp(-np.maximum(t - step_at, 0) / tau)
    at_hold = settled + (start - settled) * np.exp(-(hold_at - step_at) / tau)
    after = np.maximum(t - hold_at, 0)
    held = at_hold + pedestal * np.minimum(after / 0.5e-9, 1) + droop * after
    vhold = np.where(t <= hold_at, tracked, held)
    sample = np.interp(t, [0, hold_at - 0.1e-9, hold_at + 0.1e-9, stop], [1.2, 1.2, 0.0, 0.0])
    return t, vin, vhold, sample, np.full_like(t, settled)


@pytest.mark.parametrize("start, final", [(0.1, 2.5), (2.5, 0.1), (2.85, 0.45)])
def test_acquisition_of_a_known_step(start, final):
    print(f"acquire: {start} V to {final} V, 100 ns of settling at 12.5 ns, pedestal -1.3 mV")
    t, vin, vhold, sample, settled = acquire_record(start, final, -1.3e-3, offset=2.1e-3)
    result = measure.acquisition(t, vin, vhold, sample, settled)
    tracked = (start - final - 2.1e-3) * math.exp(-100 / 12.5)
    assert (result.start, result.final) == pytest.approx((start, final))
    assert result.hold - result.begin == pytest.approx(100e-9, abs=0.2e-9)
    assert result.tracked_error == pytest.approx(tracked, abs=1e-7)
    assert result.held_error == pytest.approx(tracked - 1.3e-3, abs=1e-7)
    assert abs(result.tracked_error) == pytest.approx(0.805e-3, rel=0.01)


def test_held_value_read_20ns_after_the_hold_command():
    print("acquire: a drooping hold node read 20 ns after the falling edge")
    t, vin, vhold, sample, settled = acquire_record(0.1, 2.5, 0.4e-3, droop=-50e3)
    result = measure.acquisition(t, vin, vhold, sample, settled)
    assert result.held_error - result.tracked_error == pytest.approx(0.4e-3 - 50e3 * 20e-9, abs=2e-7)


def test_acquisition_rejects_bad_records():
    print("acquire: no step, small step, two steps, no hold, short record, moving settled value, dead hold node")
    t, vin, vhold, sample, settled = acquire_record(0.1, 2.5, 1e-3)
    measure.acquisition(t, vin, vhold, sample, settled)
    bad = [
        (t, np.full_like(vin, 0.1), vhold, sample, settled),
        (t, 0.1 + (vin - 0.1) / 2, vhold, sample, settled),
        (t, np.where(t > 60e-9, 0.1, vin), vhold, sample, settled),
        (t, vin, vhold, np.full_like(sample, 1.2), settled),
        (t, vin, vhold, np.interp(t, [0, 2e-9, 3e-9, 127e-9], [1.2, 1.2, 0, 0]), settled),
        (t[t < 115e-9], vin[t < 115e-9], vhold[t < 115e-9], sample[t < 115e-9], settled[t < 115e-9]),
        (t, vin, vhold, sample, settled + 1e-6 * t / t[-1]),
        (t, vin, vhold, sample, np.full_like(settled, 0.1)),
        (t, vin, np.where(t > 50e-9, np.nan, vhold), sample, settled),
    ]
    for record in bad:
        with pytest.raises(MeasurementError):
            measure.acquisition(*record)


def test_settle_time_of_an_exponential():
    print("settle: 2.4 V exponential into a 4.8 mV band")
    tau = 30e-9
    t = np.linspace(0, 1e-6, 20001)
    v = 2.5 - 2.4 * np.exp(-np.maximum(t - 100e-9, 0) / tau)
    expected = tau * math.log(2.4 / 4.8e-3)
    assert measure.settle_time(t, v, 100e-9, 4.8e-3, final=2.5) == pytest.approx(expected, rel=1e-3)
    falling = 5.0 - v
    assert measure.settle_time(t, falling, 100e-9, 4.8e-3, final=2.5) == pytest.approx(expected, rel=1e-3)


def test_settle_time_rejects_unsettled_records():
    print("settle: still moving at the end, or ending outside the band")
    t = np.linspace(0, 1e-6, 1001)
    ramp = t * 1e6
    with pytest.raises(MeasurementError):
        measure.settle_time(t, ramp, 0.0, 4.8e-3)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, np.full_like(t, 1.0), 0.0, 4.8e-3, final=1.01)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, np.full_like(t, 1.0), 2e-6, 4.8e-3)


def wake_record(settle_taus, levels, segment=1.5e-6, offset=0.0):
    """Power-down released at the start of each segment, the hold node
    settling from the far end with its own time constant onto the level
    plus offset."""
    t = np.arange(0, segment * len(levels), 0.5e-9)
    pd = np.zeros_like(t)
    vin = np.zeros_like(t)
    vhold = np.zeros_like(t)
    for number, (tau, level) in enumerate(zip(settle_taus, levels)):
        start = number * segment
        inside = (t >= start) & (t < start + segment)
        far = 3.2 if level < 1.6 else 0.1
        asleep = inside & (t < start + 0.3e-6)
        awake = inside & (t >= start + 0.3e-6)
        pd[asleep] = 1.2
        vin[inside] = level
        vhold[asleep] = far
        final = level + offset
        vhold[awake] = final + (far - final) * np.exp(-(t[awake] - start - 0.3e-6) / tau)
    return t, vin, vhold, pd


@pytest.mark.parametrize("taus", [(50e-9, 90e-9, 40e-9), (90e-9, 40e-9, 50e-9)])
def test_wake_times_in_either_order(taus):
    print(f"wake: time constants {[round(tau * 1e9) for tau in taus]} ns")
    levels = (0.1, 1.65, 3.2)
    t, vin, vhold, pd = wake_record(taus, levels)
    times = measure.wake_times(t, vin, vhold, pd, 4.8e-3, levels)
    expected = [tau * math.log(3.1 / 4.8e-3) if level != 1.65 else tau * math.log(1.55 / 4.8e-3) for tau, level in zip(taus, levels)]
    assert times == pytest.approx(expected, rel=2e-3)
    assert max(times) == pytest.approx(max(expected), rel=2e-3)


def test_wake_counts_from_the_settled_value():
    # The record settles 4 mV above the input, and a settled value taken at
    # the input puts the band edge 0.8 mV away instead of 4.8 mV.
    print("wake: settled value given, not read from the record's end")
    tau = 60e-9
    t, vin, vhold, pd = wake_record((tau,), (0.1,), offset=4e-3)
    [own] = measure.wake_times(t, vin, vhold, pd, 4.8e-3, [0.104])
    [against_input] = measure.wake_times(t, vin, vhold, pd, 4.8e-3, [0.1])
    assert own == pytest.approx(tau * math.log(3.096 / 4.8e-3), rel=2e-3)
    assert against_input == pytest.approx(tau * math.log(3.096 / 0.8e-3), rel=2e-3)


def test_wake_gives_the_window_when_never_settled():
    print("wake: a release still outside the band at the end of its segment")
    t, vin, vhold, pd = wake_record((40e-9, 40e-9), (0.1, 3.2))
    times = measure.wake_times(t, vin, vhold, pd, 4.8e-3, [0.1, 3.21])
    assert times[0] == pytest.approx(40e-9 * math.log(3.1 / 4.8e-3), rel=2e-3)
    assert times[1] == pytest.approx(1.2e-6, abs=1e-9)


def test_wake_rejects_a_dead_sampler():
    print("wake: hold node stuck at the far end, or settled values that do not fit")
    t, vin, vhold, pd = wake_record((50e-9, 50e-9), (0.1, 3.2))
    stuck = np.where(vin < 1.6, 3.2, 0.1)
    assert measure.wake_times(t, vin, stuck, pd, 4.8e-3, [0.1, 3.2]) == pytest.approx([1.2e-6, 1.2e-6], abs=1e-9)
    with pytest.raises(MeasurementError):
        measure.wake_times(t, vin, vhold, np.zeros_like(pd), 4.8e-3, [0.1, 3.2])
    with pytest.raises(MeasurementError):
        measure.wake_times(t, vin, vhold, pd, 4.8e-3, [0.1])
    with pytest.raises(MeasurementError):
        measure.wake_times(t, vin, vhold, pd, 4.8e-3, [3.2, 0.1])
    with pytest.raises(MeasurementError):
        measure.wake_times(t, vin, vhold, pd, 4.8e-3, [0.1, float("nan")])


# Power

def test_power_over_whole_periods():
    print("power: 5 MHz ripple averages out over whole periods")
    t = np.linspace(0, 1.05e-6, 10501)
    voltage = np.full_like(t, 3.3)
    current = 600e-6 + 400e-6 * np.sin(2 * np.pi * 5e6 * t)
    current[t < 0.05e-6] = 0.1
    other = np.full_like(t, 1.2), np.full_like(t, 20e-6)
    total = measure.mean_power(t, [(voltage, current), other])
    assert total == pytest.approx(3.3 * 600e-6 + 1.2 * 20e-6, rel=1e-4)
    shares = measure.supply_powers(t, [(voltage, current), other])
    assert shares == pytest.approx([3.3 * 600e-6, 1.2 * 20e-6], rel=1e-4)


def test_power_rejects_bad_records():
    print("power: short record, swapped sign, no supplies")
    t = np.linspace(0, 150e-9, 151)
    one = np.ones_like(t)
    with pytest.raises(MeasurementError):
        measure.mean_power(t, [(3.3 * one, 1e-3 * one)])
    t = np.linspace(0, 1e-6, 1001)
    one = np.ones_like(t)
    with pytest.raises(MeasurementError):
        measure.mean_power(t, [(3.3 * one, -1e-3 * one)])
    with pytest.raises(MeasurementError):
        measure.mean_power(t, [])


def test_mean_current_over_the_last_microsecond():
    print("pdcurrent: the last 1 us only")
    t = np.linspace(0, 3e-6, 3001)
    vdd = np.where(t < 2e-6, 1e-3, 0.4e-6)
    vddd = np.full_like(t, 0.05e-6)
    assert measure.mean_current(t, [vdd, vddd]) == pytest.approx(0.45e-6, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.mean_current(t[t < 0.5e-6], [vdd[t < 0.5e-6]])
    with pytest.raises(MeasurementError):
        measure.mean_current(t, [-vdd])


# Loop gain

def two_pole_loop(f, dc_gain=2000.0, pole1=20e3, pole2=60e6):
    s = 1j * f
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def injection_runs(gain, ratio):
    """Voltage and current injection results for a loop gain, with the
    two sides of the break at impedance ratio Zy/Zx."""
    forward = gain * (1 + ratio)
    vx = np.ones_like(gain)
    vy = -(forward + ratio)
    ix = np.ones_like(gain)
    iy = -(1 + forward) / ratio
    return vx, vy, ix, iy


def test_loop_gain_recovers_a_two_pole_loop():
    print("loop: two-pole loop through both injections")
    f = np.logspace(3, 10, 701)
    gain = two_pole_loop(f)
    for ratio in (0.05, 1.0, 20.0 + 5j):
        assert measure.loop_gain(*injection_runs(gain, ratio)) == pytest.approx(gain, rel=1e-9)


def test_crossover_of_a_two_pole_loop():
    print("loop: UGF and phase margin against the exact crossing")
    f = np.logspace(3, 10, 561)
    gain = two_pole_loop(f)
    exact = optimize.brentq(lambda x: abs(two_pole_loop(np.array([x]))[0]) - 1, 1e6, 1e9)
    margin = 180 - math.degrees(math.atan(exact / 20e3) + math.atan(exact / 60e6))
    ugf, pm = measure.crossover(f, gain)
    assert ugf == pytest.approx(exact, rel=2e-3)
    assert pm == pytest.approx(margin, abs=0.2)


def test_crossover_rejects_wrong_loops():
    print("loop: positive feedback, no crossing, swapped sides")
    f = np.logspace(3, 10, 561)
    gain = two_pole_loop(f)
    with pytest.raises(MeasurementError):
        measure.crossover(f, -gain)
    with pytest.raises(MeasurementError):
        measure.crossover(f[:100], gain[:100])
    with pytest.raises(MeasurementError):
        measure.crossover(f, gain / 1e4)
    vx, vy, ix, iy = injection_runs(gain, 2.0)
    swapped = measure.loop_gain(vy, vx, iy, ix)
    assert not np.allclose(swapped, gain, rtol=0.01)
    with pytest.raises(MeasurementError):
        measure.loop_gain(vx, vy, ix, iy[:-1])
    iy = iy.copy()
    iy[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.loop_gain(vx, vy, ix, iy)


@pytest.mark.parametrize("order", [1, -1])
def test_ugf_spread_against_the_middle(order):
    print("loop: spread against the mid-range UGF, worst margin")
    common_modes = np.array([0.1, 1.1, 2.1, 3.2])[::order]
    ugfs = np.array([30e6, 40e6, 44e6, 50e6])[::order]
    margins = np.array([58.0, 62.0, 61.0, 55.5])[::order]
    deviation, worst, middle = measure.ugf_spread(common_modes, ugfs, margins)
    # middle of 0.1..3.2 V is 1.65 V, between the 1.1 and 2.1 V points
    expected_middle = 40e6 + (44e6 - 40e6) * 0.55
    assert middle == pytest.approx(expected_middle)
    assert deviation == pytest.approx((1 - 30e6 / expected_middle) * 100)
    assert worst == 55.5


def test_ugf_spread_rejects_bad_input():
    print("loop: missing or repeated common modes")
    with pytest.raises(MeasurementError):
        measure.ugf_spread([1.0], [1e6], [60])
    with pytest.raises(MeasurementError):
        measure.ugf_spread([1.0, 1.0], [1e6, 2e6], [60, 60])
    with pytest.raises(MeasurementError):
        measure.ugf_spread([1.0, 2.0], [1e6, np.nan], [60, 60])


@pytest.mark.parametrize("order", [1, -1])
def test_middle_spread_catches_a_peak(order):
    print("input_gm: summed gm against its mid-range value")
    positions = np.array([0.1, 0.9, 1.65, 3.2])[::order]
    values = np.array([200e-6, 300e-6, 150e-6, 160e-6])[::order]
    deviation, middle = measure.middle_spread(positions, values)
    assert middle == pytest.approx(150e-6)
    assert deviation == pytest.approx(100.0)


def test_middle_spread_rejects_bad_input():
    print("input_gm: too few, repeated or negative values")
    with pytest.raises(MeasurementError):
        measure.middle_spread([1.0], [1e-4])
    with pytest.raises(MeasurementError):
        measure.middle_spread([1.0, 1.0], [1e-4, 2e-4])
    with pytest.raises(MeasurementError):
        measure.middle_spread([1.0, 2.0], [1e-4, -2e-4])


def test_held_values_at_read_times():
    print("full: hold node against each level")
    t = np.linspace(0, 1e-6, 1001)
    vhold = np.where(t < 0.5e-6, 0.1012, 3.1975)
    errors = measure.held_values(t, vhold, [(0.4e-6, 0.1), (0.9e-6, 3.2)])
    assert errors == pytest.approx([1.2e-3, -2.5e-3])
    with pytest.raises(MeasurementError):
        measure.held_values(t, vhold, [(1.1e-6, 0.1)])


@pytest.mark.parametrize("half", [0.62, 1.37])
def test_half_point_of_a_falling_current(half):
    print("input_gm: P-pair current falls to half at a known input")
    vin = np.linspace(0, 3.3, 67)
    current = 40e-6 / (1 + np.exp((vin - half) / 0.05))
    assert measure.half_point(vin, current) == pytest.approx(half, abs=2e-3)


def test_half_point_rejects_bad_input():
    print("input_gm: rising, never halved, garbled or short current records")
    vin = np.linspace(0, 3.3, 67)
    with pytest.raises(MeasurementError):
        measure.half_point(vin, 40e-6 * vin)
    with pytest.raises(MeasurementError):
        measure.half_point(vin, 40e-6 - 1e-6 * vin)
    with pytest.raises(MeasurementError):
        measure.half_point(vin, np.full(67, np.nan))
    with pytest.raises(MeasurementError):
        measure.half_point([0.0, 1.0], [4e-5, 1e-5])

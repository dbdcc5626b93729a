"""Trim search, procedure and decks on synthetic parts."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT
from lomrail import bench, corners, sampler, trim
from lomrail.spice import SimulationError
from lomrail.trim import TrimError, search_code


def counting(curve):
    calls = []

    def read(code):
        calls.append(code)
        return curve(code)

    return read, calls


# Code search

def linear(start, slope):
    return lambda code: start + slope * code


def bent(start, slope, bend):
    """Slope at either end bend times the one in the middle."""
    return lambda code: start + slope * (code + (bend - 1) * code * abs(code) / 62)


@pytest.mark.parametrize("slope", [-0.6e-3, 0.6e-3])
@pytest.mark.parametrize("start", [7.3e-3, -4.1e-3])
def test_search_finds_the_known_code(slope, start):
    expected = -round(start / slope)
    print(f"search: {start * 1e3:+.1f} mV at code 0, {slope * 1e3:+.1f} mV per code, expect {expected:+d}")
    read, calls = counting(linear(start, slope))
    result = search_code(read)
    assert result.code == expected and result.in_range
    assert abs(result.offset) == pytest.approx(0.1e-3)
    assert len(calls) == len(set(calls)) <= 4


@pytest.mark.parametrize("start, best", [(7.45e-3, 12), (7.55e-3, 13)])
def test_search_keeps_the_better_neighbour(start, best):
    print(f"search: neighbours 0.25 and 0.35 mV in either order, expect {best}")
    result = search_code(linear(start, -0.6e-3))
    assert result.code == best
    assert abs(result.offset) == pytest.approx(0.25e-3)


@pytest.mark.parametrize("slope", [-0.6e-3, -1.1e-3, 0.7e-3])
def test_search_takes_four_readings_on_a_linear_curve(slope):
    print(f"search: {slope * 1e3:+.1f} mV per code, every zero from code -30 to 30, at most 4 readings")
    for zero in np.arange(-30.3, 30.3, 0.37):
        read, calls = counting(linear(-slope * zero, slope))
        result = search_code(read)
        assert result.code == round(zero) and len(calls) <= 4


@pytest.mark.parametrize("slope", [-0.6e-3, -1.1e-3])
def test_search_with_the_slope_known_takes_three_readings(slope):
    print(f"search: {slope * 1e3:+.1f} mV per code and told so, every zero from code -30 to 30")
    counts = []
    for zero in np.arange(-30.3, 30.3, 0.37):
        read, calls = counting(linear(-slope * zero, slope))
        result = search_code(read, slope=slope)
        assert result.code == round(zero) and len(calls) == len(set(calls)) <= 4
        counts.append(len(calls))
    print(f"search: {np.mean(counts):.2f} readings on average")
    assert np.mean(counts) < 3.2


@pytest.mark.parametrize("told", [-0.3e-3, -2.0e-3, 0.6e-3])
def test_search_with_a_wrong_slope_still_finds_the_code(told):
    print(f"search: -0.6 mV per code, told {told * 1e3:+.1f}")
    for zero in np.arange(-30.3, 30.3, 0.37):
        read, calls = counting(linear(0.6e-3 * zero, -0.6e-3))
        assert search_code(read, slope=told).code == round(zero)


@pytest.mark.parametrize("bend", [0.5, 0.7, 1.5, 2.0, 3.0])
def test_search_takes_six_readings_on_a_bent_curve(bend):
    print(f"search: slope {bend:g} times the middle one at the ends, every zero from code -30 to 30, at most 6 readings")
    counts = []
    for zero in np.arange(-30.3, 30.3, 0.37):
        curve = bent(0.0, -0.6e-3, bend)
        shifted = bent(-curve(zero), -0.6e-3, bend)
        read, calls = counting(shifted)
        result = search_code(read)
        assert result.code == min(range(-31, 32), key=lambda code: abs(shifted(code)))
        counts.append(len(calls))
    print(f"search: {np.mean(counts):.2f} readings on average, {max(counts)} at most")
    assert max(counts) <= 6


def random_curves(generator, count):
    """Monotonic curves of random shape, either slope sign."""
    codes = np.arange(-31, 32)
    for index in range(count):
        kind = index % 4
        if kind == 0:
            steps = generator.uniform(0.2e-3, 1.0e-3, 62)
        elif kind == 1:
            steps = generator.uniform(0.01e-3, 2.0e-3, 62) ** 2 / 1e-3
        elif kind == 2:
            steps = 0.6e-3 * np.exp(generator.uniform(1, 3) * (codes[:-1] + 0.5) / 31)
        else:
            centre, width = generator.uniform(-25, 25), generator.uniform(0.5, 3)
            steps = 0.05e-3 + 20e-3 * np.diff(np.tanh((codes - centre) / width))
        curve = np.concatenate(([0.0], np.cumsum(steps))) * generator.choice([-1, 1])
        curve -= generator.uniform(curve.min() - 5e-3, curve.max() + 5e-3)
        yield dict(zip(range(-31, 32), curve))


def test_search_matches_brute_force_on_random_curves():
    print("search: 800 random monotonic curves, some strongly bent, against every code")
    generator = np.random.default_rng(7)
    for table in random_curves(generator, 800):
        best = min(table, key=lambda code: abs(table[code]))
        for slope in (None, -1.14e-3, 0.67e-3):
            read, calls = counting(lambda code: float(table[code]))
            result = search_code(read, slope=slope)
            assert result.code == best
            assert result.in_range == (min(table.values()) < 0 < max(table.values()))
            assert len(calls) == len(set(calls))


@pytest.mark.parametrize("slope", [-0.6e-3, 0.6e-3])
def test_search_reports_an_untrimmable_part(slope):
    print(f"search: 30 mV offset, {slope * 1e3:+.1f} mV per code")
    result = search_code(linear(30e-3, slope))
    expected = 31 if slope < 0 else -31
    assert not result.in_range
    assert result.code == expected
    assert result.offset == pytest.approx(30e-3 - 31 * 0.6e-3)


@pytest.mark.parametrize("bad", [None, "1.2e-3", math.nan, math.inf, True])
@pytest.mark.parametrize("first", [True, False], ids=["at code 0", "after code 0"])
def test_search_rejects_garbled_readings(bad, first):
    print(f"search: reading {bad!r} {'at code 0' if first else 'after code 0'}")
    with pytest.raises(TrimError):
        search_code(lambda code: bad if (code == 0) == first else 5e-3 - 0.6e-3 * code)


def test_search_rejects_a_dead_trim_and_passes_on_failures():
    with pytest.raises(TrimError):
        search_code(lambda code: 5e-3)

    def failing(code):
        raise SimulationError("ngspice: Error: no such vector")

    with pytest.raises(SimulationError):
        search_code(failing)


# Codes and decks

def test_code_bits():
    assert sampler.code_bits(5) == [1, 0, 0, 1, 0, 1]
    assert sampler.code_bits(-5) == [0, 0, 0, 1, 0, 1]
    assert sampler.code_bits(-31) == [0, 1, 1, 1, 1, 1]
    assert sampler.code_bits(0) == [0] * 6
    for bad in (32, -32, 1.5, True):
        with pytest.raises(ValueError):
            sampler.code_bits(bad)
    levels = sampler.code_levels(3, -16, 3.3)
    assert [levels[f"tp{bit}"] for bit in range(5, -1, -1)] == [3.3, 0, 0, 0, 3.3, 3.3]
    assert [levels[f"tn{bit}"] for bit in range(5, -1, -1)] == [0, 3.3, 0, 0, 0, 0]


def fake_setup(folder, vdd=3.3):
    return corners.Setup("typical", vdd, 1.2, 27.0, None, Path(folder) / "header.spice",
                         Path(folder) / "cells.spice", Path(folder), Path(folder))


def test_offset_deck_sets_every_source_by_alter(tmp_path):
    print("deck: plain DC sources, changed only by alter")
    deck = sampler.offset_deck(fake_setup(tmp_path))
    assert "alterparam" not in deck and "reset" not in deck and "\nop\n" not in deck
    assert "xbench " + " ".join(sampler.PORTS) + " bench_sampler" in deck
    assert "\nvsupply vdd 0 dc {vdd}\n" in deck and "\nvsignal vsig 0 dc 0.1\n" in deck and "vpath" not in deck
    commands = sampler.condition_commands(-7, 12, 3.6, -40)
    sources = {command.split()[1] for command in commands if command.startswith("alter ")}
    for source in sources:
        assert f"\n{source} " in deck
    assert {"vsupply", "etp5", "etn0"} <= sources and len(sources) == 13
    assert "alter vsupply dc = 3.6" in commands
    assert "alter etn5 gain = 1" in commands and "alter etn3 gain = 1" in commands and "alter etn4 gain = 0" in commands
    assert "alter etp5 gain = 0" in commands and "alter etp2 gain = 1" in commands
    assert commands[-1] == "option temp = -40"


def test_offset_deck_shifts_supply_and_input_along_a_path(tmp_path):
    print("deck: supply and input shifted by the path, relative to its first point")
    deck = sampler.offset_deck(fake_setup(tmp_path), [(3.0, 0.1), (3.0, 0.5), (3.3, 0.8)])
    assert "\nvpath path 0 dc 0\n" in deck
    assert "\nvsupply vdd supply_shift dc {vdd}\n" in deck and "\nvsignal vsig signal_shift dc 0.1\n" in deck
    assert "bsupply_shift supply_shift 0 v = pwl(v(path), 0, 0, 1, 0, 2, 0.3)" in deck
    assert "bsignal_shift signal_shift 0 v = pwl(v(path), 0, 0, 1, 0.4, 2, 0.7)" in deck


def toy_setup(folder):
    (folder / "header.spice").write_text(".param vdd=3.3\n.param vddd=1.2\n.temp 27\n")
    (folder / "cells.spice").write_text("* no cells\n")
    return corners.Setup("typical", 3.3, 1.2, 27.0, None, folder / "header.spice", folder / "cells.spice",
                         folder, CASES / "toy_root")


def test_offset_bench_reads_a_known_part(tmp_path):
    # The toy sampler's offset is 0.5 mV per volt of input, 1 mV per volt on
    # tp0, -2 mV per volt on tn5, 0.1 mV per volt of supply and 10 uV per degree.
    print("offset bench: operating points and a sweep of a toy sampler in one session")
    with sampler.OffsetBench(toy_setup(tmp_path), "toy") as bench:
        assert bench.read(0.1, 1, 0, 3.3, 27) == pytest.approx(0.05e-3 + 3.3e-3 + 0.33e-3, abs=2e-8)
        assert bench.read(0.1, 0, 1, 3.6, 85) == pytest.approx(0.05e-3 - 7.2e-3 + 0.36e-3 + 0.58e-3, abs=2e-8)
        swept = bench.sweep([0.1, 0.5, 0.9, 1.3], -1, -31, 3.0, -40)
        assert swept == pytest.approx([vin * 0.5e-3 + 3e-3 + 0.3e-3 - 0.67e-3 for vin in (0.1, 0.5, 0.9, 1.3)], abs=1e-9)
        with pytest.raises(ValueError):
            bench.sweep([0.1, 0.5, 1.3], 0, 0, 3.3, 27)
    assert bench.session.process.poll() == 0


def toy_offset(vdd, vin, code_p, code_n, temp):
    levels = sampler.code_levels(code_p, code_n, vdd)
    return vin * 0.5e-3 + 1e-3 * levels["tp0"] - 2e-3 * levels["tn5"] + 1e-4 * vdd + 1e-5 * (temp - 27)


def test_offset_bench_walks_a_path(tmp_path):
    print("offset bench: one DC sweep over supplies and inputs, then plain readings again")
    path = [(3.0, 0.1), (3.0, 0.5), (3.0, 2.9), (3.15, 3.05), (3.3, 3.2), (3.3, 1.65), (3.6, 0.1)]
    with sampler.OffsetBench(toy_setup(tmp_path), "toy", path) as bench:
        walked = bench.walk(path, 1, 1, 85)
        assert walked == pytest.approx([toy_offset(vdd, vin, 1, 1, 85) for vdd, vin in path], abs=1e-9)
        assert bench.read(0.1, 0, 1, 3.6, 85) == pytest.approx(toy_offset(3.6, 0.1, 0, 1, 85), abs=2e-8)
        assert bench.sweep([0.1, 0.5], 1, 0, 3.3, 27) == pytest.approx([toy_offset(3.3, vin, 1, 0, 27) for vin in (0.1, 0.5)], abs=1e-9)
        with pytest.raises(ValueError):
            bench.walk(path[:-1], 1, 1, 27)


def test_offset_bench_repeats_a_failed_batch_once_with_plain_settings(tmp_path, monkeypatch):
    print("offset bench: a failed operating point is read again with plain settings, a second failure fails")
    with sampler.OffsetBench(toy_setup(tmp_path), "toy") as bench:
        run = bench.session.run
        batches = []

        def failing(count):
            def attempt(commands, expect=()):
                batches.append(list(commands))
                if len(batches) <= count:
                    raise SimulationError("ngspice: Error: Transient op failed, timestep too small")
                return run(commands, expect)
            return attempt

        monkeypatch.setattr(bench.session, "run", failing(1))
        assert bench.read(0.1, 1, 0, 3.3, 27) == pytest.approx(toy_offset(3.3, 0.1, 1, 0, 27), abs=2e-8)
        assert len(batches) == 2 and batches[1] == [sampler.PLAIN_OPTIONS, *batches[0], sampler.FAST_OPTIONS]

        # a later reading at the same input runs seeded in a session of its own
        batches.clear()
        monkeypatch.setattr(bench.session, "run", failing(2))
        with pytest.raises(SimulationError):
            bench.read(0.2, 1, 0, 3.3, 27)
        assert len(batches) == 2


def test_full_schedule():
    print("full: staircase, big steps and moves while held")
    for vdd, vddd in ((3.0, 1.08), (3.3, 1.2), (3.6, 1.32)):
        schedule = sampler.full_schedule(vdd, vddd)
        levels = [level for _, level in schedule["reads"]]
        assert 12 <= len(levels) <= 16
        assert min(levels) == pytest.approx(0.1) and max(levels) == pytest.approx(vdd - 0.1)
        times, values = zip(*schedule["vsig"])
        assert all(later >= earlier for earlier, later in zip(times, times[1:]))
        jumps = [(time, after - before) for (time, before), (_, after) in zip(schedule["vsig"], schedule["vsig"][1:]) if after != before]
        assert max(abs(jump) for _, jump in jumps) <= 2.4 + 1e-9
        assert sum(1 for _, jump in jumps if jump == pytest.approx(2.4)) >= 2
        assert sum(1 for _, jump in jumps if jump == pytest.approx(-2.4)) >= 2

        # input moves in mid-hold, once up and once down
        held = [(time % 200e-9, jump) for time, jump in jumps if 120e-9 < time % 200e-9 < 180e-9]
        assert sorted(round(jump, 6) for _, jump in held) == [-2.4, 2.4]

        # the moved samples are the ones whose hold sees a jump
        starts = sorted({int(time // 200e-9) for time, jump in jumps if 120e-9 < time % 200e-9 < 180e-9})
        assert schedule["moved"] == starts

        # reads fall in the hold, with the sample pin low
        sample_times, sample_levels = zip(*schedule["sample"])
        for time, _ in schedule["reads"]:
            assert 100e-9 < time % 200e-9 < 200e-9
            assert np.interp(time, sample_times, sample_levels) == 0.0
        assert np.interp(50e-9, sample_times, sample_levels) == vddd


def test_wake_schedule():
    print("wake: tracked releases, then releases held WAKE cycles later, pd falling with the rise of sample")
    hold_after = 8 * sampler.CLOCK_PERIOD
    schedule = sampler.wake_schedule((0.1, 3.2), 3.3, 1.2, hold_after)
    sample = list(zip(*schedule["sample"]))
    pd = list(zip(*schedule["pd"]))
    vsig = list(zip(*schedule["vsig"]))
    for key in ("sample", "pd", "vsig", "clock"):
        times = [time for time, _ in schedule[key]]
        assert all(later >= earlier for earlier, later in zip(times, times[1:]))

    # the hold node starts at the other end of each release
    assert np.interp(0.0, *vsig) == pytest.approx(3.2)
    releases = [time for time, _ in schedule["tracked"]] + [time - hold_after - sampler.WAKE_READ for time, _ in schedule["reads"]]
    assert len(releases) == 4
    for release, level in zip(releases, (0.1, 3.2, 0.1, 3.2)):
        assert np.interp(release - 1e-9, *pd) == 1.2 and np.interp(release + 1e-9, *pd) == 0.0
        assert np.interp(release - 1e-9, *sample) == 0.0 and np.interp(release + 1e-9, *sample) == 1.2
        assert np.interp(release - sampler.WAKE_SLEEP - 1e-9, *vsig) == pytest.approx(3.3 - level)
        assert np.interp(release, *vsig) == pytest.approx(level)

    # tracked releases stay tracking through their window, held ones hold after WAKE cycles
    for release, _ in schedule["tracked"]:
        window = np.linspace(release + 1e-9, release + sampler.WAKE_WINDOW - 1e-9, 200)
        assert np.all(np.interp(window, *sample) == 1.2) and np.all(np.interp(window, *pd) == 0.0)
    for read, _ in schedule["reads"]:
        hold = read - sampler.WAKE_READ
        assert np.interp(hold - 1e-9, *sample) == 1.2 and np.interp(hold + 1e-9, *sample) == 0.0
        assert np.interp(read, *sample) == 0.0 and np.interp(read, *pd) == 0.0
        assert np.interp(read, *zip(*schedule["clock"])) == 3.3
    with pytest.raises(ValueError):
        sampler.wake_schedule((0.1, 3.2), 3.3, 1.2, sampler.WAKE_WINDOW)


def test_wake_cycles_come_from_the_sequencer(tmp_path):
    print("wake: WAKE read from the sequencer's RTL, a missing parameter fails")
    assert sampler.sequencer_wake_cycles(ROOT) >= 1
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "lomrail_seq.sv").write_text("module lomrail_seq #(parameter int WAKE = 6, parameter int TRACK = 2) ();\nendmodule\n")
    assert sampler.sequencer_wake_cycles(tmp_path) == 6
    (tmp_path / "rtl" / "lomrail_seq.sv").write_text("module lomrail_seq #(parameter int TRACK = 2) ();\nendmodule\n")
    with pytest.raises(ValueError):
        sampler.sequencer_wake_cycles(tmp_path)
    with pytest.raises(OSError):
        sampler.sequencer_wake_cycles(tmp_path / "missing")


# Procedure on a synthetic part

def synthetic_part(vin, code_p, code_n, vdd, temp):
    """Offset from P below 1.2 V, N above, with supply and temperature drift."""
    mix = 0.5 * (1 + math.tanh((vin - 1.2) / 0.1))
    offset_p = 6.1e-3 - 0.6e-3 * code_p
    offset_n = -8.3e-3 + 0.6e-3 * code_n
    return (1 - mix) * offset_p + mix * offset_n + 2e-3 * (vdd - 3.3) + 10e-6 * (temp - 27)


class FakeBench:
    """Offset readings of the synthetic part, recorded."""

    def __init__(self):
        self.reads = []
        self.sweeps = []
        self.walks = []
        self.primes = []

    def prime(self, levels, vdd, temp, code_p=0, code_n=0):
        # the real bench only starts its first readings at levels from one sweep
        self.primes.append(dict(levels=list(levels), vdd=vdd, temp=temp, code_p=code_p, code_n=code_n))

    def read(self, vin, code_p, code_n, vdd, temp):
        self.reads.append(dict(vin=vin, code_p=code_p, code_n=code_n, vdd=vdd, temp=temp))
        return synthetic_part(vin, code_p, code_n, vdd, temp)

    def sweep(self, levels, code_p, code_n, vdd, temp):
        steps = np.diff(levels)
        assert len(levels) >= 2 and np.all(steps > 0) and np.ptp(steps) < 1e-9
        self.sweeps.append(dict(levels=list(levels), code_p=code_p, code_n=code_n, vdd=vdd, temp=temp))
        return [synthetic_part(vin, code_p, code_n, vdd, temp) for vin in levels]

    def walk(self, path, code_p, code_n, temp):
        self.walks.append(dict(path=list(path), code_p=code_p, code_n=code_n, temp=temp))
        return [synthetic_part(vin, code_p, code_n, vdd, temp) for vdd, vin in path]


def test_trim_procedure_order():
    print("trim: P at 0.1 V with N at zero, then N at vdd - 0.1 V with P kept")
    fake = FakeBench()
    p_search, n_search = trim.trim_part(fake, 3.3)
    assert (p_search.code, n_search.code) == (10, 14)
    p_readings = [r for r in fake.reads if r["vin"] == 0.1]
    n_readings = [r for r in fake.reads if r["vin"] != 0.1]
    assert all(r["code_n"] == 0 and r["temp"] == 27 and r["vdd"] == 3.3 for r in p_readings)
    assert all(r["vin"] == pytest.approx(3.2) and r["code_p"] == 10 and r["temp"] == 27 for r in n_readings)
    assert len(p_readings) <= 4 and len(n_readings) <= 4 and not fake.sweeps and not fake.walks


def test_checks_see_temperature_supply_and_common_mode():
    print("trim: checks over -40..85 C, 3.0..3.6 V and three common modes, four DC sweeps")
    fake = FakeBench()
    figures = trim.check_part(fake, 3.3, 10, 14)
    assert [walk["temp"] for walk in fake.walks] == [-40.0, 27.0, 85.0]
    assert all((walk["code_p"], walk["code_n"]) == (10, 14) and walk["path"] == trim.check_path(3.3) for walk in fake.walks)
    [untrimmed] = fake.sweeps
    assert (untrimmed["code_p"], untrimmed["code_n"], untrimmed["vdd"], untrimmed["temp"]) == (0, 0, 3.3, 27)
    assert not fake.reads

    # worst is the 3.6 V supply at 85 C: 2 mV per volt plus 0.58 mV of drift
    worst = max(abs(synthetic_part(vin, 10, 14, 3.6, 85)) for vin in (0.1, 1.8, 3.5))
    assert figures["offset_max_mv"] == pytest.approx(worst * 1e3)
    assert figures["offset_max_mv"] > 1.2
    assert figures["offset_untrimmed_max_mv"] == pytest.approx(8.3, abs=0.01)
    levels = [0.1 + 0.1 * index for index in range(32)]
    sweep_worst = max(abs(synthetic_part(vin, 10, 14, 3.3, 27)) for vin in levels)
    assert figures["offset_sweep_max_mv"] == pytest.approx(sweep_worst * 1e3)
    assert figures["offset_mid_mv"] == pytest.approx(synthetic_part(1.65, 10, 14, 3.3, 27) * 1e3)


@pytest.mark.parametrize("vdd", [3.0, 3.25, 3.3, 3.6])
def test_check_path_visits_every_check_in_small_steps(vdd):
    print(f"trim: check path at a {vdd} V corner")
    path = trim.check_path(vdd)
    supplies = sorted({vdd, 3.0, 3.6})
    assert path[0] == pytest.approx((vdd, 0.1)) and path[1] == pytest.approx((vdd, 0.2))
    for supply in supplies:
        for vin in (0.1, supply / 2, supply - 0.1):
            assert path[trim.point_index(path, supply, vin)] == pytest.approx((supply, vin))
    grid, extra = trim.sweep_levels(vdd)
    assert all(trim.point_index(path, vdd, vin) >= 0 for vin in grid + extra)

    # steps small enough to converge from the last point, and no point twice
    steps = np.abs(np.diff(np.array(path), axis=0))
    assert np.all(steps[:, 0] <= 0.15 + 1e-9) and np.all(steps[:, 1] <= 0.4 + 1e-9)
    assert np.all(steps.max(axis=1) > 1e-6)
    assert all(0.1 - 1e-9 <= vin <= supply - 0.1 + 1e-9 for supply, vin in path)


@pytest.mark.parametrize("vdd, last, extra", [(3.3, 3.2, []), (3.0, 2.9, []), (3.6, 3.5, []), (3.25, 3.1, [3.15]), (3.32, 3.2, [3.22])])
def test_sweep_ends_at_vdd_less_margin(vdd, last, extra):
    print(f"trim: sweep at {vdd} V ends at {vdd - 0.1:.2f} V")
    grid, more = trim.sweep_levels(vdd)
    assert grid[0] == 0.1 and grid[-1] == pytest.approx(last) and np.allclose(np.diff(grid), 0.1)
    assert more == pytest.approx(extra)


@pytest.mark.parametrize("supply", [3.0, 3.25, 3.3, 3.6])
def test_check_levels_reach_the_three_inputs(supply):
    levels = trim.check_levels(supply)
    assert levels[0] == pytest.approx(0.1) and levels[-1] == pytest.approx(supply - 0.1)
    assert levels[len(levels) // 2] == pytest.approx(supply / 2)
    assert np.allclose(np.diff(levels), np.diff(levels)[0]) and 0.3 < np.diff(levels)[0] <= 0.4


def test_checks_read_an_off_grid_end():
    print("trim: a 3.25 V corner sweeps to 3.1 V in 0.1 V steps and reads 3.15 V as well")
    fake = FakeBench()
    figures = trim.check_part(fake, 3.25, 10, 14)
    assert not fake.reads
    worst = max(abs(synthetic_part(vin, 10, 14, 3.25, 27)) for vin in [*trim.sweep_levels(3.25)[0], 3.15])
    assert figures["offset_sweep_max_mv"] == pytest.approx(worst * 1e3)


# Sign-off environment and commands

def signoff_environment(folder, **changes):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    environment = {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "3.0", "SIGNOFF_VDDD": "1.08", "SIGNOFF_TEMP": "85",
                   "SIGNOFF_SEED": "4", "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder)}
    environment.update(changes)
    return {name: value for name, value in environment.items() if value is not None}


def test_setup_from_signoff(tmp_path):
    setup = corners.from_signoff(signoff_environment(tmp_path), root=tmp_path)
    assert (setup.corner, setup.vdd, setup.vddd, setup.temp, setup.seed) == ("slow", 3.0, 1.08, 85.0, 4)
    assert setup.header == tmp_path / "header.spice" and setup.folder == tmp_path
    assert corners.from_signoff(signoff_environment(tmp_path, SIGNOFF_SEED=""), root=tmp_path).seed is None


@pytest.mark.parametrize("change", [
    {"SIGNOFF_HEADER": None}, {"SIGNOFF_VDDD": None}, {"SIGNOFF_SEED": None}, {"SIGNOFF_VDD": "3.0V"},
    {"SIGNOFF_SEED": "one"}, {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, {"SIGNOFF_DIR": "/nonexistent"},
], ids=["no header", "no vddd", "no seed", "garbled vdd", "garbled seed", "missing netlist", "missing folder"])
def test_setup_fails_on_a_missing_or_garbled_variable(tmp_path, change):
    print(f"setup: {change}")
    with pytest.raises(corners.SetupError) as failure:
        corners.from_signoff(signoff_environment(tmp_path, **change), root=tmp_path)
    assert list(change)[0] in str(failure.value)


def test_commands_fail_outside_signoff(monkeypatch, capsys):
    print("commands: no sign-off environment")
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert trim.main([]) == 1
    assert bench.main(["full"]) == 1
    assert bench.main(["loop"]) == 1
    assert bench.main(["thd", "--untrimmed"]) == 1
    assert "$SIGNOFF_HEADER" in capsys.readouterr().err


def test_commands_fail_on_a_broken_circuit(tmp_path, monkeypatch, capsys):
    print("commands: a header that ngspice cannot read")
    for name, value in signoff_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    (tmp_path / "header.spice").write_text(".include /nonexistent/models.lib\n")
    monkeypatch.chdir(ROOT)
    assert trim.main([]) == 1
    assert "trim: " in capsys.readouterr().err and (tmp_path / "trim.log").is_file()

"""Datasheet measurements: acquisition time and trim range."""

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import write_wrdata
from lomrail import corners, datasheet
from lomrail.measure import MeasurementError


def step_record(start, final, tau, offset=0.0, step_at=5e-9, stop=165e-9):
    """An input step with a 1 ns edge, and a hold node that settles from
    start to final + offset with time constant tau from the step's start."""
    t = np.arange(0, stop, 0.1e-9)
    vin = start + (final - start) * np.clip((t - step_at) / 1e-9, 0, 1)
    settled = final + offset
    vhold = settled + (start - settled) * np.exp(-np.maximum(t - step_at, 0) / tau)
    return t, vin, vhold, np.full_like(t, settled)


# Acquisition time

@pytest.mark.parametrize("start, final, offset", [(0.45, 2.85, 3e-3), (2.85, 0.45, 3e-3), (1.6, 1.7, -2e-3)])
def test_acquisition_time_of_a_known_step(start, final, offset):
    print(f"acquisition: {start} V to {final} V settling at 10 ns, settled value {offset * 1e3:+.0f} mV off the input")
    t, vin, vhold, settled = step_record(start, final, 10e-9, offset)
    begin, found_start, found_final, time = datasheet.acquisition_time(t, vin, vhold, settled)
    expected = 10e-9 * math.log(abs(start - final - offset) / 4.8e-3)
    assert begin == pytest.approx(5e-9, abs=0.1e-9)
    assert (found_start, found_final) == pytest.approx((start, final))
    assert time == pytest.approx(expected, rel=1e-3)


def test_acquisition_time_doubles_with_the_time_constant():
    print("acquisition: 20 ns settles twice as slowly as 10 ns")
    times = [datasheet.acquisition_time(*step_record(0.45, 2.85, tau))[3] for tau in (10e-9, 20e-9)]
    assert times[1] / times[0] == pytest.approx(2.0, rel=1e-3)


def test_acquisition_time_fails_on_a_bad_record():
    t, vin, vhold, settled = step_record(0.45, 2.85, 10e-9)
    print("acquisition: flat input, a second move, a moving or far settled value, no settling, short arrays")
    with pytest.raises(MeasurementError, match="never moves"):
        datasheet.acquisition_time(t, np.full_like(t, 0.45), vhold, settled)
    with pytest.raises(MeasurementError, match="more than once"):
        datasheet.acquisition_time(t, np.where(t > 100e-9, 1.0, vin), vhold, settled)
    with pytest.raises(MeasurementError, match="changes"):
        datasheet.acquisition_time(t, vin, vhold, settled + 1e-3 * (t > 50e-9))
    with pytest.raises(MeasurementError, match="does not follow"):
        datasheet.acquisition_time(t, vin, vhold, settled - 0.5)
    with pytest.raises(MeasurementError, match="ends outside"):
        datasheet.acquisition_time(*step_record(0.45, 2.85, 40e-9))
    with pytest.raises(MeasurementError, match="length"):
        datasheet.acquisition_time(t, vin[:-1], vhold, settled)
    with pytest.raises(MeasurementError, match="non-finite"):
        datasheet.acquisition_time(t, vin, np.where(t > 80e-9, np.nan, vhold), settled)


@pytest.mark.parametrize("start, final", [(0.45, 2.85), (2.85, 0.45)])
def test_slew_rate_of_a_ramp(start, final):
    print(f"slew: {start} V to {final} V in 30 ns, then 60 ns")
    t = np.arange(0, 200e-9, 0.1e-9)
    for duration in (30e-9, 60e-9):
        v = start + (final - start) * np.clip((t - 10e-9) / duration, 0, 1)
        assert datasheet.slew_rate(t, v, start, final) == pytest.approx((final - start) / duration, rel=1e-6)


def test_slew_rate_fails_on_an_unfinished_step():
    t = np.arange(0, 100e-9, 0.1e-9)
    v = 0.45 + 2.4 * 0.5 * np.clip(t / 50e-9, 0, 1)
    with pytest.raises(MeasurementError, match="never reaches 90%"):
        datasheet.slew_rate(t, v, 0.45, 2.85)
    with pytest.raises(MeasurementError, match="no step"):
        datasheet.slew_rate(t, v, 0.45, 0.45)


def write_acquisition(folder, taus, middle=1.65):
    index = 0
    for size, tau_pair in zip(datasheet.ACQUISITION_SIZES, taus):
        low, high = middle - size / 2, middle + size / 2
        for (start, final), tau in zip(((low, high), (high, low)), tau_pair):
            t, vin, vhold, settled = step_record(start, final, tau)
            write_wrdata(folder / f"acquisition_{index}.txt", {"time": t, "vin": vin, "vhold": vhold, "settled": settled})
            index += 1


def figures_of(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name.strip(): float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("slow, slow_tau", [(0, 30e-9), (9, 15e-9)])
def test_acquisition_post_prints_each_step_and_the_slowest(tmp_path, capsys, slow, slow_tau):
    print(f"acquisition post: ten steps, step {slow} the slowest")
    taus = [10e-9] * 10
    taus[slow] = slow_tau
    write_acquisition(tmp_path, [taus[index:index + 2] for index in range(0, 10, 2)])
    assert datasheet.main(["acquisition", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys)
    slow_name = "acquisition_up_0p1v_ns" if slow == 0 else "acquisition_down_2p4v_ns"
    slow_size = 0.1 if slow == 0 else 2.4
    assert figures[slow_name] == pytest.approx(slow_tau * 1e9 * math.log(slow_size / 4.8e-3), rel=1e-3)
    assert figures["acquisition_up_1p2v_ns"] == pytest.approx(10 * math.log(1.2 / 4.8e-3), rel=1e-3)
    assert figures["acquisition_max_ns"] == pytest.approx(figures[slow_name])
    slew_up = 0.8 * 2.4 / (taus[8] * 1e9 * math.log(9)) * 1e3
    assert figures["slew_up_v_per_us"] == pytest.approx(slew_up, rel=1e-3)
    assert len(figures) == 13


def test_acquisition_post_fails_on_a_missing_or_swapped_file(tmp_path):
    print("acquisition post: a missing step, then two steps swapped")
    write_acquisition(tmp_path, [(10e-9, 10e-9)] * 5)
    (tmp_path / "acquisition_3.txt").unlink()
    assert datasheet.main(["acquisition", "--dir", str(tmp_path)]) == 1
    write_acquisition(tmp_path, [(10e-9, 10e-9)] * 5)
    first, second = tmp_path / "acquisition_0.txt", tmp_path / "acquisition_1.txt"
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)
    assert datasheet.main(["acquisition", "--dir", str(tmp_path)]) == 1


# Trim range

def test_code_line_of_a_linear_dac():
    print("trim range: -1.14 mV per code from +4 mV at code 0")
    codes = datasheet.TRIM_CODES
    line = datasheet.code_line(codes, [4e-3 - 1.14e-3 * code for code in codes])
    assert line["step"] == pytest.approx(-1.14e-3)
    assert line["span"] == pytest.approx(-1.14e-3 * 62)
    assert line["step_min"] == pytest.approx(-1.14e-3) and line["step_max"] == pytest.approx(-1.14e-3)


@pytest.mark.parametrize("steep_first", [True, False])
def test_code_line_finds_the_smallest_and_largest_step(steep_first):
    print(f"trim range: one step of 1.3 mV per code among 0.67, {'first' if steep_first else 'last'}")
    codes = [-31, -8, 0, 8, 31]
    slopes = [1.3e-3, 0.67e-3, 0.67e-3, 0.67e-3] if steep_first else [0.67e-3, 0.67e-3, 0.67e-3, 1.3e-3]
    offsets = np.concatenate(([0.0], np.cumsum(np.diff(codes) * np.array(slopes))))
    line = datasheet.code_line(codes, offsets)
    assert line["step_min"] == pytest.approx(0.67e-3) and line["step_max"] == pytest.approx(1.3e-3)
    assert line["span"] == pytest.approx(offsets[-1]) and line["step"] > 0


@pytest.mark.parametrize("codes, offsets", [
    ([0, 1, 2], [1e-3, 2e-3]),
    ([0, 1, 2], [1e-3, float("nan"), 2e-3]),
    ([0, 2, 1], [1e-3, 2e-3, 3e-3]),
    ([0], [1e-3]),
], ids=["lengths differ", "not a number", "codes fall", "one code"])
def test_code_line_fails_on_garbled_readings(codes, offsets):
    with pytest.raises(MeasurementError):
        datasheet.code_line(codes, offsets)


class FakeOffsetBench:
    """A part whose P pair moves -1.14 mV and N pair -0.67 mV per code."""

    reads = []

    def __init__(self, setup, name):
        self.folder = setup.folder

    def read(self, vin, code_p, code_n, vdd, temp):
        FakeOffsetBench.reads.append((vin, code_p, code_n, vdd, temp))
        low = vin < vdd / 2
        return (2e-3 - 1.14e-3 * code_p) if low else (-3e-3 - 0.67e-3 * code_n)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def test_trim_range_reads_each_pair_where_it_conducts(tmp_path, monkeypatch):
    print("trim range: P codes at 0.1 V with N at zero, N codes at vdd - 0.1 V with P at zero")
    monkeypatch.setattr(datasheet.sampler, "OffsetBench", FakeOffsetBench)
    FakeOffsetBench.reads = []
    setup = corners.Setup("typical", 3.3, 1.2, 27.0, None, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path)
    figures = datasheet.trim_range(setup)
    p_reads = [read for read in FakeOffsetBench.reads if read[0] == 0.1]
    n_reads = [read for read in FakeOffsetBench.reads if read[0] != 0.1]
    assert [read[1] for read in p_reads] == list(datasheet.TRIM_CODES) and all(read[2] == 0 for read in p_reads)
    assert [read[2] for read in n_reads] == list(datasheet.TRIM_CODES) and all(read[1] == 0 for read in n_reads)
    assert all(read[0] == pytest.approx(3.2) and read[3:] == (3.3, 27.0) for read in n_reads)
    assert figures["trim_p_step_mv"] == pytest.approx(-1.14) and figures["trim_n_step_mv"] == pytest.approx(-0.67)
    assert figures["trim_p_span_mv"] == pytest.approx(-1.14 * 62) and figures["trim_n_untrimmed_mv"] == pytest.approx(-3.0)
    table = (tmp_path / "trim_range.txt").read_text().split("\n")
    assert table[0].split() == ["code", "offset_p", "offset_n"] and len([line for line in table if line.strip()]) == 12


def test_trim_range_fails_outside_signoff(monkeypatch, capsys):
    for name in corners.REQUIRED:
        monkeypatch.delenv(name, raising=False)
    assert datasheet.main(["trim_range"]) == 1
    assert "not set" in capsys.readouterr().err


# Sweeps kept by the trim for the offset plot

def test_trim_checks_hand_back_both_sweeps():
    from test_trim import FakeBench, synthetic_part
    from lomrail import trim

    print("trim: the untrimmed and trimmed sweeps at 27 C come back beside the figures")
    sweeps = {}
    figures = trim.check_part(FakeBench(), 3.3, 10, 14, sweeps)
    inputs, untrimmed = sweeps["untrimmed"]
    levels, trimmed = sweeps["trimmed"]
    assert inputs == pytest.approx(trim.check_levels(3.3)) and levels == pytest.approx(trim.sweep_levels(3.3)[0])
    assert untrimmed == pytest.approx([synthetic_part(vin, 0, 0, 3.3, 27) for vin in inputs])
    assert trimmed == pytest.approx([synthetic_part(vin, 10, 14, 3.3, 27) for vin in levels])
    assert figures["offset_sweep_max_mv"] == pytest.approx(max(abs(value) for value in trimmed) * 1e3)


# Plot inputs

def test_harmonics_of_a_known_wave():
    from lomrail import plots

    print("plots: 1.3 V fundamental with 1 mV of second and 0.2 mV of third harmonic")
    t = np.linspace(0, 11e-6, 11001)
    phase = 2 * np.pi * 100e3 * t
    v = 1.5 + 1.3 * np.sin(phase) + 1e-3 * np.sin(2 * phase) + 2e-4 * np.cos(3 * phase)
    amplitudes = 2 * plots.harmonics(t, v, 100e3, 4)
    assert amplitudes == pytest.approx([1.3, 1e-3, 2e-4, 0.0], abs=2e-6)


def test_plots_name_the_make_target_of_a_missing_run(tmp_path, capsys):
    from lomrail import plots

    print("plots: no runs in an empty tree")
    assert plots.main(["--root", str(tmp_path), "--out", str(tmp_path / "doc"), "ugf"]) == 1
    assert "make datasheet" in capsys.readouterr().err
    with pytest.raises(plots.PlotError, match="shorter than one period"):
        plots.harmonics(np.linspace(0, 5e-6, 100), np.zeros(100), 100e3, 3)

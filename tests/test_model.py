"""Tests of the real-number model and the figures of the model bench."""

import subprocess

import numpy as np
import pytest

from lomrail import measure, model

VDD = 3.3


def params(**changes):
    """A small hand-made parameter set: P pair below 1.4 V, N pair above 1.8 V."""
    levels = np.array([0.1, 1.4, 1.8, 3.2])
    table = {
        "level": levels,
        "gm_n": np.array([0.0, 0.0, 2e-4, 2e-4]),
        "gm_p": np.array([2e-4, 2e-4, 0.0, 0.0]),
        "out_share": np.ones(4),
        "margin_deg": np.full(4, 65.0),
        "rate_up": np.full(4, 50e6),
        "rate_down": np.full(4, 80e6),
        "pedestal": np.full(4, 1e-3),
    }
    values = {
        "vdd": VDD, "ugf_mid_hz": 30e6, "gm_mid": 2e-4, "vos_p": 2e-3, "vos_n": -3e-3, "lsb_p": -1e-3, "lsb_n": -0.5e-3,
        "tail_up": 0.0, "tail_down": 0.0, "tail_up_ns": 10.0, "tail_down_ns": 10.0, "pole_scale": 1.0,
        "switch_ns": 1.0, "wake_delay_ns": 20.0, "wake_ramp_ns": 10.0, "rail_clip": 0.005,
        "trim_p_code": 2, "trim_n_code": -6, "table": table,
    }
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def drive(tmp_path_factory):
    return model.Model(tmp_path_factory.mktemp("model"))


# Parameter files

def test_params_round_trip(tmp_path):
    path = tmp_path / "part.params"
    model.write_params(path, params(), ["test part"])
    read = model.read_params(path)
    assert read["vos_n"] == pytest.approx(-3e-3)
    assert read["trim_n_code"] == -6
    assert np.allclose(read["table"]["rate_down"], 80e6)


def test_params_garbled_line_fails(tmp_path):
    path = tmp_path / "part.params"
    model.write_params(path, params(), ["test part"])
    path.write_text(path.read_text().replace("switch_ns 1", "switch_ns one"))
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_params_missing_scalar_fails(tmp_path):
    path = tmp_path / "part.params"
    model.write_params(path, params(), ["test part"])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("pole_scale")))
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_committed_typical_params_read():
    read = model.read_params(model.ROOT / "model" / "lomrail_typical.params")
    assert read["vdd"] == pytest.approx(3.3)
    assert 10e6 < read["ugf_mid_hz"] < 100e6


# The model in Icarus

def test_model_settles_to_gm_weighted_offset(drive):
    # untrimmed, each region shows its own pair's offset
    for level, expected in ((0.5, 2e-3), (2.5, -3e-3)):
        t, v = drive.step(params(), level, level)
        assert v[-1] - level == pytest.approx(expected, abs=20e-6)

    # P region: vos_p + 2 codes of -1 mV; N region: vos_n - 6 codes of -0.5 mV
    for level in (0.5, 2.5):
        t, v = drive.step(params(), level, level, codes=(2, -6))
        assert v[-1] - level == pytest.approx(0.0, abs=20e-6)

    # halfway between the regions the offsets are weighted by equal gm
    t, v = drive.step(params(), 1.6, 1.6)
    assert v[-1] - 1.6 == pytest.approx(-0.5e-3, abs=20e-6)


def test_model_slews_at_table_rates(drive):
    t, v = drive.step(params(), 0.5, 2.9)
    rising = np.polyfit(t[(v > 1.0) & (v < 2.0)], v[(v > 1.0) & (v < 2.0)], 1)[0]
    t, v = drive.step(params(), 2.9, 0.5)
    falling = np.polyfit(t[(v > 1.0) & (v < 2.0)], v[(v > 1.0) & (v < 2.0)], 1)[0]
    assert rising == pytest.approx(50e6, rel=0.03)
    assert falling == pytest.approx(-80e6, rel=0.03)


def test_model_pedestal_on_hold(drive):
    data = drive.play(params(), [(0, 1.0, 1, 0), (50, 1.0, 1, 0), (50.01, 1.0, 0, 0), (80, 2.0, 0, 0)])
    before = data[data[:, 0] < 49, 2][-1]
    after = data[-1, 2]
    assert after - before == pytest.approx(1e-3, abs=1e-6)


def test_model_wakes_after_delay(drive):
    rows = [(0, 2.0, 1, 0), (20, 2.0, 1, 1), (30, 1.0, 1, 1), (100, 1.0, 1, 1), (100.01, 1.0, 1, 0), (300, 1.0, 1, 0)]
    data = drive.play(params(tail_up=0.0, tail_down=0.0), rows)
    t, v = data[:, 0], data[:, 2]
    assert np.all(np.abs(v[(t > 25) & (t < 99)] - v[(t > 20) & (t < 21)][0]) < 1e-9)
    assert np.all(np.abs(v[(t > 101) & (t < 119)] - 2.0) < 0.05)
    assert abs(v[-1] - 1.0) < 5e-3


def test_model_missing_params_fails(drive, tmp_path):
    with pytest.raises(model.ModelError):
        drive.run(dict(params(), vdd=VDD), ["+stimulus=" + str(tmp_path / "missing.txt")])


# Figures

def test_acquisition_time_known_answer():
    t = np.linspace(0, 200e-9, 4001)
    v = np.where(t < 5e-9, 0.0, 2.4 * (1 - np.exp(-(t - 5e-9) / 10e-9)))
    expected = 10e-9 * np.log(2.4 / 4.8e-3)
    assert model.acquisition_time(t, v, 2.4) == pytest.approx(expected, rel=0.01)


def test_acquisition_time_garbled_fails():
    t = np.linspace(0, 200e-9, 11)
    with pytest.raises(measure.MeasurementError):
        model.acquisition_time(t, np.full(11, np.nan), 2.4)


def test_sfdr_known_answer():
    n = np.arange(4096)
    record = 1.3 * np.sin(2 * np.pi * 83 * n / 4096) + 1.3e-3 * np.sin(2 * np.pi * 249 * n / 4096)
    assert model.sfdr_db(record) == pytest.approx(60.0, abs=0.05)


def test_sfdr_takes_the_larger_spur_in_both_orders():
    n = np.arange(4096)
    carrier = 1.3 * np.sin(2 * np.pi * 83 * n / 4096)
    small, large = 1.3e-3, 1.3e-2 / np.sqrt(10)
    first = carrier + small * np.sin(2 * np.pi * 166 * n / 4096) + large * np.sin(2 * np.pi * 249 * n / 4096)
    second = carrier + large * np.sin(2 * np.pi * 166 * n / 4096) + small * np.sin(2 * np.pi * 249 * n / 4096)
    assert model.sfdr_db(first) == pytest.approx(50.0, abs=0.05)
    assert model.sfdr_db(second) == pytest.approx(50.0, abs=0.05)


def test_sfdr_garbled_fails():
    with pytest.raises(measure.MeasurementError):
        model.sfdr_db([1.0, np.nan] * 100)
    with pytest.raises(measure.MeasurementError):
        model.sfdr_db([1.0, 2.0])


def test_slew_rates_known_answer():
    t = np.linspace(0, 100e-9, 2001)
    rising = {"time": t, "vbuf": np.clip(0.1 + 60e6 * t, 0.1, 3.2), "vin": np.full_like(t, 3.2)}
    falling = {"time": t, "vbuf": np.clip(3.2 - 90e6 * t, 0.1, 3.2), "vin": np.full_like(t, 0.1)}
    levels = np.array([0.1, 1.0, 2.0, 3.2])
    assert np.allclose(model.slew_rates(levels, [rising], True), 60e6, rtol=1e-3)
    assert np.allclose(model.slew_rates(levels, [falling], False), 90e6, rtol=1e-3)


def test_slew_rates_median_over_steps():
    t = np.linspace(0, 100e-9, 2001)
    waves = [{"time": t, "vbuf": np.clip(0.1 + rate * t, 0.1, 3.2), "vin": np.full_like(t, 3.2)} for rate in (40e6, 60e6, 80e6)]
    levels = np.array([1.0, 2.0])
    assert np.allclose(model.slew_rates(levels, waves, True), 60e6, rtol=1e-3)
    assert np.allclose(model.slew_rates(levels, waves[::-1], True), 60e6, rtol=1e-3)


def test_slew_rates_without_slewing_fail():
    t = np.linspace(0, 100e-9, 201)
    flat = {"time": t, "vbuf": np.full_like(t, 1.0), "vin": np.full_like(t, 1.0)}
    with pytest.raises(model.ModelError):
        model.slew_rates(np.array([0.5, 1.0, 1.5]), [flat], True)


def test_trim_code_rounds_and_limits():
    assert model.trim_code(2.6e-3, -1e-3) == 3
    assert model.trim_code(-2.6e-3, -1e-3) == -3
    assert model.trim_code(1.0, -1e-3) == 31
    with pytest.raises(model.ModelError):
        model.trim_code(1e-3, 0.0)


def test_verilator_runs_match_icarus(drive, tmp_path):
    print("model: the Verilator build gives Icarus's step and sine record; a release runs in Icarus")
    part = dict(params(), vdd=VDD)
    rows = [(0, 0.3, 1, 0), (5, 0.3, 1, 0), (6, 2.7, 1, 0), (150, 2.7, 1, 0)]
    step = drive.play(part, rows, codes=(5, -7))
    vvp = tmp_path / "drive.vvp"
    subprocess.run(["iverilog", "-g2012", "-Plomrail_model_drive.STEP_NS=0.05", "-o", str(vvp), *map(str, model.SOURCES)], check=True)
    path = tmp_path / "part.params"
    model.write_params(path, part, ["test part"])
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(f"{t:.6f} {v:.9f} {s:d} {p:d}\n" for t, v, s, p in rows))

    def icarus(*arguments):
        out = tmp_path / "icarus.out"
        subprocess.run(["vvp", "-n", str(vvp), f"+lomrail_params={path}", f"+out={out}", f"+vdd={VDD}", *arguments],
                       check=True, capture_output=True)
        return np.loadtxt(out, ndmin=2)

    reference = icarus(f"+stimulus={stimulus}", "+dump_ns=0.1", "+code_p=5", "+code_n=-7")
    assert step.shape == reference.shape and len(step) > 1000
    assert np.max(np.abs(step - reference)) == 0.0
    record = drive.run(part, ["+amplitude=1.3", "+frequency=2.3e6", "+rate=5e6", "+samples=64", "+code_p=5", "+code_n=-7"])
    reference = icarus("+amplitude=1.3", "+frequency=2.3e6", "+rate=5e6", "+samples=64", "+code_p=5", "+code_n=-7")
    assert record.shape == reference.shape == (64, 2)
    assert np.max(np.abs(record - reference)) <= 1e-9
    fresh = model.Model(tmp_path / "fresh", build_root=drive.binary.parent.parent)
    assert fresh.binary == drive.binary
    fresh.play(part, rows)
    assert fresh.icarus is None
    release = [(0, 2.7, 1, 0), (60, 2.7, 1, 0), (60.2, 2.7, 1, 1), (100, 2.7, 1, 1), (101, 0.5, 1, 1),
               (150, 0.5, 1, 1), (150.2, 0.5, 1, 0), (300, 0.5, 1, 0)]
    fresh.play(part, release)
    assert fresh.icarus is not None

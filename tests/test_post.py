"""Post scripts on files in the format that ngspice writes."""

import numpy as np
import pytest
from scipy import optimize

from conftest import CASES, write_wrdata
from lomrail import post
from test_measure import acquire_record, injection_runs, two_pole_loop


def figures_of(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name.strip(): float(value) for name, value in (line.split(" = ") for line in lines)}


ACQUIRE_STEPS = [(0.1, 2.5), (2.5, 0.1), (0.45, 2.85), (2.85, 0.45), (0.8, 3.2), (3.2, 0.8)]


def write_acquire(folder, pedestals, offsets, taus):
    for index, ((start, final), pedestal, offset, tau) in enumerate(zip(ACQUIRE_STEPS, pedestals, offsets, taus)):
        t, vin, vhold, sample, settled = acquire_record(start, final, pedestal, offset=offset, tau=tau)
        columns = {"time": t, "vin": vin, "v(vhold)": vhold, "sample": sample, "settled": settled}
        write_wrdata(folder / f"acquire_{index}.txt", columns)


@pytest.mark.parametrize("order, held_worst", [(1, 2.20), (-1, 3.81)])
def test_acquire_prints_the_worst_of_six_steps(tmp_path, capsys, order, held_worst):
    # The slow step gives the worst tracked error (1.90 mV) and another
    # step the worst held error, whichever way round the lists go.
    print(f"post acquire: six steps, worst tracked and held errors, order {order:+d}")
    pedestals = [1.1e-3, -3.0e-3, 0.4e-3, 0.2e-3, 0.3e-3, 0.6e-3][::order]
    taus = [12.5e-9, 12.5e-9, 12.5e-9, 12.5e-9, 14.0e-9, 12.5e-9][::order]
    write_acquire(tmp_path, pedestals, [1e-3] * 6, taus)
    assert post.main(["acquire", "--dir", str(tmp_path)]) == 0
    tracked = [(start - final - 1e-3) * np.exp(-100e-9 / tau) for (start, final), tau in zip(ACQUIRE_STEPS, taus)]
    held = [error + pedestal for error, pedestal in zip(tracked, pedestals)]
    figures = figures_of(capsys)
    assert figures["settle_error_mv"] == pytest.approx(max(abs(error) for error in tracked) * 1e3, abs=1e-3)
    assert figures["held_error_mv"] == pytest.approx(max(abs(error) for error in held) * 1e3, abs=1e-3)
    assert figures["settle_error_mv"] == pytest.approx(1.90, abs=0.01)
    assert figures["held_error_mv"] == pytest.approx(held_worst, abs=0.01)


def test_acquire_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    write_acquire(tmp_path, [-0.9e-3] * 6, [0.0] * 6, [5e-9] * 6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["acquire"]) == 0
    assert figures_of(capsys)["held_error_mv"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("missing", [0, 5])
def test_acquire_fails_on_a_missing_step(tmp_path, missing):
    write_acquire(tmp_path, [1e-3] * 6, [0.0] * 6, [12.5e-9] * 6)
    (tmp_path / f"acquire_{missing}.txt").unlink()
    assert post.main(["acquire", "--dir", str(tmp_path)]) == 1


def test_power_sums_the_supplies(tmp_path, capsys):
    print("post power: three supplies over whole sample periods")
    t = np.linspace(0, 2e-6, 4001)
    ripple = np.sin(2 * np.pi * 5e6 * t)
    columns = {
        "time": t,
        "vdd": np.full_like(t, 3.3), "ivdd": 550e-6 + 300e-6 * ripple,
        "vddd": np.full_like(t, 1.2), "ivddd": 15e-6 + 15e-6 * ripple,
        "vref": np.full_like(t, 3.3), "ivref": np.full_like(t, 10e-6),
    }
    write_wrdata(tmp_path / "power.txt", columns)
    assert post.main(["power", "--dir", str(tmp_path)]) == 0
    expected = (3.3 * 550e-6 + 1.2 * 15e-6 + 3.3 * 10e-6) * 1e3
    assert figures_of(capsys)["power_mw"] == pytest.approx(expected, rel=1e-4)


def test_pdcurrent_takes_the_last_microsecond(tmp_path, capsys):
    t = np.linspace(0, 3e-6, 3001)
    write_wrdata(tmp_path / "pdcurrent.txt", {"time": t, "ivdd": np.where(t < 1.9e-6, 2e-3, 0.3e-6), "ivddd": np.full_like(t, 0.02e-6)})
    assert post.main(["pdcurrent", "--dir", str(tmp_path)]) == 0
    assert figures_of(capsys)["pd_current_ua"] == pytest.approx(0.32, rel=1e-3)


def test_loop_from_synthetic_injections(tmp_path, capsys):
    print("post loop: UGF spread and worst margin over three common modes")
    f = np.logspace(3, 10, 351)
    (tmp_path / "loop_cm.txt").write_text('"0.1 1.65 3.2"\n')
    for index, dc_gain in enumerate((1500.0, 2000.0, 2600.0)):
        vx, vy, ix, iy = injection_runs(two_pole_loop(f, dc_gain=dc_gain), 0.7)
        write_wrdata(tmp_path / f"loop_{index}.txt", {"frequency": f, "vx": vx + 0j, "vy": vy, "ix": ix + 0j, "iy": iy})
    assert post.main(["loop", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys)
    exact = []
    for dc_gain in (1500.0, 2000.0, 2600.0):
        ugf = optimize.brentq(lambda x: abs(two_pole_loop(np.array([x]), dc_gain=dc_gain)[0]) - 1, 1e6, 1e9)
        margin = 180 - np.degrees(np.arctan(ugf / 20e3) + np.arctan(ugf / 60e6))
        exact.append((ugf, margin))
    middle = exact[1][0]
    assert figures["ugf_mid_mhz"] == pytest.approx(middle / 1e6, rel=2e-3)
    assert figures["ugf_dev_pct"] == pytest.approx(max(abs(ugf / middle - 1) for ugf, _ in exact) * 100, abs=0.2)
    assert figures["pm_min_deg"] == pytest.approx(min(margin for _, margin in exact), abs=0.2)


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_files_fail(tmp_path, bench):
    print(f"post {bench}: no files")
    assert post.main([bench, "--dir", str(tmp_path)]) == 1


def test_loop_fails_on_a_missing_common_mode(tmp_path):
    f = np.logspace(3, 10, 351)
    (tmp_path / "loop_cm.txt").write_text("0.1 1.65 3.2\n")
    for index in (0, 2):
        vx, vy, ix, iy = injection_runs(two_pole_loop(f), 0.7)
        write_wrdata(tmp_path / f"loop_{index}.txt", {"frequency": f, "vx": vx + 0j, "vy": vy, "ix": ix + 0j, "iy": iy})
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1
    (tmp_path / "loop_cm.txt").write_text("0.1 mid 3.2\n")
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1


def test_garbled_acquire_fails(tmp_path):
    write_acquire(tmp_path, [1e-3] * 6, [0.0] * 6, [12.5e-9] * 6)
    (tmp_path / "acquire_3.txt").write_text((CASES / "garbled_acquire.txt").read_text())
    assert post.main(["acquire", "--dir", str(tmp_path)]) == 1

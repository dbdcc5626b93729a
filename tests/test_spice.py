"""ngspice runs, logs and wrdata files."""

import shutil

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from lomrail import measure, post, spice
from lomrail.spice import SimulationError


def run_case(name, folder, expect=()):
    return spice.run((CASES / name).read_text(), folder, name.removesuffix(".sp"), expect)


def test_values_are_parsed():
    print("spice: name = value lines")
    text = "Note: something\nheld_error_mv = 1.25\n  offset_0 = -0.00998876\nx = 3 4\n"
    assert spice.parse_values(text) == {"held_error_mv": 1.25, "offset_0": -0.00998876}
    with pytest.raises(SimulationError):
        spice.parse_values("offset_0 = \n")
    with pytest.raises(SimulationError):
        spice.parse_values("offset_0 = nan\n")


@pytest.mark.parametrize("line", [
    "Error: no such vector vx",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "ERROR: fatal error in ngspice, exit(1)",
    "no simulations run!",
    "Simulation interrupted due to error!",
    "tran simulation(s) aborted",
    "Warning: 'r1 a' is not a valid resistor instance line, ignored!",
])
def test_log_failures_raise(line):
    print(f"spice: log line '{line}'")
    with pytest.raises(SimulationError):
        spice.check_log(f"Circuit: deck\n{line}\n")


def test_log_values_named_error_pass():
    spice.check_log("held_error_mv = 1.2\nheld_error_max_mv = 3\n")


def test_run_writes_spiceinit_and_reads_waveforms(tmp_path):
    print("spice: RC deck, transient and AC through wrdata")
    values = run_case("rc_wrdata.sp", tmp_path, expect=["corner_mhz"])
    assert values["corner_mhz"] == pytest.approx(159.155)
    init = (tmp_path / ".spiceinit").read_text().split("\n")
    assert [line.split("/")[-1] for line in init if line] == [f"{model}.osdi" for model in spice.OSDI_MODELS]

    # transient: a 1 ns RC after the step at 1 ns, current delivered by the source
    tran = spice.read_wrdata(tmp_path / "rc_tran.txt", ["time", "in", "out", "iin"])
    t, out = tran["time"], tran["out"]
    expected = 1 - np.exp(-np.clip(t - 1.001e-9, 0, None) / 1e-9)
    late = t > 1.5e-9
    assert out[late] == pytest.approx(expected[late], abs=2e-3)
    assert tran["iin"][late] == pytest.approx((1 - out[late]) / 1e3, abs=1e-9)
    assert tran["iin"][-1] > 0

    # AC: complex columns
    ac = spice.read_wrdata(tmp_path / "rc_ac.txt", ["frequency", "out"])
    f = ac["frequency"]
    assert np.iscomplexobj(ac["out"])
    assert ac["out"] == pytest.approx(1 / (1 + 2j * np.pi * f * 1e-9), rel=1e-6)


def test_run_raises_on_errors(tmp_path):
    print("spice: ngspice error, missing value, broken netlist")
    with pytest.raises(SimulationError):
        run_case("error_deck.sp", tmp_path / "error", expect=["current_a"])
    with pytest.raises(SimulationError):
        run_case("rc_wrdata.sp", tmp_path / "missing", expect=["corner_mhz", "corner_ghz"])
    with pytest.raises(SimulationError):
        spice.run("* broken\nr1 a\n.end\n", tmp_path / "broken", "broken")
    with pytest.raises(SimulationError):
        spice.run("* include\n.include /nonexistent/cells.spice\n.end\n", tmp_path / "include", "include")


def test_loop_toy_matches_its_return_ratio(tmp_path):
    # Checks the injection formula and its current directions on a loop
    # whose return ratio is known in closed form.
    print("loop: toy circuit in ngspice against its return ratio")
    run_case("loop_toy.sp", tmp_path)
    figures = post.loop(tmp_path)

    def return_ratio(f, gain):
        s = 2j * np.pi * f
        z_in = 1 / (1 / 2e3 + s * 1e-12)
        z_feed = 1 / (1 / 1e3 + s * 0.5e-12)
        out = 1 / (1e3 * (1 / 1e3 + s * 10e-12 + 1 / (z_feed + z_in)))
        return gain / (1 + s * 1e3 * 15.9155e-9) * out * z_in / (z_in + z_feed)

    ugfs, margins = [], []
    for index, gain in enumerate((800, 1000, 1200)):
        data = spice.read_wrdata(tmp_path / f"loop_{index}.txt", ["frequency", "vx", "vy", "ix", "iy"])
        f = data["frequency"]
        exact = return_ratio(f, gain)
        assert measure.loop_gain(data["vx"], data["vy"], data["ix"], data["iy"]) == pytest.approx(exact, rel=1e-4)
        ugf, margin = measure.crossover(f, exact)
        ugfs.append(ugf)
        margins.append(margin)

        # the other current direction gives a different answer
        flipped = measure.loop_gain(data["vx"], data["vy"], data["ix"], -data["iy"])
        assert not np.allclose(flipped, exact, rtol=0.01)
    assert figures["ugf_mid_mhz"] == pytest.approx(ugfs[1] / 1e6, rel=1e-6)
    assert figures["ugf_dev_pct"] == pytest.approx(max(abs(u / ugfs[1] - 1) for u in ugfs) * 100, rel=1e-6)
    assert figures["pm_min_deg"] == pytest.approx(min(margins), abs=1e-6)


def test_session_runs_batches_on_one_circuit(tmp_path):
    print("session: operating points and a DC sweep on a divider")
    deck = (CASES / "divider_session.sp").read_text()
    with spice.Session(deck, tmp_path, "divider") as session:
        pid = session.process.pid
        for supply in (1.0, 3.3):
            values = session.run([f"alter vsupply dc = {supply}", "op", "let lower = v(middle)", 'echo "lower = $&lower"'], expect=["lower"])
            assert values["lower"] == pytest.approx(0.75 * supply)
        session.run(["set wr_singlescale", "set wr_vecnames", "dc vsupply 0 2 0.5", "wrdata divider_sweep.txt v(middle)"])
        assert session.process.pid == pid
    sweep = spice.read_wrdata(tmp_path / "divider_sweep.txt", ["v-sweep", "middle"])
    assert sweep["middle"] == pytest.approx(0.75 * np.array([0, 0.5, 1, 1.5, 2]))
    assert session.process.poll() == 0
    assert "lower = 2.475" in (tmp_path / "divider.log").read_text()


@pytest.mark.parametrize("commands", [["op", "let lower = v(nowhere)"], ["opp"], ["op", 'echo "lower = "']],
                         ids=["missing vector", "unknown command", "empty value"])
def test_session_raises_on_a_failed_batch(tmp_path, commands):
    print(f"session: {commands}")
    with spice.Session((CASES / "divider_session.sp").read_text(), tmp_path, "divider") as session:
        with pytest.raises(SimulationError):
            session.run(commands)
        with pytest.raises(SimulationError):
            session.run(["op"], expect=["lower"])


def test_session_times_out_and_stops_ngspice(tmp_path):
    print("session: a batch that hangs is stopped")
    with spice.Session((CASES / "divider_session.sp").read_text(), tmp_path, "divider", timeout=1) as session:
        with pytest.raises(SimulationError, match="no result within"):
            session.run(["shell sleep 4"])
        assert session.process.poll() is not None


def test_session_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(SimulationError):
        spice.Session("* include\n.include /nonexistent/cells.spice\n.end\n", tmp_path, "broken")


def test_wrdata_rejects_bad_files(tmp_path):
    print("wrdata: missing file, column, row and value")
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", ["time"])
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / "garbled_acquire.txt", ["time", "vhold"])
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "good.txt", {"time": t, "v(vhold)": t})
    assert spice.read_wrdata(tmp_path / "good.txt", ["time", "vhold"])["vhold"] == pytest.approx(t)
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "good.txt", ["time", "vin"])
    write_wrdata(tmp_path / "short.txt", {"time": t[:1], "vhold": t[:1]})
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "short.txt", ["time", "vhold"])
    write_wrdata(tmp_path / "nan.txt", {"time": t, "vhold": np.where(t > 0.5e-9, np.nan, t)})
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "nan.txt", ["time", "vhold"])
    text = (tmp_path / "good.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(text[:-1] + [text[-1].split()[0]]) + "\n")
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "cut.txt", ["time", "vhold"])


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is needed by every bench"

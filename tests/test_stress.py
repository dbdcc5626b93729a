"""Stress scan on a toy netlist and made-up runs."""

import shutil

import numpy as np
import pytest

from conftest import CASES
from lomrail import stress
from lomrail.spice import SimulationError

TOY = CASES / "stress"


def figures_of(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name.strip(): float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture
def toy(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    folder = tmp_path / "run"
    shutil.copytree(TOY, folder)

    # rename the ASCII cases to the names that the deck writes
    for case in folder.glob("stress_*.txt"):
        case.rename(case.with_suffix(".raw"))
    return folder


def scanned(folder, runs):
    devices = stress.flatten(folder / "run.sp")
    for run in runs:
        stress.scan_run(devices, folder / f"stress_{run}.raw", run)
    return {device.path: device for device in devices}


def write_binary(source, target):
    """Write an ASCII raw file again in ngspice's binary form."""
    time, columns, table = stress.read_raw(source)
    text = source.read_text()
    header = text[:text.index("Values:")] + "Binary:\n"
    target.write_bytes(header.encode("ascii") + np.ascontiguousarray(table, dtype="<f8").tobytes())


def test_devices_keep_their_hierarchical_nets(toy):
    print("stress: flattening the toy netlist")
    devices = {device.path: device for device in stress.flatten(toy / "run.sp")}
    assert sorted(devices) == ["xbench.xdut.xinner.xn2", "xbench.xdut.xinner.xp1", "xbench.xdut.xn1", "xbench.xload"]
    assert devices["xbench.xdut.xinner.xp1"].nets == {"d": "xbench.xdut.mid", "g": "in", "s": "vdd", "b": "vdd"}
    assert devices["xbench.xdut.xinner.xn2"].nets == {"d": "xbench.xdut.mid", "g": "in", "s": "xbench.xdut.xinner.tail", "b": "0"}
    assert devices["xbench.xdut.xn1"].nets == {"d": "out", "g": "in", "s": "0", "b": "0"}
    assert devices["xbench.xdut.xinner.xp1"].length == pytest.approx(0.4e-6)
    assert devices["xbench.xdut.xinner.xn2"].length == pytest.approx(0.6e-6)
    assert [path for path, device in devices.items() if not device.macro] == ["xbench.xload"]


def test_known_worst_values(toy, capsys):
    print("stress: two runs of the toy netlist")
    assert stress.main(["--dir", str(toy), "one", "two"]) == 0
    figures = figures_of(capsys)
    assert figures["devices"] == 3
    assert figures["vgs_max_v"] == pytest.approx(3.7)
    assert figures["vds_max_v"] == pytest.approx(3.6)
    assert figures["gates_over_3v3"] == 3
    assert figures["short_gates_over_3v3"] == 2
    assert figures["devices_over_3v6"] == 2
    assert figures["fixture_devices"] == 1
    assert figures["fixture_vds_max_v"] == pytest.approx(3.7)


def test_nested_device_worst(toy):
    print("stress: device two levels down")
    device = scanned(toy, ["one", "two"])["xbench.xdut.xinner.xn2"]
    assert device.worst["vgs"].value == pytest.approx(3.3)
    assert device.worst["vds"].value == pytest.approx(3.6)
    assert device.worst["vgb"].value == pytest.approx(3.7)
    assert not device.short


@pytest.mark.parametrize("runs", [["one", "two"], ["two", "one"]])
def test_worst_keeps_its_run_in_either_order(toy, runs):
    print(f"stress: runs in the order {', '.join(runs)}")
    devices = scanned(toy, runs)
    vgs = devices["xbench.xdut.xn1"].worst["vgs"]
    assert (vgs.value, vgs.run, vgs.time) == (pytest.approx(3.7), "two", pytest.approx(1e-9))
    vds = devices["xbench.xdut.xinner.xp1"].worst["vds"]
    assert (vds.value, vds.run, vds.time) == (pytest.approx(3.6), "one", pytest.approx(1e-9))


def test_binary_raw_reads_as_ascii(toy, capsys):
    print("stress: the same runs as binary raw files")
    assert stress.main(["--dir", str(toy), "one", "two"]) == 0
    ascii_figures = figures_of(capsys)
    for run in ("one", "two"):
        write_binary(toy / f"stress_{run}.raw", toy / f"stress_{run}.raw")
    assert b"Binary:" in (toy / "stress_one.raw").read_bytes()
    assert stress.main(["--dir", str(toy), "one", "two"]) == 0
    assert figures_of(capsys) == ascii_figures


def garble(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("damage", [
    "missing run", "missing cells", "garbled line", "short instance", "unknown subcircuit",
    "net not saved", "garbled value", "short run", "truncated binary",
])
def test_damaged_input_fails(toy, damage):
    print(f"stress: {damage} must fail")
    if damage == "missing run":
        (toy / "stress_two.raw").unlink()
    elif damage == "missing cells":
        (toy / "cells.spice").unlink()
    elif damage == "garbled line":
        garble(toy, "cells.spice", "rtail tail vss 1k", "%rtail tail vss 1k")
    elif damage == "short instance":
        garble(toy, "cells.spice", "xc mid vss cparasitic C=5f", "xc mid")
    elif damage == "unknown subcircuit":
        garble(toy, "cells.spice", "cparasitic C=5f", "nokit_cap C=5f")
    elif damage == "net not saved":
        garble(toy, "stress_two.raw", "v(xbench.xdut.xinner.tail)", "v(xbench.xdut.xinner.tial)")
    elif damage == "garbled value":
        garble(toy, "stress_one.raw", "3.400000000000000e+00", "3.4000000x0000000e+00")
    elif damage == "short run":
        garble(toy, "stress_one.raw", "No. Points: 4", "No. Points: 5")
    elif damage == "truncated binary":
        write_binary(toy / "stress_one.raw", toy / "stress_one.raw")
        data = (toy / "stress_one.raw").read_bytes()
        (toy / "stress_one.raw").write_bytes(data[:-8])
    assert stress.main(["--dir", str(toy), "one", "two"]) == 1


def test_missing_net_names_the_device(toy):
    print("stress: a lost net names its device")
    garble(toy, "stress_one.raw", "v(xbench.xdut.mid)", "v(xbench.xdut.mud)")
    with pytest.raises(SimulationError, match=r"xbench\.xdut\.xinner\.xp1 \(d on xbench\.xdut\.mid\)"):
        scanned(toy, ["one"])

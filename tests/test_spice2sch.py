"""Leaf cell schematics against their SPICE"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "spice2sch.py"
MARKER = "typed out by tools/spice2sch.py"
XSCHEMRC = "/opt/pdk/ihp-sg13g2/libs.tech/xschem/xschemrc"
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "cparasitic"}


def typed_out(source):
    """Tell whether a source's schematic is typed out by the script or not made yet."""
    schematic = ROOT / "xschem" / f"{source.stem}.sch"
    return not schematic.exists() or MARKER in schematic.read_text()


SOURCES = [source for source in sorted((ROOT / "xschem" / "src").glob("*.spice")) if typed_out(source)]

EVERY_KIND = """* Every device kind
.subckt every_kind vdd vss in out
*.pininfo vdd:B vss:B in:I out:O
* nmos
XM1 out in vss vss sg13_hv_nmos w=2u l=0.6u ng=2 m=1
* pmos
XM2 out in vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
* resistor
XR1 out mid vss rppd w=1u l=20u m=1 b=0
* mim
XC1 mid vss cap_cmim w=10u l=10u m=1
* wire
XC2 mid vss cparasitic C=20f
.ends
"""


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def read_lines(path):
    """Return the lines of a SPICE file with continuations joined."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path, cell):
    """Return the ports and devices of one subcircuit, from source or xschem output."""
    ports = None
    devices = []
    for line in read_lines(path):
        words = line.split()
        if not words:
            continue
        if words[0].lstrip("*").lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif words[0][0] in "Xx" and ports is not None:
            model = next(index for index, word in enumerate(words) if word in MODELS)
            parameters = frozenset(tuple(word.split("=", 1)) for word in words[model + 1:])
            devices.append((words[0], words[model], parameters, tuple(words[1:model])))
    assert ports is not None, f"no .subckt {cell} in {path}"
    return ports, devices


def find_mapping(source, netlist, ports):
    """Match devices one to one, with a consistent renaming of internal nets."""
    fixed = {port: port for port in ports}
    candidates = [
        sorted((other for other in netlist if other[1:3] == device[1:3]),
               key=lambda other: other[0].lower() != device[0].lower())
        for device in source
    ]
    used = set()

    def extend(index, mapping, reverse):
        if index == len(source):
            return True
        for other in candidates[index]:
            if other[0] in used:
                continue
            added = []
            consistent = True
            for net, other_net in zip(source[index][3], other[3]):
                if net in mapping or other_net in reverse:
                    if mapping.get(net) != other_net or reverse.get(other_net) != net:
                        consistent = False
                        break
                else:
                    mapping[net] = other_net
                    reverse[other_net] = net
                    added.append(net)
            if consistent:
                used.add(other[0])
                if extend(index + 1, mapping, reverse):
                    return True
                used.discard(other[0])
            for net in added:
                del reverse[mapping.pop(net)]
        return False

    sys.setrecursionlimit(max(1000, 4 * len(source) + 100))
    return extend(0, dict(fixed), dict(fixed))


def netlist_schematic(source, work):
    """Type one source out and netlist its schematic with xschem, as the Makefile does."""
    cell = source.stem
    schematics = work / "xschem"
    output = work / "netlist"
    schematics.mkdir(parents=True, exist_ok=True)
    output.mkdir(exist_ok=True)
    result = run_script("--source-dir", source.parent, "--output-dir", schematics, cell)
    assert result.returncode == 0
    (pathlib.Path.home() / ".xschem").mkdir(exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
               "--tcl", "set undo_type memory", "-o", str(output),
               "-N", f"{cell}.spice", str(schematics / f"{cell}.sch")]
    subprocess.run(command, capture_output=True, text=True, cwd=work, timeout=120)
    netlist = output / f"{cell}.spice"
    assert netlist.exists(), f"xschem wrote no netlist for {cell}"
    text = netlist.read_text()
    assert "IS MISSING" not in text, f"xschem lacks a symbol for {cell}"
    return netlist


def compare(source, netlist):
    cell = source.stem
    source_ports, source_devices = read_netlist(source, cell)
    netlist_ports, netlist_devices = read_netlist(netlist, cell)
    assert netlist_ports == source_ports
    assert len(netlist_devices) == len(source_devices)
    assert find_mapping(source_devices, netlist_devices, source_ports), \
        f"{cell}: devices, parameters or connections differ"
    print(f"{cell}: {len(source_devices)} devices match")


needs_xschem = pytest.mark.skipif(shutil.which("xschem") is None or not os.path.exists(XSCHEMRC),
                                  reason="xschem or the kit's xschemrc is not installed")


@needs_xschem
@pytest.mark.parametrize("source", SOURCES, ids=[source.stem for source in SOURCES])
def test_schematic_netlists_as_source(source, tmp_path):
    compare(source, netlist_schematic(source, tmp_path))


@needs_xschem
def test_every_device_kind(tmp_path):
    source = tmp_path / "src" / "every_kind.spice"
    source.parent.mkdir()
    source.write_text(EVERY_KIND)
    compare(source, netlist_schematic(source, tmp_path))


def test_comparison_catches_a_changed_connection(tmp_path):
    source = tmp_path / "every_kind.spice"
    source.write_text(EVERY_KIND)
    changed = tmp_path / "changed.spice"
    changed.write_text(EVERY_KIND.replace("XM2 out in vdd vdd", "XM2 out mid vdd vdd"))
    ports, devices = read_netlist(source, "every_kind")
    _, changed_devices = read_netlist(changed, "every_kind")
    assert find_mapping(devices, devices, ports)
    assert not find_mapping(devices, changed_devices, ports)


def test_comparison_allows_renamed_internal_nets(tmp_path):
    source = tmp_path / "every_kind.spice"
    source.write_text(EVERY_KIND)
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(EVERY_KIND.replace(" mid ", " net1 "))
    ports, devices = read_netlist(source, "every_kind")
    _, renamed_devices = read_netlist(renamed, "every_kind")
    assert find_mapping(devices, renamed_devices, ports)
    assert not find_mapping(devices, renamed_devices, ports + ["mid"])


@pytest.mark.parametrize("change", [
    ("* pmos\n", ""),
    ("XM2 out in vdd vdd sg13_hv_pmos", "XM2 out in vdd vdd sg13_lv_pmos"),
    ("XC2 mid vss cparasitic C=20f", "C2 mid vss 20f"),
    ("ng=2 m=1", "ng=2 m=2"),
    ("XR1 out mid vss", "XR1 out mid vdd"),
    ("*.pininfo vdd:B vss:B in:I out:O", "*.pininfo vdd:B vss:B in:I"),
], ids=["no reason", "unknown model", "bare capacitor", "m not 1", "resistor body", "port direction"])
def test_bad_source_fails(tmp_path, change):
    source = tmp_path / "every_kind.spice"
    text = EVERY_KIND.replace(*change)
    assert text != EVERY_KIND
    source.write_text(text)
    result = run_script("--source-dir", tmp_path, "--output-dir", tmp_path / "out")
    assert result.returncode != 0
    assert not (tmp_path / "out" / "every_kind.sch").exists()


def test_check_finds_a_stale_schematic(tmp_path):
    source = tmp_path / "every_kind.spice"
    source.write_text(EVERY_KIND)
    output = tmp_path / "out"
    assert run_script("--source-dir", tmp_path, "--output-dir", output).returncode == 0
    assert run_script("--check", "--source-dir", tmp_path, "--output-dir", output).returncode == 0
    source.write_text(EVERY_KIND.replace("w=4u", "w=5u"))
    assert run_script("--check", "--source-dir", tmp_path, "--output-dir", output).returncode != 0


def test_hand_drawn_cell_is_left_alone(tmp_path):
    source = tmp_path / "every_kind.spice"
    source.write_text(EVERY_KIND)
    output = tmp_path / "out"
    output.mkdir()
    drawn = "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    typed_symbol = f"v {{xschem version=3.4.7 file_version=1.2\n* {MARKER} from gone.spice\n}}\n"
    for name, text in [("every_kind.sch", drawn), ("drawn.sch", drawn), ("drawn.sym", typed_symbol)]:
        (output / name).write_text(text)

    # Type out and check, one drawn cell with a source and one without
    for mode in [[], ["--check"]]:
        result = run_script(*mode, "--source-dir", tmp_path, "--output-dir", output)
        assert result.returncode == 0
        assert "every_kind is hand-drawn, skipped" in result.stdout
    assert (output / "every_kind.sch").read_text() == drawn
    assert not (output / "every_kind.sym").exists()
    assert (output / "drawn.sym").read_text() == typed_symbol


def test_committed_schematics_are_current():
    assert run_script("--check").returncode == 0

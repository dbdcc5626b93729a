"""Operating points started from known node voltages, and trim codes shared within a run."""

from pathlib import Path

import pytest

from conftest import CASES
from lomrail import corners, loop, sampler, spice, trim
from lomrail.spice import SimulationError
from test_trim import toy_offset


def toy_setup(folder, header=".param vdd=3.3\n.param vddd=1.2\n.temp 27\n", vdd=3.3):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* no cells\n")
    return corners.Setup("typical", vdd, 1.2, 27.0, None, folder / "header.spice", folder / "cells.spice",
                         folder, CASES / "toy_root")


# Common modes and their starting points

@pytest.mark.parametrize("vdd, count, last", [(3.3, 63, 3.2), (3.0, 57, 2.9), (3.6, 69, 3.5), (3.25, 62, 3.15)])
def test_common_modes_end_exactly_at_vdd_less_margin(vdd, count, last):
    print(f"loop: common modes at {vdd} V")
    levels = loop.common_modes(vdd)
    assert len(levels) == count and levels[0] == pytest.approx(0.1) and levels[-1] == pytest.approx(last)
    steps = [b - a for a, b in zip(levels, levels[1:])]
    assert all(0 < step <= loop.STEP + 1e-9 for step in steps)


def test_anchors_keep_each_level_within_reach():
    print("loop: groups of common modes, each near the swept point that starts it")
    grid = loop.common_modes(3.3)
    for levels, count in ((grid, 3), ([0.1, 0.25, 0.6, 1.65, 2.7, 3.05, 3.2], 3), ([1.65], 1)):
        groups = loop.anchors(levels, grid)
        assert len(groups) == count
        assert sorted(level for _, members in groups for level in members) == sorted(levels)
        for anchor, members in groups:
            assert all(abs(level - grid[anchor]) <= loop.NODESET_REACH + 1e-9 for level in members)
    with pytest.raises(ValueError):
        loop.anchors([3.9], grid)


# Node voltages of an operating point

def test_raw_nodes_of_a_toy_operating_point(tmp_path):
    # The toy sampler's offset is 0.5 mV per volt of input, 1 mV per volt on
    # tp0, -2 mV per volt on tn5, 0.1 mV per volt of supply and 10 uV per degree.
    print("raw: node voltages of an operating point, written by the offset bench")
    with sampler.OffsetBench(toy_setup(tmp_path), "toy") as bench:
        offset = bench.read(0.7, 0, 0, 3.3, 27, raw="op.raw")
    nodes = spice.read_raw_nodes(tmp_path / "op.raw")
    assert len(nodes) == 1
    assert nodes[0]["vsig"] == pytest.approx(0.7)
    assert nodes[0]["vhold"] == pytest.approx(0.7 + offset, abs=1e-9)
    assert nodes[0]["vdd"] == pytest.approx(3.3)
    assert not any("#" in name or name.startswith("i(") for name in nodes[0])


def test_later_readings_start_from_the_first_one_at_their_input(tmp_path):
    print("offset bench: the first reading at an input seeds later readings, sweeps and walks that start there")
    path = [(3.3, 0.7), (3.3, 1.2), (3.0, 0.4)]
    with sampler.OffsetBench(toy_setup(tmp_path), "toy", path) as bench:
        first = bench.read(0.7, 0, 0, 3.3, 27)
        assert list(bench.seeds) == [(3.3, 0.7)] and bench.seeded == 0
        later = bench.read(0.7, 3, -2, 3.3, 85)
        walked = bench.walk(path, 1, 0, -40)
        again = bench.walk(path, 1, 0, 85)
        swept = bench.sweep([0.7, 0.9], 0, 1, 3.3, 27)
        assert bench.seeded == 3, "the second walk at the same codes reuses the first one's session"
        deck = (tmp_path / "toy_seeded_1.sp").read_text()
        assert ".nodeset v(vhold)=" in deck and "rshunt=1e12" in deck and "noopiter" not in deck

        # another input is read from scratch and seeds its own
        other = bench.read(1.2, 0, 0, 3.3, 27)
        assert sorted(bench.seeds) == [(3.3, 0.7), (3.3, 1.2)] and bench.seeded == 3
    assert first == pytest.approx(toy_offset(3.3, 0.7, 0, 0, 27), abs=2e-8)
    assert later == pytest.approx(toy_offset(3.3, 0.7, 3, -2, 85), abs=2e-8)
    assert walked == pytest.approx([toy_offset(vdd, vin, 1, 0, -40) for vdd, vin in path], abs=1e-9)
    assert again == pytest.approx([toy_offset(vdd, vin, 1, 0, 85) for vdd, vin in path], abs=1e-9)
    assert swept == pytest.approx([toy_offset(3.3, vin, 0, 1, 27) for vin in (0.7, 0.9)], abs=1e-9)
    assert other == pytest.approx(toy_offset(3.3, 1.2, 0, 0, 27), abs=2e-8)


def test_parts_at_one_corner_share_one_sweep(tmp_path, monkeypatch):
    print("loop: the swept operating points are made once for every part and bench at a corner")
    nominal = ".lib cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
    sample = "* typical sample 4\n.lib cornerMOShv.lib mos_tt_mismatch\n.option seed=4\n.temp 27\n.param vdd=3.3\n"
    calls = []

    def fake_swept(setup, name="loop"):
        calls.append(setup.folder.name)
        return [0.1, 0.2], [{"vsig": 0.1}, {"vsig": 0.2}]

    monkeypatch.setattr(loop, "swept", fake_swept)
    spec = tmp_path / "spec"
    first = toy_setup(spec / "loop" / "typical_sample_4", sample)
    others = [toy_setup(spec / "loop" / "typical", nominal), toy_setup(spec / "model" / "typical", nominal)]
    hot = toy_setup(spec / "loop" / "typical_hot", nominal.replace("27", "85"))
    assert loop.condition_key(first) == loop.condition_key(others[0]) != loop.condition_key(hot)
    sweeps = [loop.shared_sweep(setup) for setup in (first, *others, hot)]
    assert calls == ["typical_sample_4", "typical_hot"]
    assert sweeps[0] == sweeps[1] == sweeps[2] == ([0.1, 0.2], [{"vsig": 0.1}, {"vsig": 0.2}])


def test_primed_readings_come_from_one_sweep(tmp_path):
    print("offset bench: first readings at two inputs from one DC sweep, which seeds the later ones")
    with sampler.OffsetBench(toy_setup(tmp_path), "toy") as bench:
        bench.prime([0.1, 3.2], 3.3, 27, 2, -1)
        assert sorted(bench.seeds) == [(3.3, 0.1), (3.3, 3.2)]
        low = bench.read(0.1, 2, -1, 3.3, 27)
        high, nodes = bench.read_nodes(3.2, 2, -1, 3.3, 27)
        assert bench.seeded == 0 and bench.points == 0, "the primed readings need no session of their own"
        assert nodes["vhold"] - nodes["vsig"] == high

        # other codes or another temperature start from the seed in a session of their own
        other = bench.read(0.1, 0, 0, 3.3, 85)
        assert bench.seeded == 1
        bench.prime([0.1, 3.2], 3.3, 27)
        assert bench.sweeps == 1, "seeded levels are not swept again"
        with pytest.raises(ValueError):
            bench.prime([0.1, 0.25, 3.2], 3.0, 27)
    assert low == pytest.approx(toy_offset(3.3, 0.1, 2, -1, 27), abs=2e-8)
    assert high == pytest.approx(toy_offset(3.3, 3.2, 2, -1, 27), abs=2e-8)
    assert other == pytest.approx(toy_offset(3.3, 0.1, 0, 0, 85), abs=2e-8)


DAC_DECK = """* trim DAC alone at one code
.lib {kit}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib {kit}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
{netlist}
.option klu
vsupply vdd 0 3.3
vground vss 0 0
iref iref 0 2u
vpd pd_h 0 0
vpdb pd_hb 0 3.3
{pins}
vout iout 0 1.5
xdac vdd vss pd_h pd_hb iref code5 code4 code3 code2 code1 code0 iout lomrail_trim_dac
.control
set num_threads=1
op
set filetype=ascii
write dac.raw
.endc
.end
"""


@pytest.mark.parametrize("code", [0, 13, -31, 22])
def test_dac_logic_matches_the_dac_itself(tmp_path, code):
    print(f"dac logic: the logic nodes that seed a reading, against the DAC's own operating point at code {code:+d}")
    netlist = Path(__file__).parent.parent / "build" / "xschem" / "lomrail_trim_dac.spice"
    assert netlist.is_file(), "make netlists first"
    pins = "\n".join(f"vcode{5 - index} code{5 - index} 0 {3.3 * bit:g}" for index, bit in enumerate(sampler.code_bits(code)))
    # xschem writes the top cell's subcircuit lines as comments
    cell = netlist.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
    deck = DAC_DECK.format(kit=spice.kit_root(), netlist=cell, pins=pins)
    spice.run(deck, tmp_path, "dac")
    nodes = {f"xbench.xdut.xtrimp.{name[len('xdac.'):]}": value
             for name, value in spice.read_raw_nodes(tmp_path / "dac.raw")[0].items() if name.startswith("xdac.")}

    # from the gate lines alone, the formula gives every logic node of this code
    lines = {name: (value if name.endswith(("pgate", "ngate")) else -1.0) for name, value in nodes.items()}
    logic = sampler.dac_logic(lines, code, 0, 3.3)
    written = [name for name in logic if logic[name] != lines[name]]
    assert len(written) == 7 + 3 * sampler.CODE_BITS
    for name in written:
        assert logic[name] == pytest.approx(nodes[name], abs=0.05), name


def test_raw_nodes_fail_on_a_missing_or_cut_file(tmp_path):
    print("raw: a missing file, a file that is not raw, a file cut short")
    with pytest.raises(SimulationError):
        spice.read_raw_nodes(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("offset = 1\n")
    with pytest.raises(SimulationError):
        spice.read_raw_nodes(tmp_path / "text.raw")
    lines = ["Title: t", "Plotname: Operating Point", "Flags: real", "No. Variables: 2", "No. Points: 1",
             "Variables:", "\t0\tv(a)\tvoltage", "\t1\tv(b)\tvoltage", "Values:", " 0\t1.5"]
    (tmp_path / "cut.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        spice.read_raw_nodes(tmp_path / "cut.raw")
    (tmp_path / "whole.raw").write_text("\n".join(lines + ["\t2.5"]) + "\n")
    assert spice.read_raw_nodes(tmp_path / "whole.raw") == [{"a": 1.5, "b": 2.5}]


def test_nodeset_lines_keep_the_fixture_nodes_only():
    print("nodesets: every node, or only those inside the fixture")
    nodes = {"vdd": 3.3, "xbench.vin": 1.25, "xbench.xdut.vbn": 0.61}
    assert spice.nodeset_lines(nodes).count(".nodeset") == 3
    assert spice.nodeset_lines(nodes, inside="xbench.") == ".nodeset v(xbench.vin)=1.25\n.nodeset v(xbench.xdut.vbn)=0.61\n"


# Trim codes shared by the benches of one run

class Counted:
    def __init__(self, code_p, code_n):
        self.calls = 0
        self.codes = (code_p, code_n)

    def __call__(self):
        self.calls += 1
        return (trim.Search(self.codes[0], 1e-4, True, {0: 1e-3, self.codes[0]: 1e-4}),
                trim.Search(self.codes[1], -2e-4, True, {0: -1e-3, 1: -5e-4, self.codes[1]: -2e-4}))


def test_a_part_is_trimmed_once_a_run(tmp_path):
    print("shared trim: a second bench reads the first one's codes, another part is trimmed again")
    spec = tmp_path / "spec"
    first = Counted(-9, 2)
    p, n = trim.shared_trim(toy_setup(spec / "wake" / "typical_sample_3"), first)
    assert (p["code"], n["code"], p["readings"], n["readings"]) == (-9, 2, 2, 3) and first.calls == 1

    # the same part in another bench's folder, its header differing only in comments and temperature
    second = Counted(5, 5)
    header = "* typical sample 3, thd bench\n.param vdd=3.3\n.param vddd=1.2\n.temp 85\n"
    p, n = trim.shared_trim(toy_setup(spec / "thd" / "typical_sample_3", header), second)
    assert (p["code"], n["code"]) == (-9, 2) and second.calls == 0

    # another mismatch draw and another supply are other parts
    third = Counted(4, -1)
    p, n = trim.shared_trim(toy_setup(spec / "trim" / "typical_sample_4", ".option seed=4\n" + header), third)
    assert (p["code"], n["code"]) == (4, -1) and third.calls == 1
    fourth = Counted(1, 1)
    trim.shared_trim(toy_setup(spec / "full" / "slow", vdd=3.0), fourth)
    assert fourth.calls == 1


def test_a_failed_trim_leaves_no_codes(tmp_path):
    print("shared trim: a trim that fails is tried again by the next bench")
    spec = tmp_path / "spec"

    def failing():
        raise trim.TrimError("the trim code does not move the offset")

    with pytest.raises(trim.TrimError):
        trim.shared_trim(toy_setup(spec / "wake" / "typical"), failing)
    again = Counted(0, 0)
    trim.shared_trim(toy_setup(spec / "full" / "typical"), again)
    assert again.calls == 1


# Transient decks tried with fast gmin stepping first

def test_a_failed_fast_operating_point_is_run_again_plainly(tmp_path, monkeypatch):
    print("fast first: a failed run is repeated with the plain deck, a time-out is not")
    decks = []

    def failing(message):
        def attempt(deck, folder, name, timeout=900):
            decks.append(deck)
            if len(decks) == 1:
                raise SimulationError(message)
            return {"done": 1.0}
        return attempt

    deck = "* toy\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    monkeypatch.setattr(spice, "run", failing("toy.sp: Error: gmin stepping failed"))
    assert sampler.run_fast_first(deck, tmp_path, "toy") == {"done": 1.0}
    assert decks == [deck.replace("\n.control\n", f"\n.{sampler.FAST_OPTIONS}\n.control\n"), deck]

    decks.clear()
    monkeypatch.setattr(spice, "run", failing("toy.sp: no result within 3600 s"))
    with pytest.raises(SimulationError):
        sampler.run_fast_first(deck, tmp_path, "toy")
    assert len(decks) == 1
    with pytest.raises(ValueError):
        sampler.run_fast_first("* no control\n.end\n", tmp_path, "toy")

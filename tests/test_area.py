"""Area table from device sums and drawn cells."""

import pytest

from lomrail import area
from lomrail.area import AreaError


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("0.45u", 0.45e-6), ("36.5U", 36.5e-6), ("10f", 10e-15),
                                         ("1meg", 1e6), ("2", 2.0), ("1e-6", 1e-6), ("3m", 3e-3)])
def test_spice_numbers(text, value):
    assert area.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u1", "1..2u", "abc"])
def test_spice_number_rejects_garbled_text(text):
    with pytest.raises(AreaError):
        area.spice_number(text)


NETLIST = """** sch_path: toy
**.subckt toy a b d g s vss
XM1 d g s vss sg13_hv_nmos w=4u l=2u ng=2 m=1
XM2 d g s vss sg13_hv_pmos
+ w=1u l=0.5u ng=1 m=3
XR1 a b vss rppd w=1u l=19u m=1 b=0
XC1 a b cap_cmim w=18u l=18u m=1
XW a vss cparasitic C=10f
**.ends
"""


def test_device_areas_of_a_known_netlist():
    print("area: 8 + 1.5 um2 of gates, one 19 um2 resistor, one 324 um2 capacitor, a wire load left out")
    devices = area.device_areas(NETLIST)
    assert devices.gates == pytest.approx(9.5)
    assert devices.resistors == pytest.approx(19.0)
    assert devices.capacitors == pytest.approx(324.0)
    assert devices.count == 4 and devices.total == pytest.approx(352.5)


@pytest.mark.parametrize("line, message", [
    ("XD a b nokit_diode w=1u l=1u", "unknown device"),
    ("XM1 d g s b sg13_hv_nmos w=1u ng=1", "without l"),
    ("XM1 d g s b sg13_hv_nmos w=0u l=1u", "zero"),
])
def test_device_areas_fail_on_an_unknown_or_unsized_device(line, message):
    with pytest.raises(AreaError, match=message):
        area.device_areas(line)


DAC = """** sch_path: toy dac
**.subckt toy_dac vdd vss
XM1 a b vdd vdd sg13_hv_pmos w=200u l=2u ng=32 m=1
xbit4 vdd vss toy_bit
xbit3 vdd vss toy_bit
**.ends
* expanding   symbol:  toy_bit.sym
.subckt toy_bit vdd vss
XM1 a b vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xhalf vdd vss toy_half m=2
.ends
.subckt toy_half vdd vss
XM1 a b vss vss sg13_hv_nmos w=0.6u l=0.5u ng=1 m=1
.ends
"""


def test_cell_devices_follow_the_subcircuits_in_a_leaf():
    print("area: a 400 um2 mirror and two bits of 0.5 + 2 x 0.3 um2, the bits written into the leaf's netlist")
    devices = area.cell_devices(DAC)
    assert devices.gates == pytest.approx(400 + 2 * (0.5 + 2 * 0.3))
    assert devices.count == 1 + 2 * 3


def test_cell_devices_fail_on_a_subcircuit_that_holds_itself():
    with pytest.raises(AreaError, match="contains itself"):
        area.cell_devices(".subckt loop a\nx1 a loop\n.ends\nx2 a loop\n")


UPPER = """* toy upper levels
.subckt lomrail_buffer vdd vss
xinput vdd vss lomrail_input
xfold vdd vss lomrail_fold
xoutput vdd vss lomrail_output
xtrimp vdd vss lomrail_trim_dac
xtrimn vdd vss lomrail_trim_dac
.ends
.subckt lomrail_core vhold vdd vss
xbias vdd vss lomrail_bias
xbuffer vdd vss lomrail_buffer
xctrl vdd vss lomrail_ctrl
xswitch vdd vss lomrail_switch
xchold vhold vss cap_cmim w=36u l=36u m=1
xcwire vhold vss cparasitic C=20f
.ends
"""

LEAVES = {
    "lomrail_input": "XM1 d g s b sg13_hv_nmos w=10u l=1u ng=1 m=1",
    "lomrail_fold": "XM1 d g s b sg13_hv_pmos w=5u l=2u ng=1 m=1",
    "lomrail_bias": "XR1 a b vss rppd w=1u l=40u m=1 b=0",
    "lomrail_output": "XC1 a b cap_cmim w=10u l=10u m=1",
    "lomrail_trim_dac": "XM1 d g s b sg13_hv_nmos w=2u l=1u ng=1 m=1",
    "lomrail_switch": "XM1 d g s b sg13_hv_nmos w=1u l=1u ng=1 m=1",
    "lomrail_ctrl": "XM1 d g s b sg13_hv_pmos w=1u l=2u ng=1 m=1",
}


def test_leaf_copies_count_through_the_levels():
    print("area: the trim DAC is placed twice inside the buffer")
    bodies = area.subcircuits(UPPER)
    copies = area.leaf_copies(bodies, "lomrail_core", set(LEAVES))
    assert copies["lomrail_trim_dac"] == 2
    assert all(copies[cell] == 1 for cell in LEAVES if cell != "lomrail_trim_dac")


def toy_root(root, drawn=((10, 20), (30, 10))):
    import klayout.db as db

    (root / "build" / "xschem").mkdir(parents=True)
    (root / "build" / "layout").mkdir(parents=True)
    (root / "spice").mkdir()
    for cell, line in LEAVES.items():
        (root / "build" / "xschem" / f"{cell}.spice").write_text(f"**.subckt {cell}\n{line}\n**.ends\n")
    (root / "spice" / "lomrail.spice").write_text(UPPER)
    (root / "spice" / "lomrail_buffer.spice").write_text("* buffer inside lomrail.spice here\n")

    # draw each cell as one box
    for cell, (width, height) in zip(area.DRAWN, drawn):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, width * 1000, height * 1000))
        layout.write(str(root / "build" / "layout" / f"{cell}.gds"))
    return root


def test_area_table_of_a_toy_macro(tmp_path, capsys):
    print("area: factors 20 and 30 from the drawn cells, 25 pooled, a 36 um capacitor with its ring")
    rows, factors = area.estimate(toy_root(tmp_path))
    assert factors["lomrail_input"] == pytest.approx(20) and factors["lomrail_fold"] == pytest.approx(30)
    assert factors["pooled"] == pytest.approx(25)
    by_block = {row.block: row for row in rows}
    assert by_block["lomrail_bias"].area == pytest.approx(1000) and by_block["lomrail_bias"].source == "estimate"
    assert (by_block["lomrail_bias"].low, by_block["lomrail_bias"].high) == pytest.approx((800, 1200))
    assert by_block["lomrail_trim_dac"].copies == 2
    assert by_block["lomrail_fold"].area == pytest.approx(300) and by_block["lomrail_fold"].source == "drawn"
    assert by_block["hold capacitor (upper levels)"].area == pytest.approx(40 * 40)

    assert area.main(["--root", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "macro_area_um2 = 7219" in printed and "blocks_area_um2 = 5775" in printed


def test_area_fails_without_a_drawn_cell(tmp_path, capsys):
    toy_root(tmp_path)
    (tmp_path / "build" / "layout" / "lomrail_fold.gds").unlink()
    assert area.main(["--root", str(tmp_path)]) == 1
    assert "make layout" in capsys.readouterr().err

"""Layout rule check: LU.b and wide-line spacing on small layouts."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT

RULES = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# GDS layers by the kit's names
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def build_case(name, folder):
    """Write the rectangles of a case file (LAYER x1 y1 x2 y2 in um) as a GDS and return
    its path and the expected outcome (a rule and a count, or clean)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    expect = None
    for line in (CASES / f"{name}.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "expect":
            expect = words[1:]
            continue
        layer = layout.layer(*LAYERS[words[0]])
        top.shapes(layer).insert(db.DBox(*(float(word) for word in words[1:5])))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path, expect


def run_rules(*paths):
    result = subprocess.run([PYTHON, str(RULES), *(str(path) for path in paths)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def violations(output):
    return [line for line in output.splitlines() if " violation: " in line]


@pytest.mark.parametrize("name", ["rules_latchup", "rules_metal1_wide", "rules_metal3_wide",
                                  "rules_metal2_huge", "rules_topmetal2_wide"])
def test_violation_found(name, tmp_path):
    path, (rule, count) = build_case(name, tmp_path)
    result = run_rules(path)
    assert result.returncode != 0
    found = violations(result.stdout)
    assert len(found) == int(count)
    assert all(line.startswith(f"{rule} violation: ") for line in found)
    assert "rules: FAIL" in result.stdout


def test_latchup_place(tmp_path):
    path, _ = build_case("rules_latchup", tmp_path)
    found = violations(run_rules(path).stdout)
    assert "at (0.000, 0.000; 1.000, 10.000)" in found[0]


def test_clean_case_passes(tmp_path):
    path, expect = build_case("rules_clean", tmp_path)
    assert expect == ["clean"]
    result = run_rules(path)
    assert result.returncode == 0
    assert violations(result.stdout) == []
    assert f"rules: {path}: 0 violations" in result.stdout
    for rule in ("LU.b", "M1.e", "M1.f", "M2.e", "M5.f", "TM2.bR"):
        assert f"\n{rule}: " in result.stdout


def test_missing_layout_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stdout


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = run_rules(path)
    assert result.returncode != 0
    assert "cannot be read" in result.stdout


def test_missing_layout_among_good_ones_fails(tmp_path):
    path, _ = build_case("rules_clean", tmp_path)
    result = run_rules(path, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "rules: FAIL" in result.stdout

"""Latch-up and wide-metal rule check on layouts of known answer."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "check_rules.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rule_cases.py"
TOP = "row"

# LU.b and wide-metal violations of each drawn case
EXPECTED = {
    "clean": (0, 0),
    "lu_far": (1, 0),
    "lu_near": (0, 0),
    "lu_strip": (1, 0),
    "lu_diagonal_near": (0, 0),
    "lu_diagonal_far": (1, 0),
    "lu_in_well": (0, 0),
    "lu_uncontacted_tie": (1, 0),
    "m1_run_2": (0, 1),
    "m1_run_0p5": (0, 0),
    "m1_run_1": (0, 0),
    "m1_narrow": (0, 0),
    "m1_space_0p23": (0, 0),
    "m1_width_0p35": (0, 1),
    "m2_width_0p35": (0, 0),
    "m2_space_0p23": (0, 1),
    "m2_run_1": (0, 0),
    "m3_space_0p23": (0, 1),
    "m4_space_0p23": (0, 1),
    "m5_space_0p23": (0, 1),
    "m2_both_wide": (0, 1),
    "plate_0p5": (0, 1),
    "plate_0p7": (0, 0),
    "plate_0p2": (0, 1),
    "plate_run_8": (0, 0),
    "plate_width_8": (0, 0),
    "m1_plate_0p5": (0, 1),
    "m1_plate_0p7": (0, 0),
    "m1_plate_run_8": (0, 0),
    "m1_plate_width_8": (0, 0),
    "tm2_space_4": (0, 1),
    "tm2_space_5": (0, 0),
    "tm2_run_40": (0, 0),
    "tm2_width_4p5": (0, 0),
    "tm1_space_4": (0, 0),
    "lu_2_wide_1": (2, 1),
    "lu_1_wide_2": (1, 2),
    "metal1_2_metal3_1": (0, 3),
    "metal1_1_metal3_2": (0, 3),
}

# where each single violation is reported on stderr
LISTED = {
    "lu_far": "LU.b N+ area (26.000, 0.000; 27.000, 1.000)",
    "lu_strip": "over (21.000, 0.000; 26.000, 1.000)",
    "m1_run_2": "M1.e (0.22 um) Metal1 gap at (0.500, 0.000; 0.700, 2.000)",
    "m3_space_0p23": "Mn.e (0.24 um) Metal3 gap at (0.500, 0.000; 0.730, 2.000)",
    "m5_space_0p23": "Metal5 gap",
    "plate_0p5": "Mn.f (0.6 um) Metal2 gap at (12.000, 0.000; 12.500, 12.000)",
    "plate_0p2": "Mn.e (0.24 um) Mn.f (0.6 um) Metal2 gap",
    "m1_plate_0p5": "M1.f (0.6 um) Metal1 gap at (12.000, 0.000; 12.500, 12.000)",
    "tm2_space_4": "TM2.bR (5.0 um) TopMetal2 gap at (6.000, 0.000; 10.000, 60.000)",
}


def python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set, so there is no Python with the klayout module")
    return executable


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    print(f"drawing rule cases in {folder}")
    subprocess.run([python(), str(GENERATOR), str(folder)], check=True, capture_output=True, text=True)
    return folder


def check(path, top=TOP):
    print(f"checking {Path(path).name}")
    return subprocess.run([python(), str(SCRIPT), str(path), top], capture_output=True, text=True)


def figures(result):
    """The two figures, each printed exactly once."""
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^(lu_b_violations|wide_metal_violations) = (\d+)$", result.stdout, re.MULTILINE)
    names = [name for name, value in found]
    assert sorted(names) == ["lu_b_violations", "wide_metal_violations"], result.stdout
    values = dict(found)
    return int(values["lu_b_violations"]), int(values["wide_metal_violations"])


@pytest.mark.parametrize("name", EXPECTED)
def test_violation_count(cases, name):
    result = check(cases / f"{name}.gds")
    measured = figures(result)
    print(f"  LU.b {measured[0]}, wide metal {measured[1]}, expected {EXPECTED[name]}")
    assert measured == EXPECTED[name]
    assert len(result.stderr.strip().splitlines()) == sum(measured)


@pytest.mark.parametrize("name", LISTED)
def test_violation_is_listed(cases, name):
    result = check(cases / f"{name}.gds")
    print(f"  {result.stderr.strip()}")
    assert LISTED[name] in result.stderr


def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert "violations =" not in result.stdout


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 40], ids=["empty", "text"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = check(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "violations =" not in result.stdout


def test_truncated_file_fails(cases, tmp_path):
    whole = (cases / "clean.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = check(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "violations =" not in result.stdout


def test_missing_top_cell_fails(cases):
    result = check(cases / "clean.gds", top="sense_row")
    assert result.returncode != 0
    assert "no cell sense_row" in result.stderr
    assert "violations =" not in result.stdout


def test_layout_without_any_rule_layer_fails(cases):
    result = check(cases / "foreign_layers.gds")
    assert result.returncode != 0
    assert "no shape on any layer" in result.stderr


def test_grid_too_coarse_for_a_rule_fails(cases):
    result = check(cases / "coarse_grid.gds")
    assert result.returncode != 0
    assert "database units" in result.stderr
    assert "violations =" not in result.stdout

"""Read SNM measurement on butterflies of known answer."""

import shutil

import pytest

from measure import snm
from tests.spice import ROOT

CASES = ROOT / "tests/cases/snm"

# Ideal inverters with trip points a (forward) and b (backward) at 1.08 V give
# lobes of min(a, 1.08 - b) and min(1.08 - a, b). The cases' linear transitions,
# 20 mV wide, lower each lobe by half that width: 530 mV and 390 mV here.
TOLERANCE_MV = 4


def snm_mv(folder):
    return snm.measure(folder) * 1000


@pytest.mark.parametrize("case, expected_mv", [
    ("symmetric", 530),
    ("upper_lobe_small", 390),
    ("lower_lobe_small", 390),
])
def test_known_square(case, expected_mv):
    value = snm_mv(CASES / case)
    print(f"{case}: {value:.1f} mV, expected {expected_mv} mV")
    assert abs(value - expected_mv) < TOLERANCE_MV


def test_smaller_lobe_in_both_orders():
    upper = snm_mv(CASES / "upper_lobe_small")
    lower = snm_mv(CASES / "lower_lobe_small")
    print(f"upper lobe small: {upper:.1f} mV, lower lobe small: {lower:.1f} mV")
    assert abs(upper - 390) < TOLERANCE_MV
    assert abs(lower - 390) < TOLERANCE_MV


def test_swapped_files_fail(tmp_path):
    source = CASES / "upper_lobe_small"
    shutil.copy(source / snm.FORWARD, tmp_path / snm.BACKWARD)
    shutil.copy(source / snm.BACKWARD, tmp_path / snm.FORWARD)
    with pytest.raises(snm.MeasureError, match="swept node"):
        snm.measure(tmp_path)


def test_missing_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "symmetric" / snm.FORWARD, tmp_path)
    assert snm.main(["snm", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert "read_snm_mv" not in output.out
    assert "missing" in output.err


def test_garbled_file_fails(tmp_path, capsys):
    shutil.copytree(CASES / "symmetric", tmp_path, dirs_exist_ok=True)
    lines = (tmp_path / snm.BACKWARD).read_text().splitlines()
    lines[50] = lines[50].replace("e-01", "e-O1")
    (tmp_path / snm.BACKWARD).write_text("\n".join(lines) + "\n")
    assert snm.main(["snm", str(tmp_path)]) != 0
    assert "read_snm_mv" not in capsys.readouterr().out


def test_short_file_fails(tmp_path):
    shutil.copytree(CASES / "symmetric", tmp_path, dirs_exist_ok=True)
    lines = (tmp_path / snm.FORWARD).read_text().splitlines()
    (tmp_path / snm.FORWARD).write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(snm.MeasureError, match="fewer than"):
        snm.measure(tmp_path)


def test_no_folder_fails(tmp_path):
    assert snm.main(["snm", str(tmp_path / "absent")]) != 0


def test_prints_figure(capsys):
    assert snm.main(["snm", str(CASES / "symmetric")]) == 0
    printed = capsys.readouterr().out.strip()
    name, value = printed.split(" = ")
    assert name == "read_snm_mv"
    assert abs(float(value) - 530) < TOLERANCE_MV

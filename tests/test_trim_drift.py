"""Trim drift figures on decision files of known answer."""

import pathlib
import shutil

import pytest

from measure import trim_drift

CASES = pathlib.Path(__file__).resolve().parent / "cases"

COLD_WORST = {"drift_code_cold": 7, "drift_code_hot": 3, "drift_residual_cold_mv": 0.2,
              "drift_residual_hot_mv": 1.0, "drift_cold_hot_mv": 10.0, "drift_hot_cold_mv": 4.0,
              "trim_drift_mv": 10.0}
HOT_WORST = {"drift_code_cold": -2, "drift_code_hot": -5, "drift_residual_cold_mv": 0.3,
             "drift_residual_hot_mv": 0.6, "drift_cold_hot_mv": 4.0, "drift_hot_cold_mv": 10.0,
             "trim_drift_mv": 10.0}


def measure(path):
    print(f"measuring {path.name}")
    return trim_drift.figures(*trim_drift.read(path))


def edited(tmp_path, change):
    lines = (CASES / "trim_drift_cold_worst.txt").read_text().splitlines()
    path = tmp_path / trim_drift.DECISIONS
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("case, expected", [("trim_drift_cold_worst.txt", COLD_WORST),
                                            ("trim_drift_hot_worst.txt", HOT_WORST)])
def test_larger_drift_in_either_direction(case, expected):
    figures = measure(CASES / case)
    for name, value in expected.items():
        print(f"  {name}: {figures[name]:.4f} against {value:.4f}")
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_code_off_the_search_fails(tmp_path):
    print("moving the last calibration decision to another code")
    def change(lines):
        index = next(i for i, line in enumerate(lines) if line.startswith("0 0 1 7 "))
        lines[index] = lines[index].replace("0 0 1 7 ", "0 0 1 5 ")
        return lines
    with pytest.raises(trim_drift.MeasureError, match="search"):
        measure(edited(tmp_path, change))


def test_read_at_another_code_fails(tmp_path):
    print("reading hot at a code the search did not reach")
    def change(lines):
        return [line.replace("0 2 1 7 ", "0 2 1 6 ", 1) if line.startswith("0 2 1 7 -1.8") else line
                for line in lines]
    with pytest.raises(trim_drift.MeasureError, match="calibrated code"):
        measure(edited(tmp_path, change))


def test_decisions_out_of_order_fail(tmp_path):
    print("swapping the outcome of the two closest hot reads")
    def change(lines):
        out = []
        for line in lines:
            if line.startswith("0 2 ") and line.split()[4] in ("-9.900000e-03", "-1.010000e-02"):
                fields = line.split()
                fields[5] = "2e-07" if fields[5] == "1.32" else "1.32"
                line = " ".join(fields)
            out.append(line)
        return out
    with pytest.raises(trim_drift.MeasureError, match="not monotonic"):
        measure(edited(tmp_path, change))


def test_undecided_output_fails(tmp_path):
    print("leaving one hot read at mid-supply")
    def change(lines):
        return [line.rsplit(" ", 1)[0] + " 0.66" if line.startswith("0 2 1 7 -2.0") else line
                for line in lines]
    with pytest.raises(trim_drift.MeasureError, match="undecided"):
        measure(edited(tmp_path, change))


def test_missing_garbled_and_headless_files_fail(tmp_path):
    print("reading a missing file, a garbled line and a file with no extremes")
    with pytest.raises(trim_drift.MeasureError, match="cannot read"):
        measure(tmp_path / "none.txt")
    with pytest.raises(trim_drift.MeasureError, match="six numbers"):
        measure(edited(tmp_path, lambda lines: lines + ["0 1 1 7 x 1.08"]))
    with pytest.raises(trim_drift.MeasureError, match="two extremes"):
        measure(edited(tmp_path, lambda lines: lines[1:]))


def test_main_fails_on_a_missing_file(tmp_path):
    print("running the script on an empty folder")
    assert trim_drift.main(["trim_drift", str(tmp_path)]) == 1
    shutil.copy(CASES / "trim_drift_cold_worst.txt", tmp_path / trim_drift.DECISIONS)
    assert trim_drift.main(["trim_drift", str(tmp_path)]) == 0

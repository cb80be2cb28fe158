"""Trim transfer figures on decision files of known answer."""

import pathlib

import pytest

from measure import trim

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# 1 mV at the centre and 2 mV a step over the 32 positions from -15.5 to +15.5 steps
LINEAR = {
    "trim_step_mv": 2.0,
    "trim_step_max_ratio": 1.0,
    "trim_nonmonotonic": 0,
    "trim_offset_m15_mv": 30.0,
    "trim_offset_0_mv": 1.0,
    "trim_offset_p15_mv": 32.0,
    "trim_range_mv": 31.0,
}

# the same with one 6 mV step: 66 mV over 31 steps
WIDE = {"trim_step_mv": 66 / 31, "trim_step_max_ratio": 6 / (66 / 31), "trim_nonmonotonic": 0,
        "trim_offset_p15_mv": 36.0}


def measure(name):
    print(f"measuring {name}")
    return trim.figures(*trim.read(CASES / name))


def check(figures, expected):
    for name, value in expected.items():
        print(f"  {name}: {figures[name]:.4f} against {value:.4f}")
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_linear_trim():
    check(measure("trim_linear.txt"), LINEAR)


@pytest.mark.parametrize("case", ["trim_wide_first.txt", "trim_wide_last.txt"])
def test_widest_step_in_either_place(case):
    check(measure(case), WIDE)


def test_step_that_goes_back_is_counted():
    check(measure("trim_swapped_codes.txt"), {"trim_nonmonotonic": 1, "trim_step_max_ratio": 2.0})


def test_swapped_sign_fails(tmp_path):
    print("swapping the sign bit of every decision")
    lines = (CASES / "trim_linear.txt").read_text().splitlines()
    swapped = lines[:2] + [f"{1 - int(line.split()[0])} {line.split(' ', 1)[1]}" for line in lines[2:]]
    (tmp_path / trim.DECISIONS).write_text("\n".join(swapped) + "\n")
    with pytest.raises(trim.MeasureError, match="wrong way"):
        trim.figures(*trim.read(tmp_path / trim.DECISIONS))


def test_decisions_out_of_order_in_the_split_fail(tmp_path):
    print("reading a code whose decisions turn over twice")
    lines = (CASES / "trim_linear.txt").read_text().splitlines()
    lines.append("1 4 5.0e-3 1.2")
    lines.append("1 4 6.0e-3 0.0")
    (tmp_path / trim.DECISIONS).write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.MeasureError, match="not monotonic"):
        trim.figures(*trim.read(tmp_path / trim.DECISIONS))


def test_undecided_sample_fails(tmp_path):
    print("reading a decision at mid-supply")
    lines = (CASES / "trim_linear.txt").read_text().splitlines()
    lines.append("0 3 0.0 0.6")
    (tmp_path / trim.DECISIONS).write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.MeasureError, match="undecided"):
        trim.figures(*trim.read(tmp_path / trim.DECISIONS))


def test_missing_code_fails(tmp_path):
    print("reading a file without code +15")
    lines = [line for line in (CASES / "trim_linear.txt").read_text().splitlines()
             if not line.startswith("1 15 ")]
    (tmp_path / trim.DECISIONS).write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.MeasureError, match="no decisions at code"):
        trim.figures(*trim.read(tmp_path / trim.DECISIONS))


def test_missing_file_fails(tmp_path):
    print("reading an empty folder")
    assert trim.main(["trim", str(tmp_path)]) == 1


def test_garbled_files_fail(tmp_path):
    print("reading a file without its supply, one without a header and one with text in a row")
    lines = (CASES / "trim_linear.txt").read_text().splitlines()
    for text in (lines[1:], [lines[0]] + lines[2:], lines[:5] + ["1 2 x 1.2"] + lines[5:]):
        (tmp_path / trim.DECISIONS).write_text("\n".join(text) + "\n")
        assert trim.main(["trim", str(tmp_path)]) == 1

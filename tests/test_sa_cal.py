"""Sense row calibration figures on waveforms of known answer."""

import pathlib

import pytest

from measure import sa_cal

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# Two amplifiers: offsets +7 and -5 mV before trim, codes -1 and +2 at 2.5 mV a step,
# so +4.5 and 0 mV after trim; the first misreads the +4 mV forced split.
EXPECTED = {
    "pretrim_mv": 7.0,
    "residual_mv": 4.5,
    "trim_step_mv": 2.5,
    "trim_margin_mv": 30.5,
    "min_split_mv": 5.0,
    "cal_cycles": 7,
    "q_undecided": 0,
    "code_mismatch": 0,
    "trim_to_sae_ns": 5.2,
}


def check(figures, expected):
    for name, value in expected.items():
        print(f"  {name}: {figures[name]:.3f} against {value}")
        assert figures[name] == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("case", ["sa_cal_two.txt", "sa_cal_two_swapped.txt"])
def test_worst_amplifier_in_either_order(case):
    print(f"measuring {case}")
    check(sa_cal.measure(CASES / case), EXPECTED)


def test_codes_and_signs():
    figures = sa_cal.measure(CASES / "sa_cal_two.txt")
    print(f"codes {figures['code_0']} and {figures['code_1']}")
    assert (figures["code_0"], figures["code_1"]) == (-1, 2)
    assert figures["pretrim_0_mv"] == pytest.approx(7.0)
    assert figures["residual_1_mv"] == pytest.approx(0.0)


def test_faults_are_counted():
    print("measuring a run with one undecided sample and one wrong code")
    figures = sa_cal.measure(CASES / "sa_cal_faults.txt")
    check(figures, {"q_undecided": 1, "code_mismatch": 1})


def test_missing_file_fails(tmp_path):
    print("reading an empty folder")
    assert sa_cal.main(["sa_cal", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    print("reading a file cut short and one without a signal")
    lines = (CASES / "sa_cal_two.txt").read_text().splitlines()
    (tmp_path / sa_cal.WAVES).write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    assert sa_cal.main(["sa_cal", str(tmp_path)]) == 1
    header = lines[0].replace(" ready ", " readx ")
    (tmp_path / sa_cal.WAVES).write_text("\n".join([header] + lines[1:]) + "\n")
    assert sa_cal.main(["sa_cal", str(tmp_path)]) == 1
    text = "\n".join(lines).replace("1.20000000e+00", "1.2O000000e+00", 1)
    (tmp_path / sa_cal.WAVES).write_text(text + "\n")
    assert sa_cal.main(["sa_cal", str(tmp_path)]) == 1

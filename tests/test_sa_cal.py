"""Sense row calibration figures on waveforms of known answer."""

import pathlib

import numpy as np
import pytest

from measure import sa_cal

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# Two amplifiers: offsets +7 and -5 mV before trim, codes -1 and +2 at 2.5 mV a step,
# so +4.5 and 0 mV after trim (0.5 mV as the fine points bracket it); the first misreads
# the +4 mV forced split. Codes +15 and -15 move the offsets to +44.5 and +32.5 mV, and to
# -30.5 and -42.5 mV, so the first has 30.5 mV left on its negative side.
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


def test_split_is_read_before_the_kickback():
    print("measuring a run whose inputs fall apart by 100 mV just after SAE starts")
    check(sa_cal.measure(CASES / "sa_cal_kick.txt"), EXPECTED)


def test_codes_and_signs():
    figures = sa_cal.measure(CASES / "sa_cal_two.txt")
    print(f"codes {figures['code_0']} and {figures['code_1']}")
    assert (figures["code_0"], figures["code_1"]) == (-1, 2)
    assert figures["pretrim_0_mv"] == pytest.approx(7.0)
    assert figures["residual_1_mv"] == pytest.approx(0.5)
    assert figures["plus15_0_mv"] == pytest.approx(44.5)
    assert figures["minus15_1_mv"] == pytest.approx(-42.5)


def test_margin_on_the_needed_side():
    print("a positive offset is judged at code -15, a negative one at +15")
    before = np.array([7e-3, -5e-3])
    plus = np.array([44.5e-3, 4e-3])
    minus = np.array([-30.5e-3, -42.5e-3])
    margins = sa_cal.trim_margins(before, plus, minus, 2.5e-3)
    assert margins == pytest.approx([30.5e-3, 4e-3])
    print("with the trim polarity reversed the ends swap and the margins stay")
    margins = sa_cal.trim_margins(before, minus, plus, -2.5e-3)
    assert margins == pytest.approx([30.5e-3, 4e-3])
    print("an offset beyond the needed end gives a negative margin")
    margins = sa_cal.trim_margins(np.array([-40e-3]), np.array([-2.5e-3]), np.array([-77.5e-3]), 2.5e-3)
    assert margins == pytest.approx([-2.5e-3])


def test_turned_ramp_fails():
    print("measuring a pre-trim ramp that turns over three times")
    with pytest.raises(sa_cal.MeasureError, match="turn over 3 times"):
        sa_cal.measure(CASES / "sa_cal_turned.txt")


def test_offset_refuses_a_ramp_out_of_order():
    splits = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert sa_cal.offset(splits, [0, 0, 1, 1, 1]) == pytest.approx(-0.5e-3)
    assert sa_cal.offset(splits[::-1], [1, 1, 1, 0, 0]) == pytest.approx(-0.5e-3)
    print("one decision out of order in either direction")
    with pytest.raises(sa_cal.MeasureError):
        sa_cal.offset(splits, [0, 1, 0, 1, 1])
    with pytest.raises(sa_cal.MeasureError):
        sa_cal.offset(splits, [0, 0, 1, 0, 1])
    with pytest.raises(sa_cal.MeasureError):
        sa_cal.offset([0.0, 0.0], [0, 1])


def test_forced_code_must_reach_the_row():
    print("measuring a run whose row sees +14 where +15 is forced")
    with pytest.raises(sa_cal.MeasureError, match="code 14"):
        sa_cal.measure(CASES / "sa_cal_short_code.txt")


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

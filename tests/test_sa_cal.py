"""Sense row calibration figures on waveforms of known answer."""

import pathlib

import numpy as np
import pytest

from measure import sa_cal

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# Two amplifiers: offsets +7 and -5 mV before trim, codes -1 and +2 at 2.5 mV a step,
# so +4.5 and 0 mV after trim. Their own codes of -15 and +15 move them to -30.5 and
# +32.5 mV, so the first has 30.5 mV left on its side. The bisections resolve the
# pre-trim offsets to 2.5 mV, the side offsets to 1.28 mV and the residuals to 0.70 mV,
# and each figure is held to half of that. The first amplifier lies 3.25 mV beyond half
# its step, and reads right only from the top of its last bracket (4.92 mV).
EXPECTED = {
    "pretrim_mv": (7.0, 1.25),
    "residual_mv": (4.5, 0.36),
    "trim_step_mv": (2.5, 0.13),
    "trim_margin_mv": (30.5, 0.64),
    "min_split_mv": (4.92, 0.01),
    "residual_in_step": (1, 0),
    "cal_cycles": (7, 0),
    "q_undecided": (0, 0),
    "code_mismatch": (0, 0),
    "trim_to_sae_ns": (5.2, 1e-3),
}


def check(figures, expected):
    for name, (value, tolerance) in expected.items():
        print(f"  {name}: {figures[name]:.3f} against {value} within {tolerance}")
        assert figures[name] == pytest.approx(value, abs=tolerance + 1e-9), name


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
    assert figures["pretrim_0_mv"] == pytest.approx(7.0, abs=1.26)
    assert figures["pretrim_1_mv"] == pytest.approx(-5.0, abs=1.26)
    assert figures["residual_1_mv"] == pytest.approx(0.0, abs=0.36)
    assert figures["side_0_mv"] == pytest.approx(-30.5, abs=0.64)
    assert figures["side_1_mv"] == pytest.approx(32.5, abs=0.64)
    assert figures["step_0_mv"] == pytest.approx(2.5, abs=0.13)


def test_margin_on_the_needed_side():
    print("a positive offset is judged at code -15, a negative one at +15")
    before = np.array([7e-3, -5e-3])
    margins = sa_cal.trim_margins(before, np.array([-30.5e-3, 4e-3]), np.array([-15, 15]))
    assert margins == pytest.approx([30.5e-3, 4e-3])
    print("an offset beyond the needed end gives a negative margin")
    margins = sa_cal.trim_margins(np.array([-40e-3]), np.array([-2.5e-3]), np.array([15]))
    assert margins == pytest.approx([-2.5e-3])
    print("a code that adds to an offset of 5 mV fails, one that adds to 1 mV is judged")
    with pytest.raises(sa_cal.MeasureError, match="code 15"):
        sa_cal.trim_margins(np.array([5e-3]), np.array([42e-3]), np.array([15]))
    assert sa_cal.trim_margins(np.array([1e-3]), np.array([38e-3]), np.array([15])) == pytest.approx([38e-3])


def test_residual_beyond_half_a_step():
    print("residuals of 4.5 and 0.5 mV at steps of 2.5 and 6 mV, in both orders")
    after = np.array([4.5e-3, -0.5e-3])
    own_steps = np.array([2.5e-3, 6e-3])
    assert sa_cal.outside_step(after, own_steps) == 1
    assert sa_cal.outside_step(after[::-1], own_steps[::-1]) == 1
    print("half the step plus 1 mV is inside, just beyond it is outside")
    assert sa_cal.outside_step(np.array([-3.9e-3]), np.array([6e-3])) == 0
    assert sa_cal.outside_step(np.array([-4.1e-3]), np.array([6e-3])) == 1
    assert sa_cal.outside_step(np.array([4.1e-3]), np.array([6e-3])) == 1


def test_turned_ramp_fails():
    print("measuring a residual bisection whose +20 mV check reads low")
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
    with pytest.raises(sa_cal.MeasureError, match="code (-)?14"):
        sa_cal.measure(CASES / "sa_cal_short_code.txt")


def test_faults_are_counted():
    print("measuring a run with one undecided sample and one wrong code")
    figures = sa_cal.measure(CASES / "sa_cal_faults.txt")
    check(figures, {"q_undecided": (1, 0), "code_mismatch": (1, 0)})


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

"""Macro testbench figures on waveforms of known answer."""

import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

from measure import macro
from measure.waveform import WaveformError, read

CASES = pathlib.Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("make_macro_cases", CASES / "make_macro_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

WEAK_RATIO = 1 - 3 * np.hypot(2.0, 1.0) / 20.0


def figures(name, waves=None):
    waves = waves or read(CASES / name)
    return macro.figures(waves, cases.VDD, cases.short_plan(), cases.PERIOD, cases.STOP, cases.BITS)


@pytest.mark.parametrize("name", ["macro_worst_last.txt", "macro_worst_first.txt"])
def test_known_figures(name):
    result = figures(name)
    print(name, result)
    assert result["errors"] == 0
    assert result["untoggled_reads"] == 0
    assert result["cal_cycles"] == 2
    assert result["q_undecided"] == 0
    assert result["t_access_ns"] == pytest.approx(2.1, abs=0.01)
    assert result["split_sae_mv"] == pytest.approx(30.0, abs=0.3)
    assert result["split_sae_max_mv"] == pytest.approx(90.0, abs=0.3)
    assert result["split_sain_mv"] == pytest.approx(18.0, abs=0.3)
    assert result["split_sae_weak_mv"] == pytest.approx(18.0 * WEAK_RATIO, abs=0.3)
    assert result["idd_read_ua"] == pytest.approx(100.0, rel=0.01)
    assert result["idd_standby_ua"] == pytest.approx(1.0, rel=0.01)


def test_wrong_data_counts_errors():
    waves = read(CASES / "macro_worst_last.txt")
    waves.signals["v(q0)"] = cases.VDD - waves.signals["v(q0)"]
    result = figures(None, waves)
    print(result)
    assert result["errors"] == 4


def test_held_output_is_untoggled():
    waves = read(CASES / "macro_worst_last.txt")
    late = waves.time > 69e-9
    waves.signals["v(q1)"] = np.where(late, cases.VDD, waves.signals["v(q1)"])
    result = figures(None, waves)
    print(result)
    assert result["untoggled_reads"] == 3
    assert "t_access_ns" not in result


def test_split_of_the_wrong_sign_is_negative():
    waves = read(CASES / "macro_worst_last.txt")
    swap = waves.signals["v(xcore.bl0)"].copy()
    waves.signals["v(xcore.bl0)"] = waves.signals["v(xcore.blb0)"]
    waves.signals["v(xcore.blb0)"] = swap
    result = figures(None, waves)
    print(result)
    assert result["split_sae_mv"] < -29


def test_swapped_amplifier_inputs_give_a_negative_split():
    waves = read(CASES / "macro_worst_last.txt")
    swap = waves.signals["v(xcore.sain0)"].copy()
    waves.signals["v(xcore.sain0)"] = waves.signals["v(xcore.sainb0)"]
    waves.signals["v(xcore.sainb0)"] = swap
    result = figures(None, waves)
    print(result)
    assert result["split_sain_mv"] < -17
    assert result["split_sae_weak_mv"] < 0


def test_output_that_keeps_its_data_is_not_untoggled():
    waves = read(CASES / "macro_worst_last.txt")
    late = waves.time > 89e-9
    waves.signals["v(q1)"] = np.where(late, cases.VDD, waves.signals["v(q1)"])
    plan = cases.short_plan()
    plan[8] = macro.default_schedule.Cycle(8, plan[8].phase, False, plan[8].address, 2)
    result = macro.figures(waves, cases.VDD, plan, cases.PERIOD, cases.STOP, cases.BITS)
    print(result)
    assert result["errors"] == 0
    assert result["untoggled_reads"] == 0
    held = macro.figures(waves, cases.VDD, cases.short_plan(), cases.PERIOD, cases.STOP, cases.BITS)
    print(held)
    assert held["errors"] == 1
    assert held["untoggled_reads"] == 1


def test_missing_ready_after_a_second_reset_fails():
    waves = read(CASES / "macro_worst_last.txt")
    during = np.isclose(waves.time, 115e-9, rtol=0, atol=1e-12)
    assert during.sum() == 1
    waves.signals["v(rst_n)"] = np.where(during, 0.0, waves.signals["v(rst_n)"])
    with pytest.raises(macro.MeasureError):
        figures(None, waves)


def test_middle_level_output_is_undecided():
    waves = read(CASES / "macro_worst_last.txt")
    during = (waves.time > 31e-9) & (waves.time < 36e-9)
    waves.signals["v(q1)"] = np.where(during, cases.VDD / 2, waves.signals["v(q1)"])
    result = figures(None, waves)
    assert result["q_undecided"] == 1


def test_missing_sense_enable_fails():
    waves = read(CASES / "macro_worst_last.txt")
    waves.signals["v(xcore.sae)"] = np.zeros_like(waves.time)
    with pytest.raises(macro.MeasureError):
        figures(None, waves)


def test_short_run_fails():
    waves = read(CASES / "macro_worst_last.txt")
    keep = waves.time < 120e-9
    waves.time = waves.time[keep]
    waves.signals = {name: values[keep] for name, values in waves.signals.items()}
    with pytest.raises(macro.MeasureError):
        figures(None, waves)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert macro.main(["macro", str(tmp_path)]) == 1
    text = (CASES / "macro_worst_last.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / macro.WAVEFORMS).write_text("\n".join(text) + "\n")
    assert macro.main(["macro", str(tmp_path)]) == 1
    with pytest.raises(WaveformError):
        read(tmp_path / macro.WAVEFORMS)


def test_missing_signal_fails():
    waves = read(CASES / "macro_worst_last.txt")
    del waves.signals["i(vprobe_access)"]
    with pytest.raises(WaveformError):
        figures(None, waves)


def test_no_supply_voltage_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "macro_worst_last.txt", tmp_path / macro.WAVEFORMS)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert macro.main(["macro", str(tmp_path)]) == 2


def test_read_after_recalibration_is_not_untoggled():
    # The last calibration decision leaves Q at the data of the next read, so that read has no edge
    waves = read(CASES / "macro_worst_last.txt")
    late = waves.time > 89e-9
    for bit in range(cases.BITS):
        waves.signals[f"v(q{bit})"] = np.where(late, cases.VDD, waves.signals[f"v(q{bit})"])
    plan = cases.short_plan()
    plan[7] = macro.default_schedule.Cycle(7, "recalibration", False, 0, 0)
    plan[8] = macro.default_schedule.Cycle(8, plan[8].phase, False, plan[8].address, 3)
    result = macro.figures(waves, cases.VDD, plan, cases.PERIOD, cases.STOP, cases.BITS)
    print(result)
    assert result["errors"] == 0
    assert result["untoggled_reads"] == 0
    # read 6 is now the slowest that toggles (1.8 ns)
    assert result["t_access_ns"] == pytest.approx(1.8, abs=0.01)
    plan[7] = macro.default_schedule.Cycle(7, "read alternating", False, 0, 0)
    remembered = macro.figures(waves, cases.VDD, plan, cases.PERIOD, cases.STOP, cases.BITS)
    print(remembered)
    assert remembered["untoggled_reads"] == 1


def test_read_current_takes_the_larger_window():
    waves = read(CASES / "macro_worst_last.txt")
    plan = cases.short_plan()
    print("near reads over 300 uA, far reads over 100 uA, then the other way round")
    for near, far, expected in (((5, 6), (7, 8), 295.0), ((7, 8), (5, 6), 295.0)):
        for index in near:
            plan[index] = macro.default_schedule.Cycle(index, "read alternating", False, plan[index].address, plan[index].data)
        for index in far:
            plan[index] = macro.default_schedule.Cycle(index, "read alternating far", False, plan[index].address, plan[index].data)
        result = macro.figures(waves, cases.VDD, plan, cases.PERIOD, cases.STOP, cases.BITS)
        print(result["idd_read_near_ua"], result["idd_read_far_ua"], result["idd_read_ua"])
        assert result["idd_read_ua"] == pytest.approx(expected, rel=0.01)
        assert max(result["idd_read_near_ua"], result["idd_read_far_ua"]) == result["idd_read_ua"]
        assert min(result["idd_read_near_ua"], result["idd_read_far_ua"]) == pytest.approx(100.0, rel=0.01)


def test_block_shares():
    result = figures("macro_worst_last.txt")
    print({name: value for name, value in result.items() if name.startswith("idd_")})
    assert result["idd_sense_ua"] == pytest.approx(40.0, rel=0.01)
    assert result["idd_column_ua"] == pytest.approx(25.0, rel=0.01)
    assert result["idd_registers_ua"] == pytest.approx(5.0, rel=0.01)
    assert result["idd_control_ua"] == pytest.approx(15.0, rel=0.01)
    print("a missing block branch fails")
    waves = read(CASES / "macro_worst_last.txt")
    del waves.signals["i(vcore_sense)"]
    with pytest.raises((macro.MeasureError, KeyError, WaveformError)):
        macro.figures(waves, cases.VDD, cases.short_plan(), cases.PERIOD, cases.STOP, cases.BITS)

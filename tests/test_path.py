"""Sense-enable path figures on waveforms of known answer."""

import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

from measure import macro, path
from measure.waveform import WaveformError, read

CASES = pathlib.Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("make_path_cases", CASES / "make_path_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

WEAK_RATIO = 1 - 3 * np.hypot(2.0, 1.0) / 20.0


def figures(name, waves=None):
    waves = waves or read(CASES / name)
    return path.figures(waves, cases.VDD, path.plan(), path.PERIOD, path.stop_time(), cases.BITS)


@pytest.mark.parametrize("name", ["path_worst_last.txt", "path_worst_first.txt"])
def test_known_figures(name):
    result = figures(name)
    print(name, result)
    assert result["errors"] == 0
    assert result["untoggled_reads"] == 0
    assert result["t_access_ns"] == pytest.approx(2.1, abs=0.01)
    assert result["sae_after_wl_ps"] == pytest.approx(50, abs=1)
    assert result["split_sae_mv"] == pytest.approx(30.0, abs=0.3)
    assert result["split_sae_max_mv"] == pytest.approx(110.0, abs=0.3)
    assert result["split_sain_mv"] == pytest.approx(24.0, abs=0.3)
    assert result["split_sae_weak_mv"] == pytest.approx(24.0 * WEAK_RATIO, abs=0.3)


def test_swapped_bitlines_give_a_negative_split():
    waves = read(CASES / "path_worst_last.txt")
    swap = waves.signals["v(xcore.bl0)"].copy()
    waves.signals["v(xcore.bl0)"] = waves.signals["v(xcore.blb0)"]
    waves.signals["v(xcore.blb0)"] = swap
    result = figures(None, waves)
    print(result)
    assert result["split_sae_mv"] < -29
    assert result["split_sae_weak_mv"] < 0


def test_swapped_amplifier_inputs_give_a_negative_split():
    waves = read(CASES / "path_worst_first.txt")
    swap = waves.signals["v(xcore.sain0)"].copy()
    waves.signals["v(xcore.sain0)"] = waves.signals["v(xcore.sainb0)"]
    waves.signals["v(xcore.sainb0)"] = swap
    result = figures(None, waves)
    print(result)
    assert result["split_sain_mv"] < -23
    assert result["split_sae_mv"] == pytest.approx(30.0, abs=0.3)


def test_sense_enable_before_the_wordline_is_negative(tmp_path):
    signals = cases.case({0: 90e-12, 1: 50e-12}, {}, {})
    late = cases.WORDLINE_DELAY + 150e-12
    signals["v(xcore.wl0)"] = cases.logic([(cases.rise_time(c.index) + t, v) for c in path.plan()
                                           for t, v in ((late, 1), (late + 1e-9, 0))], path.stop_time())
    cases.write(tmp_path / path.WAVEFORMS, signals)
    result = figures(None, read(tmp_path / path.WAVEFORMS))
    print(result)
    assert result["sae_after_wl_ps"] == pytest.approx(-100, abs=1)


def test_wrong_data_counts_errors():
    waves = read(CASES / "path_worst_last.txt")
    waves.signals["v(q1)"] = cases.VDD - waves.signals["v(q1)"]
    result = figures(None, waves)
    print(result)
    assert result["errors"] == 2


def test_missing_sense_enable_fails():
    waves = read(CASES / "path_worst_last.txt")
    waves.signals["v(xcore.sae)"] = np.zeros_like(waves.time)
    with pytest.raises(macro.MeasureError):
        figures(None, waves)


def test_missing_wordline_fails():
    waves = read(CASES / "path_worst_last.txt")
    waves.signals["v(xcore.wl0)"] = np.zeros_like(waves.time)
    with pytest.raises(macro.MeasureError):
        figures(None, waves)


def test_short_run_fails():
    waves = read(CASES / "path_worst_last.txt")
    keep = waves.time < 20e-9
    waves.time = waves.time[keep]
    waves.signals = {name: values[keep] for name, values in waves.signals.items()}
    with pytest.raises(macro.MeasureError):
        figures(None, waves)


def test_probes_out_of_order_fail():
    waves = read(CASES / "path_worst_last.txt")
    waves.signals["i(vprobe_access)"] = 1.1 * waves.signals["i(vprobe_nominal)"]
    with pytest.raises(macro.MeasureError):
        figures(None, waves)


def test_missing_signal_fails():
    waves = read(CASES / "path_worst_last.txt")
    del waves.signals["v(xcore.sainb1)"]
    with pytest.raises(WaveformError):
        figures(None, waves)


def test_run_folder_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "path_worst_last.txt", tmp_path / path.WAVEFORMS)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert path.main(["path", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "split_sae_weak_mv = 15.95" in printed


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert path.main(["path", str(tmp_path)]) == 1
    text = (CASES / "path_worst_last.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / path.WAVEFORMS).write_text("\n".join(text) + "\n")
    assert path.main(["path", str(tmp_path)]) == 1


def test_no_supply_voltage_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "path_worst_last.txt", tmp_path / path.WAVEFORMS)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert path.main(["path", str(tmp_path)]) == 2

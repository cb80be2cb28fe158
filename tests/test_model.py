"""Error and noise model"""

import math

import numpy as np
import pytest

from model import equations, macro, spice


def test_split_known_answer():
    print("split of 10 uA less 15 x 10 nA over 100 fF in 1 ns")
    value = equations.split(1e-9, 10e-6, 10e-9, 100e-15)
    assert value == pytest.approx(0.0985, rel=1e-9)
    assert equations.split(2e-9, 10e-6, 10e-9, 100e-15) == pytest.approx(2 * value)
    assert equations.split(1e-9, 10e-6, 10e-9, 200e-15) == pytest.approx(value / 2)


def test_pelgrom_and_pretrim():
    print("pair sigma of 3.9 mV um at 1 um2")
    sigma = equations.pelgrom_sigma(3.9e-9, 1e-6, 1e-6)
    assert sigma == pytest.approx(3.9e-3)
    assert equations.pretrim_sigma([(1.0, sigma)]) == pytest.approx(3.9e-3 * math.sqrt(2))
    assert equations.pretrim_sigma([(2.0, sigma)]) == pytest.approx(2 * 3.9e-3 * math.sqrt(2))


def test_trim_step_both_orders():
    print("step over thirty positions, either order")
    assert equations.trim_step(0.03, -0.03) == pytest.approx(0.002)
    assert equations.trim_step(-0.03, 0.03) == pytest.approx(0.002)
    assert equations.posttrim_sigma(0.002) == pytest.approx(0.002 / math.sqrt(12))


def test_noise_integral_white():
    print("white 10 nV/rtHz to 100 MHz gives 100 uV")
    frequency = np.logspace(3, 10, 200)
    density = np.full_like(frequency, 10e-9)
    assert equations.noise_sigma(frequency, density, 1e8) == pytest.approx(1e-4, rel=1e-3)
    assert equations.noise_sigma(frequency, 2 * density, 1e8) == pytest.approx(2e-4, rel=1e-3)


def test_noise_integral_rejects_garbage():
    print("a spectrum with nan or out of band fails")
    frequency = np.logspace(3, 10, 20)
    with pytest.raises(ValueError):
        equations.noise_sigma(frequency, np.full(20, np.nan), 1e8)
    with pytest.raises(ValueError):
        equations.noise_sigma(frequency, np.full(20, 1e-9), 1e12)


def test_bandwidth():
    assert equations.integration_bandwidth(1e-9) == pytest.approx(5e8)


def test_read_error_falls_with_split():
    print("read error against split, step and noise")
    small = equations.read_error(0.01, 0.002, 0.002, 0.0)
    large = equations.read_error(0.02, 0.002, 0.002, 0.0)
    assert large < small
    assert equations.read_error(0.0, 0.002, 0.002, 0.0) == pytest.approx(0.5, abs=1e-6)
    assert equations.read_error(0.01, 0.002, 0.002, 1.0) > small


def test_wrong_decision():
    assert equations.wrong_decision(0.002, 0.0) == 0.0
    assert 0 < equations.wrong_decision(0.002, 0.0005) < equations.wrong_decision(0.002, 0.001) < 0.5


def test_access_and_error():
    print("access sum and error in percent")
    assert equations.access_time(1e-9, 0.5e-9, 1.5e-9) == pytest.approx(3e-9)
    assert equations.error_pct(3.3e-9, 3e-9) == pytest.approx(10.0)
    assert equations.error_pct(2.7e-9, 3e-9) == pytest.approx(10.0)
    assert equations.error_pct(6e-9, 3e-9) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        equations.error_pct(1e-9, 0.0)


def test_figures_parser():
    print("figures: found, missing, garbled")
    log = "noise\nt_clk_wl = 7.3e-10\nt_clk_sae = 8.1e-10\n"
    assert spice.figures(log, ["t_clk_wl", "t_clk_sae"]) == {"t_clk_wl": 7.3e-10, "t_clk_sae": 8.1e-10}
    with pytest.raises(spice.SimulationError):
        spice.figures(log, ["t_clk_wl", "c_bl"])
    with pytest.raises(spice.SimulationError):
        spice.figures("c_bl = $&cbl\n", ["c_bl"])
    with pytest.raises(spice.SimulationError):
        spice.figures("c_bl = nan\n", ["c_bl"])


def test_log_errors():
    spice.check_log("Note: Starting dynamic gmin stepping\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("Error: unknown subckt: xcolumn.xmux\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\n")


def synthetic_macro(vdd=1.2, delay=3e-9, wrong_bit=None):
    """Waveforms of the short macro read with every output crossing delay after its clock."""
    cycles = macro.plan()
    time = np.arange(0, macro.rise(len(cycles)) + 1e-9, 10e-12)
    columns = {"time": time}
    clock = np.zeros_like(time)
    for index in range(len(cycles)):
        clock[(time >= macro.rise(index)) & (time < macro.rise(index) + 5e-9)] = vdd
    columns["v(clk)"] = clock
    columns["v(ready)"] = np.where(time > macro.rise(macro.RESET_CYCLES + 8), vdd, 0.0)
    for bit in range(8):
        wave = np.zeros_like(time)
        for index, (phase, _, _, data) in enumerate(cycles):
            if phase == "read":
                level = vdd if (data >> bit) & 1 else 0.0
                if bit == wrong_bit:
                    level = vdd - level
                wave[time >= macro.rise(index) + delay] = level
        columns[f"v(q{bit})"] = wave
    names = ["time"] + macro.SIGNALS
    return np.rec.fromarrays([columns[name] for name in names], names=names)


def test_macro_access_known_answer():
    print("macro access from synthetic waveforms")
    assert macro.access(synthetic_macro(delay=3e-9), 1.2) == pytest.approx(3e-9, abs=20e-12)
    assert macro.access(synthetic_macro(delay=1.5e-9), 1.2) == pytest.approx(1.5e-9, abs=20e-12)


def test_macro_wrong_read_fails():
    with pytest.raises(ValueError):
        macro.access(synthetic_macro(wrong_bit=3), 1.2)


def test_macro_missing_column_fails(tmp_path):
    path = tmp_path / "macro_read.txt"
    path.write_text("time v(clk)\n0 0\n")
    with pytest.raises(ValueError):
        macro.access(macro.read_table(path), 1.2)

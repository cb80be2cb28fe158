"""Error and noise model"""

import math

import numpy as np
import pytest

from model import __main__ as model_main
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


def test_read_error_known_answers():
    print("read error: a step of zero and no wrong decisions is the normal tail")
    assert equations.read_error(0.003, 0.0, 0.001, 0.0) == pytest.approx(equations.tail(3.0), rel=1e-9)
    assert equations.read_error(0.0, 0.0, 0.001, 0.0) == pytest.approx(0.5, rel=1e-9)
    print("a residual uniform over 2 mV with a 1 mV noise at 3 mV split")
    expected = float(np.mean([equations.tail(3.0 - r) for r in np.linspace(-1.0, 1.0, 401)]))
    assert equations.read_error(0.003, 0.002, 0.001, 0.0) == pytest.approx(expected, rel=1e-6)
    print("every last decision wrong shifts the residual by one step against the read")
    shifted = float(np.mean([equations.tail(3.0 - 2.0 - r) for r in np.linspace(-1.0, 1.0, 401)]))
    assert equations.read_error(0.003, 0.002, 0.001, 1.0) == pytest.approx(shifted, rel=1e-6)
    half = equations.read_error(0.003, 0.002, 0.001, 0.5)
    assert half == pytest.approx((expected + shifted) / 2, rel=1e-6)


def test_read_error_falls_with_split():
    small = equations.read_error(0.01, 0.002, 0.002, 0.0)
    large = equations.read_error(0.02, 0.002, 0.002, 0.0)
    assert large < small
    assert equations.read_error(0.01, 0.002, 0.002, 1.0) > small


def test_read_error_rejects_bad_terms():
    with pytest.raises(ValueError):
        equations.read_error(0.01, 0.002, 0.0, 0.0)
    with pytest.raises(ValueError):
        equations.read_error(0.01, 0.002, 0.001, 1.5)


def test_threshold_slope_both_orders():
    print("slope of 2 uA over +-10 mV is 100 uA/V, and a current that rises when slowed fails")
    assert equations.threshold_slope(63e-6, 65e-6, 0.01) == pytest.approx(100e-6)
    assert equations.threshold_slope(63e-6, 65e-6, 0.005) == pytest.approx(200e-6)
    with pytest.raises(ValueError):
        equations.threshold_slope(65e-6, 63e-6, 0.01)
    with pytest.raises(ValueError):
        equations.threshold_slope(63e-6, 65e-6, 0.0)


def test_read_current_sigma():
    print("3 uA and 4 uA from two devices give 5 uA, and the weak cell's shifts split 9 to 16")
    devices = [(100e-6, 0.03), (200e-6, 0.02)]
    assert equations.read_current_sigma(devices) == pytest.approx(5e-6)
    access, pulldown = equations.weak_shifts(devices, 1)
    assert access == pytest.approx(0.03 * 3 / 5)
    assert pulldown == pytest.approx(0.02 * 4 / 5)
    assert 100e-6 * access + 200e-6 * pulldown == pytest.approx(5e-6)
    assert equations.split_spread(1e-10, 5e-6, 50e-15) == pytest.approx(0.01)


def test_cell_spread_known_answers():
    print("no noise and no step: the read fails when the cell's split falls below zero")
    assert equations.read_error(0.03, 0.0, 0.0, 0.0, 0.01) == pytest.approx(equations.tail(3.0), rel=1e-9)
    print("no noise, a 2 mV step: the mean over the residual of the spread's tail")
    expected = float(np.mean([equations.tail((3.0 - r) / 1.0) for r in np.linspace(-1.0, 1.0, 401)]))
    assert equations.read_error(0.003, 0.002, 0.0, 0.0, 0.001) == pytest.approx(expected, rel=1e-6)
    assert equations.tail(4.0) < expected < equations.tail(2.0)
    print("noise and spread of 3 and 4 mV add to 5 mV")
    assert equations.read_error(0.015, 0.0, 0.003, 0.0, 0.004) == pytest.approx(equations.tail(3.0), rel=1e-9)
    assert equations.read_error(0.015, 0.0, 0.004, 0.0, 0.003) == pytest.approx(equations.tail(3.0), rel=1e-9)


def test_cell_spread_matches_integral():
    print("closed form against a sum over the cell's split of the nominal-cell probability")
    signal, step, noise, wrong, spread = 0.02, 0.002, 0.001, 0.1, 0.005
    splits = np.linspace(signal - 10 * spread, signal + 10 * spread, 4001)
    weight = np.exp(-((splits - signal) / spread) ** 2 / 2) / (spread * math.sqrt(2 * math.pi))
    miss = np.array([equations.read_error(value, step, noise, wrong) for value in splits])
    integral = float(np.trapezoid(weight * miss, splits))
    assert equations.read_error(signal, step, noise, wrong, spread) == pytest.approx(integral, rel=1e-3)
    assert integral > equations.read_error(signal, step, noise, wrong)


def test_cell_spread_rejects_bad_terms():
    with pytest.raises(ValueError):
        equations.read_error(0.01, 0.002, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        equations.read_error(0.01, 0.002, 0.001, 0.0, -0.001)
    with pytest.raises(ValueError):
        equations.read_error(0.01, 0.002, -0.001, 0.0, 0.001)


def test_any_of_eight():
    print("one of eight bits: 8p when small, 1 - (1 - p)^8 when not")
    assert equations.log10_any(-20.0, 8) == pytest.approx(math.log10(8e-20), abs=1e-12)
    assert equations.log10_any(-500.0, 8) == pytest.approx(-500 + math.log10(8), abs=1e-12)
    assert 10 ** equations.log10_any(math.log10(0.1), 8) == pytest.approx(1 - 0.9**8, rel=1e-12)
    for value in (-20.0, -500.0, math.log10(0.1)):
        assert equations.log10_each(equations.log10_any(value, 8), 8) == pytest.approx(value, abs=1e-9)
    with pytest.raises(ValueError):
        equations.log10_any(0.5, 8)
    with pytest.raises(ValueError):
        equations.log10_any(-3.0, 0)


def test_log_tail_beyond_float():
    print("log tail: matches erfc where it can, and goes on past underflow")
    for x in (0.0, 1.0, 5.0, 29.0, 35.0):
        assert equations.log10_tail(x) == pytest.approx(math.log10(equations.tail(x)), abs=1e-6)
    assert equations.log10_tail(-2.0) == pytest.approx(math.log10(1 - equations.tail(2.0)))
    print("tail(100) is 1.34e-2174")
    assert equations.log10_tail(100.0) == pytest.approx(-2173.8715, abs=1e-3)
    assert equations.log10_read_error(0.1, 0.001, 0.001, 0.0) < -2000


def test_tail_inverse_and_untrimmed():
    print("1e-6 lies 4.753 sigma out, and the untrimmed split scales with the root sum")
    assert equations.tail_inverse(-6.0) == pytest.approx(4.753424, abs=1e-5)
    assert equations.tail_inverse(math.log10(equations.tail(2.0))) == pytest.approx(2.0, abs=1e-9)
    assert equations.untrimmed_split(-6.0, 0.003, 0.004) == pytest.approx(4.753424 * 0.005, rel=1e-5)
    print("a cell spread of a tenth of the split: 4.753 * 5 mV / sqrt(1 - 0.4753^2)")
    assert equations.untrimmed_split(-6.0, 0.003, 0.004, 0.1) == pytest.approx(
        4.753424 * 0.005 / math.sqrt(1 - 0.4753424**2), rel=1e-5)
    assert equations.untrimmed_split(-6.0, 0.003, 0.004, 0.25) == math.inf
    with pytest.raises(ValueError):
        equations.tail_inverse(0.0)


def test_scientific():
    assert equations.scientific(-18273.53) == "2.95e-18274"
    assert equations.scientific(-6.0) == "1.00e-6"
    assert equations.scientific(math.log10(9.999)) == "1.00e+1"
    assert float(equations.scientific(math.log10(4.2e-7))) == pytest.approx(4.2e-7)


def test_wrong_decision():
    assert equations.wrong_decision(0.002, 0.0) == 0.0
    assert 0 < equations.wrong_decision(0.002, 0.0005) < equations.wrong_decision(0.002, 0.001) < 0.5
    print("noise far above the step turns half the decisions")
    assert equations.wrong_decision(0.002, 10.0) == pytest.approx(0.5, abs=1e-3)
    print("a 2 mV step with 1 mV noise: the mean tail over 0 to 2 sigma")
    expected = float(np.mean([equations.tail(x) for x in np.linspace(0.0, 2.0, 401)]))
    assert equations.wrong_decision(0.002, 0.001) == pytest.approx(expected, rel=1e-9)


def test_trip_point_both_orders():
    print("trip point midway between the highest 0 and the lowest 1, in any order")
    decisions = [(0.004, 1.2), (-0.004, 0.0), (0.001, 0.0), (0.002, 1.2), (0.0015, 1.19)]
    assert equations.trip_point(decisions, 1.2) == pytest.approx(0.00125)
    assert equations.trip_point(list(reversed(decisions)), 1.2) == pytest.approx(0.00125)


def test_trip_point_rejects_bad_decisions():
    with pytest.raises(ValueError):
        equations.trip_point([(0.001, 0.0), (0.002, 0.6)], 1.2)
    with pytest.raises(ValueError):
        equations.trip_point([(0.001, 0.0), (0.002, 0.0)], 1.2)
    with pytest.raises(ValueError):
        equations.trip_point([(0.001, 1.2), (0.002, 0.0)], 1.2)


def test_adjacent_step():
    assert equations.adjacent_step(0.001, 0.0026) == pytest.approx(0.0016)
    with pytest.raises(ValueError):
        equations.adjacent_step(0.0026, 0.001)


def test_trip_points_from_log():
    print("trip points from decision lines among ngspice's own")
    log = "\n".join([
        "decision            =  2.3e-08",
        "decision -0.5 0.002 1.2", "decision -0.5 0.0 2.3E-08", "decision -0.5 0.001 2.3E-08",
        "decision 0.5 0.004 1.2", "decision 0.5 0.002 2.3E-08", "decision 0.5 0.003 1.2",
    ])
    trips = model_main.trip_points(log, 1.2)
    assert trips == {-0.5: pytest.approx(0.0015), 0.5: pytest.approx(0.0025)}
    with pytest.raises(ValueError):
        model_main.trip_points("decision -0.5 0.002 1.2\ndecision -0.5 0.0 0.0\n", 1.2)
    with pytest.raises(ValueError):
        model_main.trip_points(log.replace("decision 0.5 0.003 1.2", "decision 0.5 0.003 $&decision"), 1.2)


BITCELL = """\
* bitcell
.subckt bitcell BL BLB WL VDD VSS
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMA1 BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends bitcell
.subckt other A VSS
XMA1 A A VSS VSS sg13_lv_nmos w=9u l=9u
.ends
"""


def test_read_devices():
    print("read devices: the access device on BL and the pull-down of its node, not those of BLB")
    devices = model_main.read_devices(BITCELL)
    assert devices["access"] == (pytest.approx(0.2e-6), pytest.approx(0.13e-6), "nmos")
    assert devices["pulldown"] == (pytest.approx(0.5e-6), pytest.approx(0.13e-6), "nmos")
    print("a widened access device is read as drawn")
    wide = model_main.read_devices(BITCELL.replace("XMA1 BL WL Q VSS sg13_lv_nmos w=0.2u", "XMA1 BL WL Q VSS sg13_lv_nmos w=0.5u"))
    assert wide["access"][0] == pytest.approx(0.5e-6)
    with pytest.raises(ValueError):
        model_main.read_devices(BITCELL.replace(".subckt bitcell", ".subckt nokit_cell"))
    with pytest.raises(ValueError):
        model_main.read_devices(BITCELL.replace("XMN1 Q QB VSS", "XMN1 Q QB VDD"))


def test_probability_lines():
    print("p printed as a float that parses, 0.0 with a note below the smallest double")
    assert model_main.probability_lines("p_read_error", math.log10(2.5e-107)) == ["p_read_error = 2.5e-107"]
    lines = model_main.probability_lines("p_read_error", -69072.4)
    assert lines[-1] == "p_read_error = 0.0"
    assert "3.98e-69073" in lines[0] and "=" not in lines[0]
    assert spice.figures("\n".join(lines), ["p_read_error"]) == {"p_read_error": 0.0}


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


def test_plot_inputs(tmp_path):
    print("plot: the trimmed split for 1e-6 with no step and no spread is 4.753 sigma, and a short record fails")
    from model import plot
    parameters = {"trim_step": 0.0, "sigma_noise": 0.001, "p_wrong_decision": 0.0, "i_read": 50e-6,
                  "i_leak": 0.0, "c_bl": 50e-15, "i_read_sigma": 0.0, "bits": 1, "sigma_pretrim": 0.006}
    assert plot.trimmed_split(-6.0, parameters) == pytest.approx(4.753424e-3, rel=1e-5)
    print("eight bits need each one at 1.25e-7")
    eight = dict(parameters, bits=8)
    assert plot.trimmed_split(-6.0, eight) == pytest.approx(equations.tail_inverse(math.log10(1.25e-7)) * 1e-3,
                                                            rel=1e-5)
    print("a cell spread of a tenth of the split: 4.753 / sqrt(1 - 0.4753^2) sigma")
    spread = dict(parameters, i_read_sigma=5e-6)
    assert plot.spread_ratio(spread) == pytest.approx(0.1)
    assert plot.trimmed_split(-6.0, spread) == pytest.approx(4.753424e-3 / math.sqrt(1 - 0.4753424**2), rel=1e-5)
    assert plot.untrimmed_split(dict(spread, sigma_pretrim=0.0), -6.0) == pytest.approx(
        plot.trimmed_split(-6.0, spread), rel=1e-5)
    with pytest.raises(ValueError):
        plot.trimmed_split(-6.0, dict(spread, i_read_sigma=12.5e-6))
    wider = dict(parameters, trim_step=0.002)
    assert plot.trimmed_split(-6.0, wider) > plot.trimmed_split(-6.0, parameters)
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", "i_read": 6.5e-5}\n')
    with pytest.raises(ValueError):
        plot.load(path)
    path.write_text("not json\n")
    with pytest.raises(ValueError):
        plot.load(path)

"""A single 1 walked across every controller output reaches its own node alone."""

import pathlib

import pytest

from measure import waveform
from tests.spice import ROOT, run_deck

OUTPUTS = [f"trim{bit}" for bit in range(40)] + ["cal", "ready"]
PERIOD = 10e-9
FIRST_STEP = 20e-9


def test_every_output_bit_reaches_its_node(tmp_path):
    needed = [ROOT / "build/arnica_cal_walk.so", ROOT / "build/netlist/calibration_walk.spice",
              ROOT / "build/xschem/inv.spice"]
    missing = [str(path) for path in needed if not path.exists()]
    assert not missing, f"build first (make cosim xschem): missing {missing}"

    print("running the bridge walk deck")
    run_deck(ROOT / "tests/cases/bridge_walk.sp", tmp_path,
             includes=[ROOT / "build/xschem/inv.spice", ROOT / "build/netlist/calibration_walk.spice"])
    waves = waveform.read(tmp_path / "bridge_walk.txt")
    vdd = 1.2

    wrong = []
    for step in range(len(OUTPUTS) + 1):
        sample = FIRST_STEP + step * PERIOD + PERIOD / 2
        for index, name in enumerate(OUTPUTS):
            value = waves.at(name, sample)
            if 0.1 * vdd < value < 0.9 * vdd:
                wrong.append(f"{name} at {value:.2f} V, off the rails, step {step}")
                continue
            expected = index == step
            if (value > vdd / 2) != expected:
                wrong.append(f"{name} {'low' if expected else 'high'} at step {step}")
    print(f"checked {len(OUTPUTS) + 1} steps of {len(OUTPUTS)} outputs, {len(wrong)} wrong")
    assert not wrong, "\n".join(wrong[:20])

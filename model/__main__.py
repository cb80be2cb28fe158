"""Error and noise model bench: block simulations at one corner, then the model's figures."""

import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from . import decks, equations, macro, spice

TILE_DEVICES = {"input": "XMINP", "latch_n": "XMXN", "latch_p": "XMXP"}
WEAK_SIGMAS = (3, 10, 20)
BITS = 8
SMALLEST = -300
MISMATCH = {"nmos": "sg13g2_lv_nmos_delvto_mm", "pmos": "sg13g2_lv_pmos_delvto_mm"}


def device_sizes(text, name):
    """Width and length in metres of one device line of a netlist."""
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            width = re.search(r"\bw=([\d.]+)u", line)
            length = re.search(r"\bl=([\d.]+)u", line)
            kind = "pmos" if "pmos" in line else "nmos"
            if width and length:
                return float(width.group(1)) * 1e-6, float(length.group(1)) * 1e-6, kind
    raise ValueError(f"device {name} not found")


def mismatch_coefficient(kind):
    """Threshold mismatch coefficient of the kit, in V m."""
    library = (pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
               / "sg13g2_moslv_mismatch.lib").read_text()
    match = re.search(rf"\.param\s+{MISMATCH[kind]}\s*=\s*([\d.eE+-]+)", library)
    if not match:
        raise ValueError(f"{MISMATCH[kind]} not in the kit's mismatch library")
    return float(match.group(1)) * 1e-6


def pretrim_offset():
    """Offset sigma before trim: input pair at sensitivity 1, latch pairs by their gm ratio to it."""
    text = (decks.ROOT / "build" / "xschem" / "sense_amp.spice").read_text()
    sizes = {role: device_sizes(text, name) for role, name in TILE_DEVICES.items()}
    ratio_in = sizes["input"][0] / sizes["input"][1]
    pairs = []
    for role, (width, length, kind) in sizes.items():
        sensitivity = 1.0 if role == "input" else math.sqrt((width / length) / ratio_in)
        pairs.append((sensitivity, equations.pelgrom_sigma(mismatch_coefficient(kind), width, length)))
    return equations.pretrim_sigma(pairs)


def subcircuit(text, name):
    """Device lines of one subcircuit of a netlist."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] and words[0].lower().startswith(".ends"):
            return lines
        elif inside and words and not words[0].startswith(("*", "+")):
            lines.append(line)
    raise ValueError(f"subcircuit {name} not found")


def read_devices(text):
    """Sizes of the access device on BL and the pull-down of its storage node, from the bitcell."""
    devices = []
    for line in subcircuit(text, "bitcell"):
        words = line.split()
        if len(words) >= 6 and "nmos" in words[5]:
            devices.append((words[0], words[1:4]))
    access = [name for name, (drain, _, source) in devices if "BL" in (drain.upper(), source.upper())]
    if len(access) != 1:
        raise ValueError(f"the bitcell has {len(access)} NMOS on BL")
    drain, _, source = dict(devices)[access[0]]
    node = source if drain.upper() == "BL" else drain
    pulldown = [name for name, (d, _, s) in devices
                if {d.upper(), s.upper()} == {node.upper(), "VSS"}]
    if len(pulldown) != 1:
        raise ValueError(f"the bitcell has {len(pulldown)} NMOS from {node} to VSS")
    body = "\n".join(subcircuit(text, "bitcell"))
    return {"access": device_sizes(body, access[0]), "pulldown": device_sizes(body, pulldown[0])}


def read_spread(cell, netlist):
    """Slope of the read current (A/V) and threshold sigma of the access and pull-down devices."""
    devices = {}
    for role, (width, length, kind) in read_devices(netlist).items():
        slope = equations.threshold_slope(cell[f"i_{role}_slow"], cell[f"i_{role}_fast"], decks.GATE_SHIFT)
        devices[role] = (slope, equations.pelgrom_sigma(mismatch_coefficient(kind), width, length))
    return devices


def probability_lines(name, log10_value):
    """Lines that print a probability as a plain float, 0.0 with a note where it underflows."""
    if log10_value < SMALLEST:
        return [f"{name} of {equations.scientific(log10_value)} is below the smallest double, printed as 0.0",
                f"{name} = 0.0"]
    return [f"{name} = {10.0 ** log10_value:.6g}"]


DECISION = re.compile(r"^decision\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def trip_points(log, vdd):
    """Trip point of each trim position from the 'decision position split level' lines of a log."""
    groups = {}
    for line in log.splitlines():
        match = DECISION.match(line)
        if match:
            try:
                position, split, level = (float(value) for value in match.groups())
            except ValueError as error:
                raise ValueError(f"unparsed decision line: {line.strip()}") from error
            groups.setdefault(position, []).append((split, level))
    missing = [position for _, position in decks.TRIM_CODES if position not in groups]
    if missing:
        raise ValueError(f"no decisions at trim positions {missing}")
    return {position: equations.trip_point(decisions, vdd) for position, decisions in groups.items()}


def noise_spectrum(path):
    table = np.genfromtxt(path)
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise ValueError(f"{path} holds no noise spectrum")
    return table[:, 0], table[:, 1]


def main():
    env = dict(os.environ)
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    spice.spiceinit(folder)

    # bitcell currents and bitline capacitance
    shifted = [name for name, _, _ in decks.SHIFTED_CELLS]
    cell = spice.run("cells", decks.cells(env), folder, ["i_read", "i_leak", "q_read", "q_leak", "c_bl"]
                     + [f"i_{name}" for name in shifted] + [f"q_{name}" for name in shifted])
    if any(cell[f"q_{name}"] > 0.3 * vdd for name in ["read", "leak"] + shifted):
        raise spice.SimulationError("a probed bitcell lost its stored 0")

    # spread of the read current, and weak cells to see how far it stays linear
    devices = read_spread(cell, pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    current_sigma = equations.read_current_sigma(devices.values())
    zero_split = (cell["i_read"] - equations.UNSELECTED_CELLS * cell["i_leak"]) / current_sigma
    depths = {f"weak{sigmas}": sigmas for sigmas in WEAK_SIGMAS}
    depths["weak_zero_split"] = zero_split
    weak = [(name, *equations.weak_shifts(devices.values(), sigmas)) for name, sigmas in depths.items()]
    weak_cell = spice.run("weak", decks.weak_cells(env, weak), folder,
                          [f"{kind}_{name}" for name, _, _ in weak for kind in ("i", "q")])
    if any(weak_cell[f"q_{name}"] > 0.3 * vdd for name, _, _ in weak):
        raise spice.SimulationError("a weak bitcell lost its stored 0")

    # clock to wordline and to SAE
    path = spice.run("path", decks.path(env), folder, ["t_clk_wl", "t_clk_sae"])
    wordline_to_enable = path["t_clk_sae"] - path["t_clk_wl"]
    if wordline_to_enable <= 0:
        raise spice.SimulationError("SAE rises before the wordline")
    signal = equations.split(wordline_to_enable, cell["i_read"], cell["i_leak"], cell["c_bl"])
    leak_signal = equations.UNSELECTED_CELLS * cell["i_leak"] * wordline_to_enable / cell["c_bl"]

    # SAE to the last Q at the model's split
    names = [f"q{read}_{bit}" for read in (1, 2) for bit in range(8)] + ["sae1", "sae2"]
    row = spice.run("sense", decks.sense(env, wordline_to_enable, signal, leak_signal), folder, names)
    enable_to_output = max(max(row[f"q{read}_{bit}"] for bit in range(8)) - row[f"sae{read}"]
                           for read in (1, 2))

    # integration time and noise of the input pair
    window = spice.run("integration", decks.integration(env), folder, ["t_integration", "v_integration"])
    if not 0 < window["t_integration"] < enable_to_output:
        raise spice.SimulationError("the tile's integration does not end before its output")
    pair = spice.run("noise", decks.noise(env, window["v_integration"]), folder, ["i_pair", "g_m"])
    frequency, density = noise_spectrum(folder / "tile_noise.txt")
    bandwidth = equations.integration_bandwidth(window["t_integration"])
    noise = equations.noise_sigma(frequency, density, bandwidth)

    # trim step at the two positions either side of zero
    spice.run("trim", decks.trim(env), folder, ["trim_done"])
    trips = trip_points((folder / "trim.log").read_text(), vdd)
    step = equations.adjacent_step(trips[-0.5], trips[0.5])

    # whole macro, transistors
    spice.run("macro_read", macro.deck(env), folder, ["macro_done"], limit_s=1800)
    measured = macro.access(macro.read_table(folder / "macro_read.txt"), vdd)

    # model figures
    pretrim = pretrim_offset()
    wrong = equations.wrong_decision(step, noise)
    spread = equations.split_spread(wordline_to_enable, current_sigma, cell["c_bl"])
    log10_nominal = equations.log10_read_error(signal, step, noise, wrong)
    log10_cell = equations.log10_read_error(signal, step, noise, wrong, spread)
    log10_error = equations.log10_any(log10_cell, BITS)
    modelled = equations.access_time(path["t_clk_wl"], wordline_to_enable, enable_to_output)
    figures = {
        "i_read_ua": cell["i_read"] * 1e6,
        "i_leak_pa": cell["i_leak"] * 1e12,
        "c_bl_ff": cell["c_bl"] * 1e15,
        "slope_access_ua_per_v": devices["access"][0] * 1e6,
        "slope_pulldown_ua_per_v": devices["pulldown"][0] * 1e6,
        "sigma_vth_access_mv": devices["access"][1] * 1e3,
        "sigma_vth_pulldown_mv": devices["pulldown"][1] * 1e3,
        "i_read_sigma_pct": 100 * current_sigma / cell["i_read"],
        "t_clk_wl_ns": path["t_clk_wl"] * 1e9,
        "t_wl_sae_ns": wordline_to_enable * 1e9,
        "t_sae_q_ns": enable_to_output * 1e9,
        "split_sae_mv": signal * 1e3,
        "sigma_pretrim_mv": pretrim * 1e3,
        "t_integration_ps": window["t_integration"] * 1e12,
        "g_m_ms": pair["g_m"] * 1e3,
        "sigma_noise_mv": noise * 1e3,
        "trim_step_mv": step * 1e3,
        "residual_bound_mv": step / 2 * 1e3,
        "p_wrong_decision": wrong,
        "sigma_split_mv": spread * 1e3,
        "log10_p_nominal_cell": log10_nominal,
        "log10_p_cell_error": log10_cell,
        "log10_p_read_error": log10_error,
        "t_access_model_ns": modelled * 1e9,
        "t_access_transistors_ns": measured * 1e9,
        "t_access_err_pct": equations.error_pct(modelled, measured),
    }
    for name, sigmas in depths.items():
        figures[f"i_{name}_pct"] = 100 * weak_cell[f"i_{name}"] / cell["i_read"]
        figures[f"i_{name}_linear_pct"] = 100 * (1 - sigmas * current_sigma / cell["i_read"])
    figures["zero_split_sigmas"] = zero_split
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in probability_lines("p_read_error", log10_error):
        print(line)

    # parameters for the error-probability plot
    parameters = {
        "corner": env.get("SIGNOFF_CORNER", ""),
        "vdd": vdd,
        "i_read": cell["i_read"],
        "i_leak": cell["i_leak"],
        "c_bl": cell["c_bl"],
        "t_wl_sae": wordline_to_enable,
        "trim_step": step,
        "sigma_noise": noise,
        "sigma_pretrim": pretrim,
        "p_wrong_decision": wrong,
        "i_read_sigma": current_sigma,
        "bits": BITS,
    }
    (folder / "model.json").write_text(json.dumps(parameters, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

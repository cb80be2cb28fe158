"""Block decks of the model"""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = ("control", "decoder", "array", "column")
CAPACITANCE_HZ = 1e6


def core_netlist(name):
    """A hand-written level of the core, with the project root filled in."""
    return (ROOT / "netlist" / f"{name}.spice").read_text().replace("$ROOT", str(ROOT))


def preamble(title, env):
    return "\n".join([
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
    ])


def stdcells():
    kit = pathlib.Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2"
    return f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"


def row_pins(inputs, trim="0"):
    """Pin list of the sense row: input pairs, SAE, TH, trims, outputs, supplies."""
    pins = " ".join(f"{p} {n}" for p, n in inputs)
    trims = " ".join(trim for _ in range(40))
    outputs = " ".join(f"q{bit}" for bit in range(8))
    return pins, trims, outputs


GATE_SHIFT = 0.01
SHIFTED_CELLS = (("access_slow", GATE_SHIFT, 0.0), ("access_fast", -GATE_SHIFT, 0.0),
                 ("pulldown_slow", 0.0, GATE_SHIFT), ("pulldown_fast", 0.0, -GATE_SHIFT))


def read_cell(name, access_shift=0.0, pulldown_shift=0.0):
    """One bitcell holding 0 on its BL side, read from BL at the supply, its devices slowed by gate shifts.

    The wordline is lowered to slow the access device. The cell supply, which is the
    gate of the pull-down through the on pull-up, is lowered to slow the pull-down, and
    BLB follows it so that the other access device carries no current.
    """
    supply = f"{{vdd - {pulldown_shift:.6g}}}" if pulldown_shift else "{vdd}"
    return [
        f"vbl_{name} bl_{name} 0 {{vdd}}",
        f"vblb_{name} blb_{name} 0 {supply}",
        f"vwl_{name} wl_{name} 0 {{vdd - {access_shift:.6g}}}",
        f"vcell_{name} cell_{name} 0 {supply}",
        f"x{name} bl_{name} blb_{name} wl_{name} cell_{name} 0 bitcell",
        f".ic v(x{name}.q)=0 v(x{name}.qb)={supply}",
    ]


def read_cell_measures(name):
    return [
        f"meas tran i_{name} find i(vbl_{name}) at=2n",
        f"meas tran q_{name} find v(x{name}.q) at=2n",
        f"let i_{name} = -i_{name}",
        f'echo "i_{name} = $&i_{name}"',
        f'echo "q_{name} = $&q_{name}"',
    ]


def cells(env):
    """Bitcell read current and leakage, its sensitivity to the read devices, and the bitline's capacitance."""
    lines = [preamble("arnica-sense model: bitcell currents and bitline capacitance", env)]
    lines += ["vdd vdd 0 {vdd}", ""]

    # read and leakage cells, both holding 0 on the BL side
    lines += [
        "vbl_read bl_read 0 {vdd}",
        "vblb_read blb_read 0 {vdd}",
        "xread bl_read blb_read vdd vdd 0 bitcell",
        "vbl_leak bl_leak 0 {vdd}",
        "vblb_leak blb_leak 0 {vdd}",
        "xleak bl_leak blb_leak 0 vdd 0 bitcell",
        ".ic v(xread.q)=0 v(xread.qb)={vdd} v(xleak.q)=0 v(xleak.qb)={vdd}",
        "",
    ]

    # read cells with the access or the pull-down device shifted either way
    for name, access_shift, pulldown_shift in SHIFTED_CELLS:
        lines += read_cell(name, access_shift, pulldown_shift)
    lines += [""]

    # column 0 of bit 0 read through the mux into amplifier 0, precharge off
    bitlines = " ".join(["bl0 blb0 bl1 blb1"] + ["vdd vdd"] * 14)
    wordlines = " ".join(["0"] * 16)
    inputs = [("sain", "sainb")] + [("vdd", "vdd")] * 7
    pins, trims, outputs = row_pins(inputs)
    lines += [
        "vbl0 bl0 0 dc {vdd} ac 1",
        "vblb0 blb0 0 {vdd}",
        "vbl1 bl1 0 {vdd}",
        "vblb1 blb1 0 {vdd}",
        f"xarray {bitlines} {wordlines} vdd 0 array",
        "xcolumn bl0 blb0 bl1 blb1 sain sainb 0 vdd vdd 0 vdd 0 0 0 vdd 0 column",
        f"xsense {pins} 0 vdd {trims} {outputs} vdd 0 sense_row",
        "",
    ]
    lines += [core_netlist("array"), core_netlist("column")]
    lines += [
        ".control",
        "tran 10p 2n",
        "meas tran iread find i(vbl_read) at=2n",
        "meas tran ileak find i(vbl_leak) at=2n",
        "meas tran qread find v(xread.q) at=2n",
        "meas tran qleak find v(xleak.q) at=2n",
        "let iread = -iread",
        "let ileak = -ileak",
        'echo "i_read = $&iread"',
        'echo "i_leak = $&ileak"',
        'echo "q_read = $&qread"',
        'echo "q_leak = $&qleak"',
    ]
    for name, _, _ in SHIFTED_CELLS:
        lines += read_cell_measures(name)
    lines += [
        f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
        f"let cbl = abs(imag(i(vbl0))) / (2 * pi * {CAPACITANCE_HZ:g})",
        'echo "c_bl = $&cbl"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def weak_cells(env, shifts):
    """Read current of bitcells whose devices are slowed by (name, access shift, pull-down shift)."""
    lines = [preamble("arnica-sense model: read current of weak bitcells", env)]
    lines += ["vdd vdd 0 {vdd}", ""]
    for name, access_shift, pulldown_shift in shifts:
        lines += read_cell(name, access_shift, pulldown_shift)
    lines += ["", ".control", "tran 10p 2n"]
    for name, _, _ in shifts:
        lines += read_cell_measures(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(points):
    return "PWL(" + " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points) + ")"


def logic(name, changes, stop, edge=100e-12, driver="sg13g2_buf_2"):
    """A logic input through 1 kOhm into a kit buffer, from (time, high) changes."""
    points = [(0.0, "{vdd}" if changes[0][1] else "0")]
    level = changes[0][1]
    for time, high in changes[1:]:
        if high == level:
            continue
        points += [(time, "{vdd}" if level else "0"), (time + edge, "{vdd}" if high else "0")]
        level = high
    points.append((stop, "{vdd}" if level else "0"))
    return [f"v{name}_src {name}_src 0 {pwl(points)}",
            f"r{name}_src {name}_src {name}_in 1k",
            f"xdrv_{name} {name.upper()} {name}_in vdd 0 {driver}"]


PATH_RISES = (2e-9,)
PERIOD = 10e-9


def path(env):
    """Clock to wordline and clock to SAE in the core, trim code 0, word 1 read twice."""
    stop = PATH_RISES[-1] + PERIOD * 0.25
    lines = [preamble("arnica-sense model: clock, wordline and sense-enable path", env), stdcells()]
    lines += ["vdd vdd 0 {vdd}", ""]

    # clock and a read of word 1 held on the inputs
    clock = [(0.0, 0)]
    for rise in PATH_RISES:
        clock += [(rise, 1), (rise + PERIOD / 2, 0)]
    lines += logic("clk", clock, stop, driver="sg13g2_buf_8")
    held = {"cal": 0, "we": 0, "a0": 1, "a1": 0, "a2": 0, "a3": 0, "a4": 0}
    held.update({f"d{bit}": 0 for bit in range(8)})
    for name, high in held.items():
        lines += logic(name, [(0.0, high)], stop)
    lines += [
        "vready READY 0 {vdd}",
        "xcore CLK CAL READY WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 "
        + " ".join("0" for _ in range(40)) + " "
        + " ".join(f"Q{bit}" for bit in range(8)) + " vdd 0 vdd vdd vdd vdd vdd arnica_core",
    ]
    lines += [f"cq{bit} Q{bit} 0 20f" for bit in range(8)]
    lines += [core_netlist(name) for name in ("arnica_core",) + NETLISTS]
    second = PATH_RISES[-1]
    half = float(env["SIGNOFF_VDD"]) / 2
    lines += [
        ".option reltol=1e-3 method=gear",
        ".control",
        "save v(clk) v(xcore.wl0) v(xcore.sae)",
        f"tran 10p {stop * 1e9:.2f}n 0 0.2n",
        f"meas tran clk_at when v(clk)={half:g} rise=1 from={second * 1e9 - 1:.2f}n",
        f"meas tran wl_at when v(xcore.wl0)={half:g} rise=1 from={second * 1e9 - 1:.2f}n",
        f"meas tran sae_at when v(xcore.sae)={half:g} rise=1 from={second * 1e9 - 1:.2f}n",
        "let clock_to_wordline = wl_at - clk_at",
        "let clock_to_enable = sae_at - clk_at",
        'echo "t_clk_wl = $&clock_to_wordline"',
        'echo "t_clk_sae = $&clock_to_enable"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SENSE_RISES = (2e-9, 12e-9, 22e-9)
SENSE_FIRST = 4e-9


def sense(env, wordline_to_enable, signal, leak_signal):
    """SAE to the last Q of the sense row, inputs split as the model's bitlines.

    The first read sets every latch with a wide split, the next two read
    opposite data at the model's split.
    """
    half = float(env["SIGNOFF_VDD"]) / 2
    vdd = float(env["SIGNOFF_VDD"])
    stop = SENSE_RISES[-1] + PERIOD / 2 + 1e-9
    lines = [preamble("arnica-sense model: sense row from SAE to Q", env), stdcells()]
    lines += ["vdd vdd 0 {vdd}", ".csparam vdd={vdd}", ""]

    # SAE through the control block's gate and driver stage
    enable = [(0.0, 0)]
    for rise in SENSE_RISES:
        enable += [(rise, 1), (rise + PERIOD / 2, 0)]
    lines += logic("sae_in", enable, stop)
    lines += ["xsae_g SAE_IN sae_x vdd 0 inv"]
    lines += [f"xsae_{index} sae_x sae vdd 0 inv" for index in range(9)]
    lines += ["csae sae 0 10f", ""]

    # inputs: the low side falls by the split from wordline to SAE, the high side by the leakage
    splits = [(0.1, 0.1 * leak_signal / signal if signal > 0 else 0.0), (signal, leak_signal),
              (signal, leak_signal)]
    low_p, low_n = [(0.0, vdd)], [(0.0, vdd)]
    for index, (rise, (deep, shallow)) in enumerate(zip(SENSE_RISES, splits)):
        start = rise - wordline_to_enable
        positive_low = index % 2 == 0
        for points, low in ((low_p, positive_low), (low_n, not positive_low)):
            drop = deep if low else shallow
            points += [(start, vdd), (rise, vdd - drop), (rise + PERIOD / 2, vdd - drop),
                       (rise + PERIOD / 2 + 0.2e-9, vdd)]
    lines += [f"vinp inp_src 0 PWL({' '.join(f'{t * 1e9:.4f}n {v:.6f}' for t, v in low_p)})",
              f"vinn inn_src 0 PWL({' '.join(f'{t * 1e9:.4f}n {v:.6f}' for t, v in low_n)})",
              "rinp inp_src inp 1k", "rinn inn_src inn 1k", ""]

    # row at code 0 with TH high, every amplifier on the same pair
    pins, trims, outputs = row_pins([("inp", "inn")] * 8)
    lines += [f"xsense {pins} sae vdd {trims} {outputs} vdd 0 sense_row"]
    for bit in range(8):
        lines += [f"xload{bit} load{bit} 0 q{bit} vdd vdd 0 sg13g2_dfrbpq_1", f"cq{bit} q{bit} 0 20f"]
    lines += [".option reltol=1e-4 method=gear", ".control", "save v(sae) " + " ".join(f"v(q{b})" for b in range(8))]
    lines += [f"tran 10p {stop * 1e9:.2f}n 0 50p"]
    for read, rise in enumerate(SENSE_RISES[1:], start=1):
        start = rise - 0.5e-9
        lines += [f"meas tran sae{read} when v(sae)={half:g} rise=1 from={start * 1e9:.3f}n"]
        for bit in range(8):
            lines += [f"meas tran q{read}_{bit} when v(q{bit})={half:g} cross=1 from={start * 1e9:.3f}n",
                      f'echo "q{read}_{bit} = $&q{read}_{bit}"']
        lines += [f'echo "sae{read} = $&sae{read}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tile_preamble(title, env):
    """The schematic tile, because the extracted row carries no inner names to probe."""
    return [preamble(title, env), f".include {ROOT}/build/xschem/sense_amp.spice", "",
            "vdd vdd 0 {vdd}", ".csparam vdd={vdd}", ""]


def integration(env):
    """Integration time of the tile from SAE, inputs balanced at the supply, code 0 with TH high.

    The integration ends when the common mode of the outputs has fallen by a tenth of
    the supply, where the cross-coupled NMOS take over from the input pair.
    """
    half = float(env["SIGNOFF_VDD"]) / 2
    lines = tile_preamble("arnica-sense model: amplifier tile integration time", env)
    lines += [
        "vinp inp 0 {vdd}",
        "vinn inn 0 {vdd}",
        "vsae sae 0 pulse(0 {vdd} 0.5n 50p 50p 3n 10n)",
        "vth th 0 {vdd}",
        "vts ts 0 0",
        "vtm tm 0 0",
        "xamp inp inn sae th ts tm tm tm tm q vdd 0 sense_amp",
        "cq q 0 20f",
        "",
        ".control",
        "tran 5p 3n 0 20p",
        "let common = v(xamp.outp) + v(xamp.outm)",
        f"meas tran sae_at when v(sae)={half:g} rise=1",
        f"meas tran out_at when common={1.8 * 2 * half:g} fall=1",
        "let window = out_at - sae_at",
        "let middle = sae_at + window / 2",
        "meas tran bias find v(xamp.x) at=$&middle",
        'echo "t_integration = $&window"',
        'echo "v_integration = $&bias"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise(env, bias):
    """Input-referred noise of the input pair in its integration phase.

    X, Y and the outputs are held by sources at the bias that X passes halfway through
    the integration, and the difference of the currents into X and Y is the output, so
    the density is that of the current which the integration sums, referred to the input
    by the pair's transconductance.
    """
    lines = tile_preamble("arnica-sense model: amplifier tile noise in its integration phase", env)
    lines += [
        "vinp inp 0 dc {vdd} ac 1",
        "vinn inn 0 {vdd}",
        "vsae sae 0 {vdd}",
        "vth th 0 {vdd}",
        "vts ts 0 0",
        "vtm tm 0 0",
        "xamp inp inn sae th ts tm tm tm tm q vdd 0 sense_amp",
        "cq q 0 20f",
        "",
        "* hold the integrating nodes and the precharged outputs",
        f"vx xamp.x 0 {bias:.6f}",
        f"vy xamp.y 0 {bias:.6f}",
        "vop xamp.outp 0 {vdd}",
        "vom xamp.outm 0 {vdd}",
        "hx sx 0 vx 1",
        "hy sy 0 vy 1",
        "",
        ".control",
        "op",
        "let pair = abs(i(vx))",
        'echo "i_pair = $&pair"',
        "ac lin 1 1e6 1e6",
        "let gain = abs(v(sx) - v(sy))",
        'echo "g_m = $&gain"',
        "noise v(sx, sy) vinp dec 20 1e3 1e12",
        "setplot noise1",
        "wrdata tile_noise.txt inoise_spectrum",
        "setplot const",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


TRIM_CODES = ((0, -0.5), (1, 0.5))


def trim(env, rounds=12, span=0.04):
    """Offset of the tile at the two codes either side of zero, TH high, by bisection.

    Each decision is a transient of its own from the reset state, with the inputs
    pulled below the supply through 2 kOhm into 45 fF as the bitlines are.
    """
    lines = tile_preamble("arnica-sense model: amplifier tile trim step", env)
    lines += [
        "vsae sae_src 0 pulse(0 {vdd} 1.2n 50p 50p 3.8n 10n)",
        "rsae sae_src sae_in 200",
        "xsaeb sae_in sae_b vdd 0 inv",
        "xsae0 sae_b sae vdd 0 inv",
        "xsae1 sae_b sae vdd 0 inv",
        "csae sae 0 10f",
        "vinp inp_src 0 {vdd}",
        "vinn inn_src 0 {vdd}",
        "rinp inp_src inp 2k",
        "rinn inn_src inn 2k",
        "cinp inp 0 45f",
        "cinn inn 0 45f",
        "vth th 0 {vdd}",
        "vts ts 0 0",
        "vtm tm 0 0",
        "xamp inp inn sae th ts tm tm tm tm q vdd 0 sense_amp",
        "xload q 0 load_q load_qn vdd 0 dff",
        "cq q 0 20f",
        "",
        ".control",
        "option reltol=1e-4 method=gear",
    ]
    for sign, position in TRIM_CODES:
        lines += [
            f"alter vts dc = {sign} * vdd",
            f"let low = {-span:g}",
            f"let high = {span:g}",
            "let round = 0",
            f"while round < {rounds}",
            "  let split = (low + high) / 2",
            "  if split > 0",
            "    alter vinp dc = vdd",
            "    alter vinn dc = vdd - split",
            "  else",
            "    alter vinp dc = vdd + split",
            "    alter vinn dc = vdd",
            "  end",
            "  tran 10p 5n 0 50p",
            "  meas tran decision find v(q) at=4.9n",
            f'  echo "decision {position} $&split $&decision"',
            "  if decision > vdd / 2",
            "    let high = split",
            "  else",
            "    let low = split",
            "  end",
            "  destroy all",
            "  let round = round + 1",
            "end",
            "* read both ends of the bracket, so a decision that never turns is seen",
        ]
        for end in ("low", "high"):
            lines += [
                f"let split = {-span:g}" if end == "low" else f"let split = {span:g}",
                f"alter vinp dc = vdd - {span if end == 'low' else 0:g}",
                f"alter vinn dc = vdd - {span if end == 'high' else 0:g}",
                "tran 10p 5n 0 50p",
                "meas tran decision find v(q) at=4.9n",
                f'echo "decision {position} $&split $&decision"',
                "destroy all",
            ]
    lines += ['echo "trim_done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"

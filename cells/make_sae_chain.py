#!/usr/bin/env python3
"""Type out cells/sae_chain.sch from a stage list."""

import sys

DELAY = int(sys.argv[1]) if len(sys.argv) > 1 else 8
SPLIT = int(sys.argv[2]) if len(sys.argv) > 2 else 2

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
count = {"n": 0, "p": 0, "l": 0}


def label(x, y, name):
    count["l"] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{count['l']} lab={name}}}")


def fmt(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return s


def device(kind, name, x, y, gate, drain, source, body, w, stack="none", note=None, l=0.13, fingers=1):
    # junctions: 0.34 um ends, 0.26 um shared between stacked devices
    ext_d = 0.26 if stack in ("drain", "both") else 0.34
    ext_s = 0.26 if stack in ("source", "both") else 0.34
    ad, as_ = w * ext_d, w * ext_s
    pd = 0.52 if ext_d == 0.26 else 2 * (w + 0.34)
    ps = 0.52 if ext_s == 0.26 else 2 * (w + 0.34)
    if fingers > 1:
        ad = as_ = fingers * 0.2 * 0.26
        pd = ps = fingers * 0.92
    sym = "lv_nmos.sym" if kind == "n" else "lv_pmos.sym"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} w={fmt(w)}u l={fmt(l)}u ng=1 "
                 f"as={fmt(as_)}p ad={fmt(ad)}p ps={fmt(ps)}u pd={fmt(pd)}u model={model} spiceprefix=X}}")
    label(x - 20, y, gate)
    label(x + 20, y, body)
    if kind == "n":
        label(x + 20, y - 30, drain)
        label(x + 20, y + 30, source)
    else:
        label(x + 20, y - 30, source)
        label(x + 20, y + 30, drain)
    if note:
        lines.append(f"T {{{note}}} {x - 40} {y + 45} 0 0 0.15 0.15 {{}}")


def inverter(name, x, inp, out, wp, wn, note):
    device("p", f"MP{name}", x, -200, inp, out, "VDD", "VDD", wp, note=f"{wp} um, {note}")
    device("n", f"MN{name}", x, 0, inp, out, "VSS", "VSS", wn, note=f"{wn} um, {note}")


def nand3_replica(name, x, inp, out, note):
    # top input switches, the other two are held on as in the live gate
    device("p", f"MP{name}A", x, -200, inp, out, "VDD", "VDD", 0.9, note=f"{note}, switching pull-up")
    device("p", f"MP{name}B", x, -400, "VDD", out, "VDD", "VDD", 0.9, note="held off, adds its drain like the gate")
    device("p", f"MP{name}C", x, -600, "VDD", out, "VDD", "VDD", 0.9, note="held off, adds its drain like the gate")
    device("n", f"MN{name}A", x, 0, inp, out, f"{name.lower()}_s1", "VSS", 1.0, stack="source", note=f"{note}, top of the 1.0 um stack")
    device("n", f"MN{name}B", x, 200, "VDD", f"{name.lower()}_s1", f"{name.lower()}_s2", "VSS", 1.0, stack="both", note="held on, keeps the stack resistance")
    device("n", f"MN{name}C", x, 400, "VDD", f"{name.lower()}_s2", "VSS", "VSS", 1.0, stack="drain", note="held on, keeps the stack resistance")


def dummy_gate(name, x, y, node, kind, w, rail, note=None, fingers=1):
    device(kind, name, x, y, node, rail, rail, "VDD" if kind == "p" else "VSS", w, note=note, fingers=fingers)


def mim(name, x, y, node, w, note):
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}e-6 l={w}e-6 m=1 spiceprefix=X}}")
    label(x, y - 30, node)
    label(x, y + 30, "VSS")
    lines.append(f"T {{{note}}} {x - 40} {y + 45} 0 0 0.15 0.15 {{}}")


x = 0
nodes = ["IN"] + [f"d{i}" for i in range(1, DELAY + 1)]
for i in range(DELAY):
    inverter(f"D{i + 1}", x, nodes[i], nodes[i + 1], 0.9, 0.4, "as the clock delay inverter ahead of WLEN")
    x += 250
last = nodes[-1]
dummy_gate("MPLD", x, -200, last, "p", 2.5, "VDD", "PRE nor2 and WEN delay inputs on the delayed clock")
dummy_gate("MNLD", x, 0, last, "n", 0.8, "VSS", "PRE nor2 and WEN delay inputs")
x += 250

nand3_replica("G1", x, last, "g1", "WLEN gate, 0.9/1.0 nand3 switched on its top input")
x += 250
inverter("W1", x, "g1", "w1", 5.4, 2.4, "WLEN driver, six 0.9/0.4 inverters")
x += 250
dummy_gate("MPLW", x, -200, "w1", "p", 13.5, "VDD", "15 further decoder nand3 inputs on WLEN, p side")
dummy_gate("MNLW", x, 0, "w1", "n", 15.0, "VSS", "15 further decoder nand3 inputs on WLEN, n side")
mim("CW1", x, 250, "w1", 2.5, "WLEN wire, about 10 fF")
x += 250
nand3_replica("G2", x, "w1", "g2", "row nand3")
x += 250
inverter("L1", x, "g2", "rwl", 2.4, 1.0, "wordline driver")
x += 250
dummy_gate("MNLA", x, -200, "rwl", "n", 3.2, "VSS", "16 access gates on a cell's 0 side", fingers=16)
dummy_gate("MNLB", x, 0, "rwl", "n", 3.2, "VDD", "16 access gates on a cell's 1 side", fingers=16)
mim("CW2", x, 250, "rwl", 2.5, "wordline wire, 48 um, about 10 fF")
x += 250

nodes = ["rwl"] + [f"s{i}" for i in range(1, SPLIT)] + ["OUT"]
for i in range(SPLIT):
    inverter(f"S{i + 1}", x, nodes[i], nodes[i + 1], 0.9, 0.4, "split delay stage")
    if i < SPLIT - 1:
        dummy_gate(f"MPLS{i + 1}", x + 125, -200, nodes[i + 1], "p", 1.8, "VDD", "brings the split stage to fanout 4")
        dummy_gate(f"MNLS{i + 1}", x + 125, 0, nodes[i + 1], "n", 0.8, "VSS", "brings the split stage to fanout 4")
    x += 250

lines.append("T {Generated by cells/make_sae_chain.py: change the script and run it again} 0 -900 0 0 0.25 0.25 {}")
lines.append("T {Each stage copies its counterpart from the clock buffer to the wordline, with the same load, so the split delay after the last tracks the wordline across corners} 0 -800 0 0 0.25 0.25 {}")
for i, (sym, pin) in enumerate([("ipin", "IN"), ("opin", "OUT"), ("iopin", "VDD"), ("iopin", "VSS")]):
    lines.append(f"C {{{sym}.sym}} -300 {-300 + 30 * i} 0 0 {{name=p{i + 1} lab={pin}}}")
print("\n".join(lines))

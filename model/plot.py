"""Read-error probability against SAE delay"""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

from . import equations

FLOOR = -20
LIMIT = -6


def curves(parameters, delays):
    """Base-10 read-error probability with trim and without, at each delay from the wordline."""
    split = [equations.split(delay, parameters["i_read"], parameters["i_leak"], parameters["c_bl"])
             for delay in delays]
    trimmed = [equations.log10_read_error(value, parameters["trim_step"], parameters["sigma_noise"],
                                          parameters["p_wrong_decision"]) for value in split]
    total = math.hypot(parameters["sigma_pretrim"], parameters["sigma_noise"])
    untrimmed = [equations.log10_tail(value / total) for value in split]
    return np.array(split), np.array(trimmed), np.array(untrimmed)


def design_point(parameters):
    """Split and probability at the design's delay, and the split the same probability needs untrimmed."""
    split = equations.split(parameters["t_wl_sae"], parameters["i_read"], parameters["i_leak"], parameters["c_bl"])
    log10_error = equations.log10_read_error(split, parameters["trim_step"], parameters["sigma_noise"],
                                             parameters["p_wrong_decision"])
    untrimmed = equations.untrimmed_split(log10_error, parameters["sigma_pretrim"], parameters["sigma_noise"])
    return split, log10_error, untrimmed


def trimmed_split(log10_probability, parameters):
    """Split at which the trimmed read-error probability falls to 10**log10_probability."""
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if equations.log10_read_error(middle, parameters["trim_step"], parameters["sigma_noise"],
                                      parameters["p_wrong_decision"]) > log10_probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def load(path):
    parameters = json.loads(pathlib.Path(path).read_text())
    needed = ("corner", "i_read", "i_leak", "c_bl", "t_wl_sae", "trim_step", "sigma_noise", "sigma_pretrim",
              "p_wrong_decision")
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="model.json of each corner's model run")
    parser.add_argument("-o", "--output", default="doc/error_probability.png")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.5, 4.8), dpi=100)
    delays = np.geomspace(0.1e-12, 300e-12, 400)
    for index, path in enumerate(arguments.runs):
        parameters = load(path)
        corner = parameters["corner"]
        print(f"plotting {corner} from {path}", flush=True)
        colour = f"C{index}"
        _, trimmed, untrimmed = curves(parameters, delays)
        axes.plot(delays * 1e12, np.maximum(trimmed, FLOOR - 1), color=colour, label=f"{corner}, trimmed")
        axes.plot(delays * 1e12, np.maximum(untrimmed, FLOOR - 1), color=colour, linestyle="--",
                  label=f"{corner}, untrimmed")

        # mark the design's delay and its split
        split, log10_error, untrimmed_split = design_point(parameters)
        delay = parameters["t_wl_sae"] * 1e12
        axes.axvline(delay, color=colour, linestyle=":", linewidth=1)
        axes.text(0.99, 0.03 + 0.075 * index,
                  f"{corner} at {delay:.0f} ps: {split * 1e3:.0f} mV, p = {equations.scientific(log10_error, 2)},\n"
                  f"untrimmed needs {untrimmed_split:.2f} V for the same p",
                  transform=axes.transAxes, ha="right", va="bottom", fontsize=6.5, color=colour,
                  backgroundcolor="white")
        print(f"{corner}: {delay:.1f} ps, split {split * 1e3:.1f} mV, log10 p {log10_error:.4g}, "
              f"untrimmed split for the same p {untrimmed_split * 1e3:.0f} mV", flush=True)
        slope = split / parameters["t_wl_sae"]
        for name, needed in (("trimmed", trimmed_split(LIMIT, parameters)),
                             ("untrimmed", equations.untrimmed_split(LIMIT, parameters["sigma_pretrim"],
                                                                     parameters["sigma_noise"]))):
            print(f"{corner}: 1e{LIMIT} {name} at {needed * 1e3:.2f} mV, {needed / slope * 1e12:.1f} ps",
                  flush=True)

    axes.axhline(LIMIT, color="grey", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_ylim(FLOOR, 0.5)
    axes.set_xlabel("Wordline to SAE (ps)")
    axes.set_ylabel("log10 read-error probability")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)

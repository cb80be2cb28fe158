"""Read-error probability against SAE delay"""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

from . import equations

FLOOR = -230
LIMIT = -6


def split(parameters, delay):
    return equations.split(delay, parameters["i_read"], parameters["i_leak"], parameters["c_bl"])


def spread(parameters, delay):
    return equations.split_spread(delay, parameters["i_read_sigma"], parameters["c_bl"])


def spread_ratio(parameters):
    """Cell spread over the split, the same at every delay."""
    return spread(parameters, 1e-12) / split(parameters, 1e-12)


def log10_trimmed(parameters, value):
    """Base-10 probability that a read of a word fails at a split, with trim and the cell spread."""
    cell = equations.log10_read_error(value, parameters["trim_step"], parameters["sigma_noise"],
                                      parameters["p_wrong_decision"], spread_ratio(parameters) * value)
    return equations.log10_any(cell, parameters["bits"])


def log10_untrimmed(parameters, value):
    """The same with the offset left untrimmed."""
    total = math.sqrt(parameters["sigma_pretrim"] ** 2 + parameters["sigma_noise"] ** 2
                      + (spread_ratio(parameters) * value) ** 2)
    return equations.log10_any(equations.log10_tail(value / total), parameters["bits"])


def untrimmed_split(parameters, log10_probability):
    """Split at which the untrimmed read fails as often as log10_probability (infinity if never)."""
    cell = equations.log10_each(log10_probability, parameters["bits"])
    return equations.untrimmed_split(cell, parameters["sigma_pretrim"], parameters["sigma_noise"],
                                     spread_ratio(parameters))


def curves(parameters, delays):
    """Split, and base-10 read-error probability with trim and without, at each delay from the wordline."""
    splits = np.array([split(parameters, delay) for delay in delays])
    trimmed = np.array([log10_trimmed(parameters, value) for value in splits])
    untrimmed = np.array([log10_untrimmed(parameters, value) for value in splits])
    return splits, trimmed, untrimmed


def design_point(parameters):
    """Split and probabilities at the design's delay, and the split the same probability needs untrimmed."""
    value = split(parameters, parameters["t_wl_sae"])
    log10_error = log10_trimmed(parameters, value)
    return value, log10_error, log10_untrimmed(parameters, value), untrimmed_split(parameters, log10_error)


def trimmed_split(log10_probability, parameters):
    """Split at which the trimmed read-error probability falls to 10**log10_probability."""
    low, high = 0.0, 1.0
    if log10_trimmed(parameters, high) > log10_probability:
        raise ValueError(f"the cell spread alone keeps the probability above 1e{log10_probability:g}")
    for _ in range(60):
        middle = (low + high) / 2
        if log10_trimmed(parameters, middle) > log10_probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def load(path):
    try:
        parameters = json.loads(pathlib.Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a model record: {error}") from error
    needed = ("corner", "i_read", "i_leak", "c_bl", "t_wl_sae", "trim_step", "sigma_noise", "sigma_pretrim",
              "p_wrong_decision", "i_read_sigma", "bits")
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return parameters


def millivolts(value):
    return "never" if math.isinf(value) else f"{value * 1e3:.0f} mV"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="model.json of each corner's model run")
    parser.add_argument("-o", "--output", default="doc/error_probability.png")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.5, 5.6), dpi=100)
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
        value, log10_error, log10_open, needed = design_point(parameters)
        delay = parameters["t_wl_sae"] * 1e12
        axes.axvline(delay, color=colour, linestyle=":", linewidth=1)
        axes.plot([delay], [log10_error], marker="o", color=colour, markersize=4)
        axes.text(0.01, 0.03 + 0.085 * index,
                  f"{corner} at {delay:.0f} ps: {value * 1e3:.0f} mV, p = {equations.scientific(log10_error, 2)} "
                  f"(untrimmed {equations.scientific(log10_open, 2)}),\n"
                  f"untrimmed needs {millivolts(needed)} for the same p",
                  transform=axes.transAxes, ha="left", va="bottom", fontsize=6.5, color=colour,
                  backgroundcolor="white")
        print(f"{corner}: {delay:.1f} ps, split {value * 1e3:.1f} mV, cell spread {spread_ratio(parameters) * 100:.2f} % "
              f"of it, log10 p {log10_error:.4g} (untrimmed {log10_open:.4g}), "
              f"untrimmed split for the same p {millivolts(needed)}", flush=True)
        slope = value / parameters["t_wl_sae"]
        for name, level in (("trimmed", trimmed_split(LIMIT, parameters)),
                            ("untrimmed", untrimmed_split(parameters, LIMIT))):
            print(f"{corner}: 1e{LIMIT} {name} at {level * 1e3:.2f} mV, {level / slope * 1e12:.1f} ps",
                  flush=True)

    axes.axhline(LIMIT, color="grey", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_ylim(FLOOR, 0.5)
    axes.set_xlabel("Wordline to SAE (ps)")
    axes.set_ylabel("log10 probability that a read of a word fails")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, ncol=2, loc="upper left", bbox_to_anchor=(0.0, 0.82))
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

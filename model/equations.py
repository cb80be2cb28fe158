"""Read-path equations"""

import math

import numpy as np

UNSELECTED_CELLS = 15
TRIM_STEPS = 15


def split(time, read_current, leakage, capacitance, unselected=UNSELECTED_CELLS):
    """Bitline split after the wordline has been on for time."""
    return (read_current - unselected * leakage) * time / capacitance


def pelgrom_sigma(coefficient, width, length):
    """Threshold sigma of one device, coefficient in V m."""
    return coefficient / math.sqrt(width * length)


def pretrim_sigma(pairs):
    """Input-referred offset sigma of (sensitivity, threshold sigma) pairs, each a matched pair."""
    return math.sqrt(sum((sensitivity * math.sqrt(2) * sigma) ** 2 for sensitivity, sigma in pairs))


def trim_step(offset_high, offset_low, steps=2 * TRIM_STEPS):
    """Mean trim step from the offsets at the two ends of the range."""
    return abs(offset_high - offset_low) / steps


def posttrim_sigma(step):
    """Sigma of the rounding left by a search that stops within half a step."""
    return step / math.sqrt(12)


def noise_sigma(frequency, density, bandwidth):
    """Integrate an input-referred noise density (V/sqrt(Hz)) up to bandwidth."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise ValueError("noise spectrum needs rising frequencies")
    if not np.all(np.isfinite(power)):
        raise ValueError("noise spectrum holds a value that is not finite")
    if bandwidth <= frequency[0] or bandwidth > frequency[-1]:
        raise ValueError(f"bandwidth {bandwidth:g} Hz outside the spectrum")
    inside = frequency < bandwidth
    grid = np.append(frequency[inside], bandwidth)
    values = np.append(power[inside], np.interp(bandwidth, frequency, power))
    return math.sqrt(float(np.trapezoid(values, grid)))


def integration_bandwidth(window):
    """Noise bandwidth of an integrator that averages over window."""
    return 1.0 / (2.0 * window)


def tail(x):
    """Probability that a standard normal variable exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def wrong_decision(step, noise):
    """Probability that noise turns the last search decision, residual uniform over one step."""
    if noise <= 0:
        return 0.0
    points = np.linspace(0.0, step, 401)
    return float(np.mean([tail(distance / noise) for distance in points]))


def read_error(signal, step, noise, wrong):
    """Probability that offset after trim and noise exceed the split.

    The residual is uniform over one step, shifted by one more step when the
    last calibration decision went the wrong way.
    """
    def miss(shift):
        residual = np.linspace(-step / 2, step / 2, 401) + shift
        return float(np.mean([tail((signal - offset) / noise) for offset in residual]))

    return (1 - wrong) * miss(0.0) + wrong * miss(step)


def access_time(clock_to_wordline, wordline_to_enable, enable_to_output):
    """Read access time, clock to the last output."""
    return clock_to_wordline + wordline_to_enable + enable_to_output


def error_pct(model, transistors):
    """Model error against the transistors, in percent."""
    if not transistors > 0:
        raise ValueError(f"transistor access time {transistors!r} is not positive")
    return 100.0 * abs(model - transistors) / transistors

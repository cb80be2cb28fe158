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


def threshold_slope(current_slow, current_fast, shift):
    """Fall of the read current per volt of threshold, from gate shifts of +shift (slow) and -shift (fast)."""
    if not shift > 0:
        raise ValueError(f"gate shift {shift!r} is not positive")
    slope = (current_fast - current_slow) / (2 * shift)
    if not slope > 0:
        raise ValueError("the read current does not fall as the threshold rises")
    return slope


def read_current_sigma(devices):
    """Sigma of the read current from (slope in A/V, threshold sigma) of each independent device."""
    return math.sqrt(sum((slope * sigma) ** 2 for slope, sigma in devices))


def split_spread(time, read_current_sigma, capacitance):
    """Sigma of the split over the bitcells, from the spread of their read current."""
    return read_current_sigma * time / capacitance


def weak_shifts(devices, sigmas):
    """Threshold shift of each device on the most probable way to a read current sigmas below nominal."""
    total = read_current_sigma(devices)
    return [sigmas * sigma * (slope * sigma) / total for slope, sigma in devices]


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


def log10_tail(x):
    """Base-10 logarithm of tail(x), also where tail(x) underflows a float."""
    if x < 30:
        return math.log10(tail(x))
    # asymptotic series of the normal tail, exact to 1e-6 beyond 30 sigma
    natural = -x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(1 - 1 / x**2 + 3 / x**4)
    return natural / math.log(10)


def log10_mean(logs):
    """Base-10 logarithm of the mean of numbers given by their base-10 logarithms."""
    logs = np.asarray(logs, dtype=float)
    top = float(np.max(logs))
    return top + math.log10(float(np.mean(10.0 ** (logs - top))))


def tail_inverse(log10_probability):
    """The x at which tail(x) is 10**log10_probability, for probabilities below one half."""
    if not log10_probability < math.log10(0.5):
        raise ValueError(f"probability 1e{log10_probability:g} is not below one half")
    low, high = 0.0, 1.0
    while log10_tail(high) > log10_probability:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if log10_tail(middle) > log10_probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def wrong_decision(step, noise):
    """Probability that noise turns the last search decision, residual uniform over one step."""
    if noise <= 0:
        return 0.0
    points = np.linspace(0.0, step, 401)
    return float(np.mean([tail(distance / noise) for distance in points]))


def log10_read_error(signal, step, noise, wrong, spread=0.0):
    """Base-10 logarithm of the probability that offset after trim and noise exceed the split of a bitcell.

    The residual is uniform over one step, shifted by one more step against the
    read when the last calibration decision went the wrong way. The split of the
    bitcell is normal with mean signal and sigma spread, so it adds to the noise.
    """
    if not noise >= 0 or not spread >= 0:
        raise ValueError(f"noise {noise!r} or cell spread {spread!r} is negative")
    total = math.hypot(noise, spread)
    if not total > 0:
        raise ValueError("neither noise nor cell spread is positive")
    if not 0 <= wrong <= 1:
        raise ValueError(f"wrong-decision probability {wrong!r} is outside 0 to 1")

    def miss(shift):
        residual = np.linspace(-step / 2, step / 2, 401) + shift
        return log10_mean([log10_tail((signal - offset) / total) for offset in residual])

    terms = []
    if wrong < 1:
        terms.append(math.log10(1 - wrong) + miss(0.0))
    if wrong > 0:
        terms.append(math.log10(wrong) + miss(step))
    top = max(terms)
    return top + math.log10(sum(10.0 ** (term - top) for term in terms))


def read_error(signal, step, noise, wrong, spread=0.0):
    """Probability that offset after trim and noise exceed the split of a bitcell (0 where it underflows)."""
    return 10.0 ** log10_read_error(signal, step, noise, wrong, spread)


def log10_any(log10_probability, count):
    """Base-10 logarithm of the probability that at least one of count independent events occurs."""
    if not count >= 1 or not log10_probability <= 0:
        raise ValueError(f"{count!r} events of probability 1e{log10_probability:g}")
    probability = 10.0 ** log10_probability
    if probability > 1e-12:
        return math.log10(-math.expm1(count * math.log1p(-probability)))
    # first order, exact to count * probability
    return math.log10(count) + log10_probability


def log10_each(log10_probability, count):
    """Base-10 logarithm of the probability of each of count independent events, given that of any one."""
    if not count >= 1 or not log10_probability < 0:
        raise ValueError(f"{count!r} events with 1e{log10_probability:g} for any one")
    probability = 10.0 ** log10_probability
    if probability > 1e-12:
        return math.log10(-math.expm1(math.log1p(-probability) / count))
    return log10_probability - math.log10(count)


def untrimmed_split(log10_probability, pretrim, noise, ratio=0.0):
    """Split that gives the same read-error probability with the offset left untrimmed.

    ratio is the cell spread over the split, both growing with the delay, so no split
    is enough once the spread alone reaches the probability (infinity is returned).
    """
    x = tail_inverse(log10_probability)
    if x * ratio >= 1:
        return math.inf
    return x * math.hypot(pretrim, noise) / math.sqrt(1 - (x * ratio) ** 2)


def scientific(log10_value, digits=3):
    """A number given by its base-10 logarithm, written as mantissa and exponent."""
    exponent = math.floor(log10_value)
    mantissa = 10.0 ** (log10_value - exponent)
    if round(mantissa, digits - 1) >= 10:
        mantissa, exponent = mantissa / 10, exponent + 1
    return f"{mantissa:.{digits - 1}f}e{exponent:+d}"


def trip_point(decisions, vdd, rail=0.1):
    """Split at which the decision turns from 0 to 1, midway between the highest 0 and the lowest 1.

    decisions are (split, level) pairs; a level within rail times vdd of neither
    supply is undecided.
    """
    zeros, ones = [], []
    for split, level in decisions:
        if rail * vdd < level < (1 - rail) * vdd:
            raise ValueError(f"undecided at split {split * 1e3:.3f} mV ({level:.3f} V)")
        (ones if level > vdd / 2 else zeros).append(split)
    if not zeros or not ones:
        raise ValueError("the decision never turns over")
    if max(zeros) >= min(ones):
        raise ValueError(f"decisions are not monotonic in the split (0 at {max(zeros) * 1e3:.3f} mV, "
                         f"1 at {min(ones) * 1e3:.3f} mV)")
    return (max(zeros) + min(ones)) / 2


def adjacent_step(trip_below, trip_above):
    """Trim step from the trip points of two adjacent positions, lower position first."""
    step = trip_above - trip_below
    if not step > 0:
        raise ValueError(f"the trim moves the offset the wrong way ({step * 1e3:.3f} mV a step)")
    return step


def access_time(clock_to_wordline, wordline_to_enable, enable_to_output):
    """Read access time, clock to the last output."""
    return clock_to_wordline + wordline_to_enable + enable_to_output


def error_pct(model, transistors):
    """Model error against the transistors, in percent."""
    if not transistors > 0:
        raise ValueError(f"transistor access time {transistors!r} is not positive")
    return 100.0 * abs(model - transistors) / transistors

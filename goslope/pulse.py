# ============================================================================
# pulse.py          peaking time, output width and worst case
# ============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


def peaking_time(time, signal, start, baseline_until=None):
    """Time from start to the extreme of a pulse, either polarity, baseline taken before start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 3 or time.size != signal.size:
        raise MeasureError("waveform too short or unequal vectors")
    before = time <= (start if baseline_until is None else baseline_until)
    if not np.any(before):
        raise MeasureError("no baseline before the pulse")
    after = time >= start
    excursion = signal[after] - np.mean(signal[before])
    peak = np.argmax(np.abs(excursion))
    if abs(excursion[peak]) <= 10 * np.std(signal[before]) + 1e-12:
        raise MeasureError("no pulse above the baseline")
    if peak == excursion.size - 1:
        raise MeasureError("pulse still growing at the end of the record")
    return time[after][peak] - start


def edges(time, logic, threshold):
    """Rising and falling crossings of threshold, each interpolated."""
    time = np.asarray(time, dtype=float)
    logic = np.asarray(logic, dtype=float)
    high = logic > threshold
    change = np.nonzero(high[1:] != high[:-1])[0]
    rising, falling = [], []
    for index in change:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = logic[index], logic[index + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        (rising if high[index + 1] else falling).append(crossing)
    return np.array(rising), np.array(falling), bool(high[0])


def single_width(time, logic, threshold):
    """Width of the one pulse of a logic output; fails unless it fired exactly once."""
    rising, falling, starts_high = edges(time, logic, threshold)
    if starts_high:
        raise MeasureError("output is high at the start")
    if rising.size != 1 or falling.size != 1:
        raise MeasureError(f"output fired {rising.size} times with {falling.size} falling edges")
    if falling[0] <= rising[0]:
        raise MeasureError("falling edge before the rising edge")
    return falling[0] - rising[0]


def widths(time, logic, threshold, expected, after=None):
    """Widths of exactly `expected` pulses of a logic output, from `after` on."""
    time = np.asarray(time, dtype=float)
    logic = np.asarray(logic, dtype=float)
    if after is not None:
        keep = time >= after
        time, logic = time[keep], logic[keep]
    rising, falling, starts_high = edges(time, logic, threshold)
    if starts_high:
        raise MeasureError("output is high at the start")
    if rising.size != expected or falling.size != expected:
        raise MeasureError(
            f"output fired {rising.size} times with {falling.size} falling edges, {expected} expected")
    if np.any(falling <= rising):
        raise MeasureError("falling edge before its rising edge")
    return falling - rising


def clock_count(time, clock, logic, threshold):
    """Rising clock edges at which the logic signal is high, as a synchronous counter sees it."""
    time = np.asarray(time, dtype=float)
    logic = np.asarray(logic, dtype=float)
    rising, _, _ = edges(time, clock, threshold)
    if rising.size < 2:
        raise MeasureError("fewer than two clock edges")
    return int(np.count_nonzero(np.interp(rising, time, logic) > threshold))


def end_point_line(charges, values):
    """Slope of the line through the first and last points, and the largest deviation
    from it as a percentage of the last value."""
    charges = np.asarray(charges, dtype=float)
    values = np.asarray(values, dtype=float)
    if charges.size < 3 or charges.size != values.size:
        raise MeasureError("at least three points of equal count are needed")
    order = np.argsort(charges)
    charges, values = charges[order], values[order]
    if charges[-1] <= charges[0] or values[-1] == 0:
        raise MeasureError("end points do not span a range")
    slope = (values[-1] - values[0]) / (charges[-1] - charges[0])
    line = values[0] + slope * (charges - charges[0])
    deviation = np.max(np.abs(values - line)) / abs(values[-1]) * 100
    return slope, deviation


def change_percent(first, second):
    """Size of the change from first to second, as a percentage of first."""
    if not np.isfinite(first) or not np.isfinite(second) or first == 0:
        raise MeasureError("no reference value to compare with")
    return abs(second - first) / abs(first) * 100


def worst(values, limit_kind):
    """The value that is worst against a max (largest) or a min (smallest) limit."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    if limit_kind == "max":
        return float(np.max(values))
    if limit_kind == "min":
        return float(np.min(values))
    raise MeasureError(f"unknown limit kind {limit_kind}")

# ============================================================================
# post.py           bench figures from ngspice raw files
# ============================================================================

import argparse
import glob
import os
import re
import sys

import numpy as np

from goslope import pulse, raw

CHARGE_FILE = re.compile(r"linearity_([0-9.eE+-]+)\.raw$")
COUNT_BITS = ("v(c7)", "v(c6)", "v(c5)", "v(c4)", "v(c3)", "v(c2)", "v(c1)", "v(c0)")


def load(folder, name, vectors):
    path = os.path.join(folder, name)
    data = raw.read(path)
    for vector in vectors:
        if vector not in data:
            raise raw.RawError(f"{path}: no vector {vector}")
    return data


def half_supply(data):
    return 0.5 * data["v(vdd)"][-1]


def pulse_figures(folder, start):
    """Peaking time, then the width; the width is left out unless OUT fired exactly once."""
    data = load(folder, "pulse.raw", ("time", "v(xch.sh)", "v(out)", "v(vdd)"))
    peaking = pulse.peaking_time(data["time"], data["v(xch.sh)"], start)
    yield "peaking_ns", peaking * 1e9
    width = pulse.single_width(data["time"], data["v(out)"], half_supply(data))
    yield "width_ns", width * 1e9


def linearity_figures(folder, threshold):
    paths = sorted(glob.glob(os.path.join(folder, "linearity_*.raw")))
    charges, widths = [], []
    for path in paths:
        match = CHARGE_FILE.search(path)
        if not match:
            raise pulse.MeasureError(f"{path}: no charge in the file name")
        data = load(folder, os.path.basename(path), ("time", "v(out)"))
        charges.append(float(match.group(1)) * 1e15)
        widths.append(pulse.single_width(data["time"], data["v(out)"], threshold) * 1e9)
    if len(charges) < 3:
        raise pulse.MeasureError(f"{folder}: {len(charges)} linearity runs, at least three needed")
    slope, deviation = pulse.end_point_line(charges, widths)
    figures = {f"width_{charge:g}fc_ns": width for charge, width in zip(charges, widths)}
    figures.update({"gain_ns_per_fc": slope, "inl_pct": deviation})
    return figures


def pair_figures(folder, name, threshold, after):
    data = load(folder, name, ("time", "v(out)"))
    first, second = pulse.widths(data["time"], data["v(out)"], threshold, 2, after)
    return {"first_ns": first * 1e9, "second_ns": second * 1e9,
            "width_change_pct": pulse.change_percent(first, second)}


def segment_widths(data, threshold, start, stop, expected):
    """Widths of exactly `expected` pulses that begin between start and stop."""
    time, out = data["time"], data["v(out)"]
    keep = (time >= start) & (time < stop)
    return pulse.widths(time[keep], out[keep], threshold, expected)


def overload_figures(folder, threshold, hit):
    """The overload gives exactly one pulse, then the hit's width against the lone run's."""
    data = load(folder, "overload.raw", ("time", "v(out)"))
    lone = load(folder, "lone.raw", ("time", "v(out)"))
    segment_widths(data, threshold, 0.0, hit, 1)
    after = segment_widths(data, threshold, hit, float("inf"), 1)[0]
    alone = segment_widths(lone, threshold, hit, float("inf"), 1)[0]
    return {"lone_ns": alone * 1e9, "after_ns": after * 1e9,
            "width_change_pct": pulse.change_percent(alone, after)}


def return_stroke_figures(folder, threshold, test_start, hit):
    """A lone hit, then a whole self-test whose return stroke gives no pulse, then the hit."""
    data = load(folder, "selftest_return.raw", ("time", "v(out)"))
    alone = segment_widths(data, threshold, 0.0, test_start, 1)[0]
    segment_widths(data, threshold, test_start, hit, 1)
    after = segment_widths(data, threshold, hit, float("inf"), 1)[0]
    return {"lone_ns": alone * 1e9, "after_ns": after * 1e9,
            "width_change_pct": pulse.change_percent(alone, after)}


CHANNELS = range(8)


def octal_pulse_figures(folder):
    """A width for every channel, and none unless all eight fired exactly once."""
    outputs = [f"v(out{k})" for k in CHANNELS]
    data = load(folder, "octal_pulse.raw", ("time", "v(vdd)") + tuple(outputs))
    threshold = half_supply(data)
    widths = []
    for k, name in enumerate(outputs):
        try:
            widths.append(pulse.single_width(data["time"], data[name], threshold))
        except pulse.MeasureError as error:
            raise pulse.MeasureError(f"channel {k}: {error}") from error
    figures = [("width_ns", width * 1e9) for width in widths]
    figures += [(f"width_{k}_ns", width * 1e9) for k, width in enumerate(widths)]
    return figures


def crosstalk_figures(folder, hit, victim=3, span=1.2e-6):
    """Largest OUT_SH excursion of an idle channel, either sign, over the hit channel's swing."""
    outputs = [f"v(out{k})" for k in CHANNELS]
    shaped = [f"v(xboard.xoct.xch{k}.sh)" for k in CHANNELS]
    data = load(folder, "crosstalk.raw", ("time", "v(vdd)") + tuple(outputs) + tuple(shaped))
    time = data["time"]
    threshold = half_supply(data)
    before = (time > hit - 100e-9) & (time < hit)
    after = (time >= hit) & (time < hit + span)
    if not before.any() or not after.any():
        raise pulse.MeasureError("the run does not cover the hit")

    def excursion(k):
        wave = data[shaped[k]]
        return float(np.max(np.abs(wave[after] - np.mean(wave[before]))))

    pulse.single_width(time, data[outputs[victim]], threshold)
    for k in CHANNELS:
        if k != victim:
            rising, _, starts_high = pulse.edges(time, data[outputs[k]], threshold)
            if rising.size or starts_high:
                raise pulse.MeasureError(f"idle channel {k} fired")
    swing = excursion(victim)
    if swing <= 0:
        raise pulse.MeasureError(f"channel {victim} does not swing")
    figures = [("swing_mv", swing * 1e3)]
    shares = []
    for k in CHANNELS:
        if k != victim:
            shares.append(excursion(k) / swing * 100)
            figures.append((f"excursion_{k}_mv", excursion(k) * 1e3))
            figures.append((f"excursion_{k}_pct", shares[-1]))
    figures.append(("crosstalk_pct", max(shares)))
    return figures


def selftest_figures(folder):
    data = load(folder, "selftest.raw", ("time", "v(clk)", "v(out)", "v(done)", "v(pass)", "v(vdd)")
                + COUNT_BITS)
    threshold = half_supply(data)
    time = data["time"]
    test_start = float(os.environ.get("GOSLOPE_TEST_START", "800e-9"))
    bench = time < test_start
    count_bench = pulse.clock_count(time[bench], data["v(clk)"][bench], data["v(out)"][bench], threshold)
    if data["v(done)"][-1] < threshold:
        raise pulse.MeasureError("the test never raised DONE")
    count_test = 0
    for bit in COUNT_BITS:
        count_test = 2 * count_test + int(data[bit][-1] > threshold)
    return {"count_bench": count_bench, "count_test": count_test,
            "pass_flag": int(data["v(pass)"][-1] > threshold),
            "count_diff": abs(count_test - count_bench)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="bench figures from raw files")
    parser.add_argument("bench", choices=("pulse", "linearity", "double", "startup", "selftest",
                                                 "overload", "selftest_return", "octal_pulse", "crosstalk"))
    parser.add_argument("--start", type=float, default=100e-9, help="hit time in s")
    parser.add_argument("--after", type=float, default=None, help="ignore edges before this time in s")
    parser.add_argument("--threshold", type=float, default=0.9, help="logic threshold in V")
    parser.add_argument("--hit", type=float, default=2.1e-6, help="time of the measured hit in s")
    parser.add_argument("--test-start", type=float, default=800e-9, help="test mode start in s")
    options = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")

    try:
        if options.bench == "pulse":
            # the peaking time stands on its own; a width that can't be
            # measured is left unprinted, so its row reads as not measured
            figures = pulse_figures(folder, options.start)
            name, value = next(figures)
            print(f"{name} = {value:.6g}")
            try:
                name, value = next(figures)
            except (pulse.MeasureError, raw.RawError) as error:
                print(f"pulse: no width_ns: {error}", file=sys.stderr)
                return 0
            print(f"{name} = {value:.6g}")
            return 0
        if options.bench == "linearity":
            figures = linearity_figures(folder, options.threshold)
        elif options.bench == "double":
            figures = pair_figures(folder, "double.raw", options.threshold, options.after)
        elif options.bench == "startup":
            figures = pair_figures(folder, "startup.raw", options.threshold, options.after)
        elif options.bench == "overload":
            figures = overload_figures(folder, options.threshold, options.hit)
        elif options.bench == "selftest_return":
            figures = return_stroke_figures(folder, options.threshold, options.test_start, options.hit)
        elif options.bench == "octal_pulse":
            figures = octal_pulse_figures(folder)
        elif options.bench == "crosstalk":
            figures = crosstalk_figures(folder, options.hit)
        else:
            figures = selftest_figures(folder)
    except (pulse.MeasureError, raw.RawError, OSError) as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in (figures.items() if isinstance(figures, dict) else figures):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# test_post.py      tests of the bench figures from raw files
# ============================================================================

import numpy as np
import pytest

from goslope import post, pulse, raw
from tests.test_pulse import logic, write_binary


# pulse trains

def test_two_widths():
    time = np.linspace(0, 1e-6, 100001)
    out = logic(time, 100e-9, 300e-9) + logic(time, 600e-9, 810e-9)
    first, second = pulse.widths(time, out, 0.9, 2)
    assert first == pytest.approx(200e-9, abs=0.02e-9)
    assert second == pytest.approx(210e-9, abs=0.02e-9)


def test_widths_count_must_match():
    time = np.linspace(0, 1e-6, 100001)
    with pytest.raises(pulse.MeasureError, match="2 expected"):
        pulse.widths(time, logic(time, 100e-9, 300e-9), 0.9, 2)


def test_widths_swapped_edges_fail():
    time = np.linspace(0, 1e-6, 100001)
    out = 1.8 - logic(time, 100e-9, 300e-9) - logic(time, 600e-9, 810e-9)
    with pytest.raises(pulse.MeasureError):
        pulse.widths(time, out, 0.9, 2)


def test_widths_after_skips_power_up():
    time = np.linspace(0, 1e-6, 100001)
    out = logic(time, 10e-9, 20e-9) + logic(time, 100e-9, 300e-9) + logic(time, 600e-9, 810e-9)
    assert pulse.widths(time, out, 0.9, 2, after=50e-9) == pytest.approx([200e-9, 210e-9], abs=0.02e-9)


# clock counts

@pytest.mark.parametrize("high_ns, expected", [(187.5, 30), (375.0, 60)])
def test_clock_count(high_ns, expected):
    time = np.linspace(0, 800e-9, 160001)
    clock = np.where(((time - 1e-9) % 6.25e-9) < 3.125e-9, 1.8, 0.0)
    hit = logic(time, 100.3e-9, 100.3e-9 + high_ns * 1e-9)
    assert pulse.clock_count(time, clock, hit, 0.9) == expected


def test_clock_count_without_clock_fails():
    time = np.linspace(0, 800e-9, 1601)
    with pytest.raises(pulse.MeasureError):
        pulse.clock_count(time, np.zeros_like(time), np.zeros_like(time), 0.9)


# end-point line

def test_end_point_line_known_bow():
    charges = np.array([20, 40, 70, 100, 140, 200.0])
    widths = 40 + 1.5 * charges
    widths[3] += 3.4
    slope, deviation = pulse.end_point_line(charges, widths)
    assert slope == pytest.approx(1.5)
    assert deviation == pytest.approx(3.4 / widths[-1] * 100)


def test_end_point_line_catches_factor_of_two():
    charges = np.array([20, 100, 200.0])
    slope, _ = pulse.end_point_line(charges, 3.0 * charges)
    assert slope == pytest.approx(3.0)
    assert slope != pytest.approx(1.5, rel=0.2)


def test_end_point_line_any_order():
    charges = np.array([200, 20, 100.0])
    widths = np.array([340.0, 70.0, 200.0])
    forward = pulse.end_point_line(charges, widths)
    backward = pulse.end_point_line(charges[::-1], widths[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(200.0, 210.0), (210.0, 200.0)])
def test_change_percent_both_orders(first, second):
    assert post.pulse.change_percent(first, second) == pytest.approx(10.0 / first * 100)


# post scripts on raw files

def write_linearity(folder, charges, slope=1.5):
    time = np.linspace(0, 900e-9, 90001)
    for charge in charges:
        width = (40 + slope * charge) * 1e-9
        write_binary(folder / f"linearity_{charge}e-15.raw",
                     {"time": time, "v(out)": logic(time, 110e-9, 110e-9 + width)})


def test_linearity_figures(tmp_path):
    write_linearity(tmp_path, [20, 40, 70, 100, 140, 200])
    figures = post.linearity_figures(str(tmp_path), 0.9)
    assert figures["gain_ns_per_fc"] == pytest.approx(1.5, rel=1e-3)
    assert figures["inl_pct"] < 0.05


def test_linearity_needs_three_runs(tmp_path):
    write_linearity(tmp_path, [20, 200])
    with pytest.raises(pulse.MeasureError):
        post.linearity_figures(str(tmp_path), 0.9)


def test_truncated_linearity_run_fails(tmp_path):
    write_linearity(tmp_path, [20, 100, 200])
    path = tmp_path / "linearity_100e-15.raw"
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(raw.RawError):
        post.linearity_figures(str(tmp_path), 0.9)


def write_selftest(folder, bench_ns, count, done=True):
    time = np.linspace(0, 1400e-9, 280001)
    clock = np.where(((time - 1e-9) % 6.25e-9) < 3.125e-9, 1.8, 0.0)
    out = logic(time, 301.5e-9, 301.5e-9 + bench_ns * 1e-9) + logic(time, 930e-9, 1100e-9)
    columns = {"time": time, "v(clk)": clock, "v(out)": out,
               "v(done)": np.full_like(time, 1.8 if done else 0.0),
               "v(pass)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.8)}
    for bit in range(8):
        level = 1.8 if count >> (7 - bit) & 1 else 0.0
        columns[f"v(c{7 - bit})"] = np.full_like(time, level)
    write_binary(folder / "selftest.raw", columns)


@pytest.mark.parametrize("count, expected", [(30, 0), (33, 3), (27, 3)])
def test_selftest_difference(tmp_path, count, expected):
    write_selftest(tmp_path, 187.5, count)
    figures = post.selftest_figures(str(tmp_path))
    assert figures["count_bench"] == 30
    assert figures["count_test"] == count
    assert figures["count_diff"] == expected


def test_selftest_without_done_fails(tmp_path):
    write_selftest(tmp_path, 187.5, 30, done=False)
    with pytest.raises(pulse.MeasureError, match="DONE"):
        post.selftest_figures(str(tmp_path))


def test_post_exits_non_zero_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["double"]) == 1


def write_pulse(folder, out):
    time = np.linspace(0, 800e-9, 80001)
    shaped = 1.0 - 0.2 * np.clip((time - 100e-9) / 7e-9, 0, None) ** 2 * np.exp(
        2 - np.clip((time - 100e-9) / 7e-9, 0, None))
    write_binary(folder / "pulse.raw", {"time": time, "v(xch.sh)": shaped, "v(out)": out(time),
                                        "v(vdd)": np.full_like(time, 1.8)})


def test_pulse_figures_once(tmp_path, monkeypatch, capsys):
    write_pulse(tmp_path, lambda time: logic(time, 110e-9, 300e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pulse", "--start", "100e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["peaking_ns"]) == pytest.approx(14.0, abs=0.05)
    assert float(printed["width_ns"]) == pytest.approx(190.0, abs=0.05)


def test_pulse_width_left_out_when_fired_twice(tmp_path, monkeypatch, capsys):
    write_pulse(tmp_path, lambda time: logic(time, 110e-9, 200e-9) + logic(time, 400e-9, 500e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pulse", "--start", "100e-9"]) == 0
    captured = capsys.readouterr()
    assert "peaking_ns" in captured.out
    assert "width_ns" not in captured.out
    assert "fired 2 times" in captured.err


# overload and return stroke

def write_overload(folder, overload_pulses, after_ns, lone_ns=240.0):
    time = np.linspace(0, 2.6e-6, 260001)
    out = np.zeros_like(time)
    for rise, fall in overload_pulses:
        out = out + logic(time, rise * 1e-9, fall * 1e-9)
    if after_ns:
        out = out + logic(time, 2110e-9, 2110e-9 + after_ns * 1e-9)
    write_binary(folder / "overload.raw", {"time": time, "v(out)": out})
    write_binary(folder / "lone.raw", {"time": time, "v(out)": logic(time, 2110e-9, 2110e-9 + lone_ns * 1e-9)})


@pytest.mark.parametrize("after_ns, lone_ns", [(228.0, 240.0), (240.0, 228.0)])
def test_overload_change_both_orders(tmp_path, after_ns, lone_ns):
    write_overload(tmp_path, [(110, 1500)], after_ns, lone_ns)
    figures = post.overload_figures(str(tmp_path), 0.9, 2.1e-6)
    assert figures["lone_ns"] == pytest.approx(lone_ns, abs=0.05)
    assert figures["after_ns"] == pytest.approx(after_ns, abs=0.05)
    assert figures["width_change_pct"] == pytest.approx(12.0 / lone_ns * 100, rel=1e-3)


def test_overload_firing_twice_gives_no_figure(tmp_path):
    write_overload(tmp_path, [(110, 900), (1200, 1500)], 238.0)
    with pytest.raises(pulse.MeasureError, match="fired 2 times"):
        post.overload_figures(str(tmp_path), 0.9, 2.1e-6)


def test_overload_without_the_hit_gives_no_figure(tmp_path):
    write_overload(tmp_path, [(110, 1500)], 0.0)
    with pytest.raises(pulse.MeasureError, match="fired 0 times"):
        post.overload_figures(str(tmp_path), 0.9, 2.1e-6)


def test_overload_swapped_edges_fail(tmp_path):
    time = np.linspace(0, 2.6e-6, 26001)
    inverted = 1.8 - logic(time, 110e-9, 1500e-9) - logic(time, 2110e-9, 2350e-9)
    write_binary(tmp_path / "overload.raw", {"time": time, "v(out)": inverted})
    write_binary(tmp_path / "lone.raw", {"time": time, "v(out)": logic(time, 2110e-9, 2350e-9)})
    with pytest.raises(pulse.MeasureError):
        post.overload_figures(str(tmp_path), 0.9, 2.1e-6)


def test_truncated_overload_run_fails(tmp_path):
    write_overload(tmp_path, [(110, 1500)], 238.0)
    path = tmp_path / "overload.raw"
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(raw.RawError):
        post.overload_figures(str(tmp_path), 0.9, 2.1e-6)


def write_return(folder, pulses):
    time = np.linspace(0, 3.7e-6, 370001)
    out = np.zeros_like(time)
    for rise, fall in pulses:
        out = out + logic(time, rise * 1e-9, fall * 1e-9)
    write_binary(folder / "selftest_return.raw", {"time": time, "v(out)": out})


def test_return_stroke_figures(tmp_path):
    write_return(tmp_path, [(101, 341), (900, 1140), (3301, 3531)])
    figures = post.return_stroke_figures(str(tmp_path), 0.9, 800e-9, 3.3e-6)
    assert figures["lone_ns"] == pytest.approx(240.0, abs=0.05)
    assert figures["after_ns"] == pytest.approx(230.0, abs=0.05)
    assert figures["width_change_pct"] == pytest.approx(10.0 / 240.0 * 100, rel=1e-3)


def test_return_stroke_pulse_gives_no_figure(tmp_path):
    write_return(tmp_path, [(101, 341), (900, 1140), (1300, 1400), (3301, 3531)])
    with pytest.raises(pulse.MeasureError, match="fired 2 times"):
        post.return_stroke_figures(str(tmp_path), 0.9, 800e-9, 3.3e-6)


def test_return_stroke_without_the_test_hit_gives_no_figure(tmp_path):
    write_return(tmp_path, [(101, 341), (3301, 3531)])
    with pytest.raises(pulse.MeasureError, match="fired 0 times"):
        post.return_stroke_figures(str(tmp_path), 0.9, 800e-9, 3.3e-6)


# octal

def write_octal_pulse(folder, widths_ns, extra=None):
    time = np.linspace(0, 1e-6, 100001)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.8)}
    for k, width in enumerate(widths_ns):
        out = logic(time, 305e-9, 305e-9 + width * 1e-9) if width else np.zeros_like(time)
        if extra == k:
            out = out + logic(time, 800e-9, 850e-9)
        columns[f"v(out{k})"] = out
    write_binary(folder / "octal_pulse.raw", columns)


def test_octal_pulse_gives_every_width(tmp_path):
    widths = [240.0, 241.0, 242.0, 243.0, 244.0, 245.0, 246.0, 300.0]
    write_octal_pulse(tmp_path, widths)
    figures = post.octal_pulse_figures(str(tmp_path))
    assert [value for name, value in figures if name == "width_ns"] == pytest.approx(widths, abs=0.05)
    assert dict(figures)["width_7_ns"] == pytest.approx(300.0, abs=0.05)


def test_octal_pulse_silent_channel_gives_no_figure(tmp_path):
    write_octal_pulse(tmp_path, [240.0] * 5 + [0.0] + [240.0] * 2)
    with pytest.raises(pulse.MeasureError, match="channel 5"):
        post.octal_pulse_figures(str(tmp_path))


def test_octal_pulse_double_firing_gives_no_figure(tmp_path):
    write_octal_pulse(tmp_path, [240.0] * 8, extra=2)
    with pytest.raises(pulse.MeasureError, match="channel 2"):
        post.octal_pulse_figures(str(tmp_path))


def write_crosstalk(folder, kicks_mv, fired=None, swing_mv=440.0):
    """Channel 3 swings down by swing_mv; idle channel k moves by kicks_mv[k], either sign."""
    time = np.linspace(0, 1.5e-6, 15001)
    bump = np.exp(-((time - 320e-9) / 10e-9) ** 2)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.8)}
    for k in range(8):
        columns[f"v(out{k})"] = logic(time, 310e-9, 550e-9) if k in (3, fired) else np.zeros_like(time)
        move = -swing_mv if k == 3 else kicks_mv[k]
        columns[f"v(xboard.xoct.xch{k}.sh)"] = 1.0 + move * 1e-3 * bump
    write_binary(folder / "crosstalk.raw", columns)


@pytest.mark.parametrize("kicks", [[0.5, 1.0, -2.2, 0, 1.5, -0.4, 0.3, 0.1],
                                   [0.5, 1.0, 1.5, 0, -2.2, -0.4, 0.3, 0.1]])
def test_crosstalk_takes_the_largest_of_either_sign(tmp_path, kicks):
    write_crosstalk(tmp_path, kicks)
    figures = dict(post.crosstalk_figures(str(tmp_path), 300e-9))
    assert figures["swing_mv"] == pytest.approx(440.0, rel=1e-3)
    assert figures["crosstalk_pct"] == pytest.approx(2.2 / 440.0 * 100, rel=1e-3)
    assert figures["excursion_0_pct"] == pytest.approx(0.5 / 440.0 * 100, rel=1e-3)
    assert "excursion_3_pct" not in figures


def test_crosstalk_idle_channel_firing_gives_no_figure(tmp_path):
    write_crosstalk(tmp_path, [0.1] * 8, fired=6)
    with pytest.raises(pulse.MeasureError, match="idle channel 6 fired"):
        post.crosstalk_figures(str(tmp_path), 300e-9)


def test_truncated_crosstalk_run_fails(tmp_path):
    write_crosstalk(tmp_path, [0.1] * 8)
    path = tmp_path / "crosstalk.raw"
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(raw.RawError):
        post.crosstalk_figures(str(tmp_path), 300e-9)

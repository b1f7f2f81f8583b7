# ============================================================================
# test_pulse.py     tests of the waveform measurements
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from goslope import pulse, raw

CASES = Path(__file__).parent / "cases"


def cr_rc(time, start, tau, order, amplitude):
    x = np.clip((time - start) / tau, 0, None)
    return amplitude * x**order * np.exp(-x) / (order**order * np.exp(-order))


# peaking time

@pytest.mark.parametrize("order", [1, 2])
@pytest.mark.parametrize("amplitude", [0.3, -0.3])
def test_cr_rc_peaking_time(order, amplitude):
    time = np.linspace(0, 200e-9, 20001)
    signal = 1.0 + cr_rc(time, 20e-9, 6e-9, order, amplitude)
    measured = pulse.peaking_time(time, signal, 20e-9)
    assert measured == pytest.approx(order * 6e-9, rel=0.01)


def test_peaking_time_catches_factor_of_two():
    time = np.linspace(0, 200e-9, 20001)
    signal = cr_rc(time, 20e-9, 12e-9, 1, 0.2)
    assert pulse.peaking_time(time, signal, 20e-9) == pytest.approx(12e-9, rel=0.01)
    assert pulse.peaking_time(time, signal, 20e-9) != pytest.approx(6e-9, rel=0.2)


def test_flat_record_has_no_peak():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(pulse.MeasureError):
        pulse.peaking_time(time, np.ones_like(time), 20e-9)


def test_pulse_cut_off_at_the_end_fails():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(pulse.MeasureError):
        pulse.peaking_time(time, cr_rc(time, 20e-9, 20e-9, 1, 0.2), 20e-9)


# output width

def logic(time, rise, fall, vdd=1.8):
    return np.where((time >= rise) & (time < fall), vdd, 0.0)


def test_single_width():
    time = np.linspace(0, 500e-9, 50001)
    width = pulse.single_width(time, logic(time, 50e-9, 250e-9), 0.9)
    assert width == pytest.approx(200e-9, abs=0.02e-9)


def test_swapped_edges_fail():
    time = np.linspace(0, 500e-9, 50001)
    inverted = 1.8 - logic(time, 50e-9, 250e-9)
    with pytest.raises(pulse.MeasureError):
        pulse.single_width(time, inverted, 0.9)


def test_two_pulses_fail():
    time = np.linspace(0, 500e-9, 50001)
    twice = logic(time, 50e-9, 100e-9) + logic(time, 200e-9, 300e-9)
    with pytest.raises(pulse.MeasureError):
        pulse.single_width(time, twice, 0.9)


def test_no_pulse_fails():
    time = np.linspace(0, 500e-9, 501)
    with pytest.raises(pulse.MeasureError):
        pulse.single_width(time, np.zeros_like(time), 0.9)


# worst case

@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_against_max(values):
    assert pulse.worst(values, "max") == 7.0


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_against_min(values):
    assert pulse.worst(values, "min") == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(pulse.MeasureError):
        pulse.worst([], "max")


# raw files

def test_ascii_raw():
    vectors = raw.read(CASES / "short_ascii.case")
    assert list(vectors) == ["time", "v(out)"]
    assert vectors["v(out)"][1] == pytest.approx(1.8)


def write_binary(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    head = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    head += ["Binary:"]
    path.write_bytes(("\n".join(head) + "\n").encode() + table.astype("<f8").tobytes())


def test_binary_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    write_binary(tmp_path / "case.raw", {"time": time, "v(out)": np.sin(time * 1e7)})
    vectors = raw.read(tmp_path / "case.raw")
    assert np.allclose(vectors["v(out)"], np.sin(time * 1e7))


def test_truncated_binary_raw_fails(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    write_binary(tmp_path / "case.raw", {"time": time, "v(out)": time})
    whole = (tmp_path / "case.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[:-100])
    with pytest.raises(raw.RawError, match="data bytes"):
        raw.read(tmp_path / "cut.raw")


@pytest.mark.parametrize("name", ["truncated_ascii.case", "garbled_ascii.case"])
def test_damaged_ascii_raw_fails(name):
    with pytest.raises(raw.RawError):
        raw.read(CASES / name)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        raw.read(tmp_path / "absent.raw")

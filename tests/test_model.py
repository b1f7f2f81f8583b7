# ============================================================================
# test_model.py     block fits of the model bench
# ============================================================================

import numpy as np
import pytest

from goslope import model

CHANNEL = model.CHANNEL


def ramp_run(fire, release, baseline=1.0):
    """THR up through fire and down through release, DISC high in between."""
    time = np.linspace(0, 3.1e-6, 6201)
    thr = np.interp(time, [0, 100e-9, 1600e-9, 3100e-9], [0.985, 0.985, 1.015, 0.985])
    up = time < 1600e-9
    disc = np.where((up & (thr >= fire)) | (~up & (thr > release)), 1.8, 0.0)
    return {"time": time, "v(thr)": thr, f"v({CHANNEL}.disc)": disc,
            "v(xch.sh)": np.full_like(time, baseline), "v(vdd)": np.full_like(time, 1.8)}


# ---------------------------------------------------------------- csa fit
def test_csa_fit_recovers_known_block():
    time = np.arange(0, 300e-9, 0.05e-9)
    current = model.detector_current(time, 50e-9, 100e-15)
    wave = model.csa_response(time, current, 0.5e-12, 4.5e-9, 1.0e-9)
    fit = model.fit_csa(time, current, wave)
    assert fit["CF_F"] == pytest.approx(0.5e-12, rel=0.05)
    assert sorted([fit["TAU_F_NS"], fit["TAU_CSA_NS"]]) == pytest.approx([1.0, 4.5], rel=0.1)


def test_csa_fit_sees_doubled_feedback_capacitor():
    time = np.arange(0, 300e-9, 0.05e-9)
    current = model.detector_current(time, 50e-9, 100e-15)
    wave = model.csa_response(time, current, 1.0e-12, 4.5e-9, 1.0e-9)
    assert model.fit_csa(time, current, wave)["CF_F"] == pytest.approx(1.0e-12, rel=0.05)


def test_detector_pulse_carries_its_charge():
    time = np.arange(0, 10e-9, 0.01e-9)
    charge = np.trapezoid(model.detector_current(time, 1e-9, 100e-15), time)
    assert charge == pytest.approx(100e-15, rel=1e-3)


# ---------------------------------------------------------------- discriminator levels
def test_disc_levels_from_ramp():
    levels = model.fit_disc_levels(ramp_run(fire=1.0020, release=0.9990))
    assert levels["HYST_V"] == pytest.approx(0.0030, abs=0.0002)
    assert levels["DISC_OFFSET_V"] == pytest.approx(0.0005, abs=0.0002)


def test_disc_levels_with_releases_above_fire_give_negative_hysteresis():
    levels = model.fit_disc_levels(ramp_run(fire=0.9990, release=1.0020))
    assert levels["HYST_V"] < 0


# ---------------------------------------------------------------- waveform helpers
def test_crossing_picks_the_edge_asked_for():
    time = np.linspace(0, 10, 101)
    wave = np.interp(time, [0, 2, 4, 6, 8, 10], [0, 0, 1, 1, 0, 0])
    assert model.crossing(time, wave, 0.5, 0, rising=True) == pytest.approx(3.0)
    assert model.crossing(time, wave, 0.5, 0, rising=False) == pytest.approx(7.0)


def test_crossing_on_swapped_edges_fails():
    time = np.linspace(0, 10, 101)
    falling_only = np.interp(time, [0, 5, 10], [1, 1, 0])
    with pytest.raises(model.FitError):
        model.crossing(time, falling_only, 0.5, 0, rising=True)


def test_level_with_no_samples_fails():
    time = np.linspace(1e-6, 2e-6, 11)
    with pytest.raises(model.FitError):
        model.level_before(time, np.zeros_like(time), 0.5e-6)

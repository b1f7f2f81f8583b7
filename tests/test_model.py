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


# ---------------------------------------------------------------- amplifier share and overload
def share_run(ratio):
    time = np.arange(0, 1.6e-6, 0.1e-9)
    shape = np.clip((time - model.LARGE_AT) / 10e-9, 0, None) * np.exp(
        -np.clip((time - model.LARGE_AT) / 10e-9, 0, None))
    return {"time": time, model.AMPLIFIER: 1.0 - 0.5 * shape, "v(xch.sh)": 1.0 - 0.5 * ratio * shape}


@pytest.mark.parametrize("ratio", [0.84, 0.42])
def test_amplifier_share_recovers_its_ratio(ratio):
    assert model.fit_amplifier_share(share_run(ratio))["A_OUT"] == pytest.approx(ratio, rel=1e-3)


def test_amplifier_share_without_swing_fails():
    run = share_run(0.84)
    run[model.AMPLIFIER] = np.ones_like(run["time"])
    with pytest.raises(model.FitError):
        model.fit_amplifier_share(run)


def overload_run(tau_ns=30.0, start_ns=300.0, stop_ns=600.0):
    """A clipped amplifier, the flag at 0.3 V, and OUT_SH settling with tau while the reset is on."""
    time = np.arange(0, 1.6e-6, 0.1e-9)
    ns = time * 1e9
    amplifier = np.interp(ns, [0, 100, 104, 106, 130, 140, start_ns], [1.0, 1.0, 0.3, 0.02, 0.02, 1.2, 1.2])
    offset = np.where(ns < start_ns, 0.19, 0.19 * np.exp(-(ns - start_ns) / tau_ns))
    sh = np.where(ns < 104, 1.0, 1.0 + offset)
    amplifier = np.where(ns >= start_ns, 1.0 + offset, amplifier)
    return {"time": time, "v(vbl)": np.full_like(time, 1.0), "v(vdd)": np.full_like(time, 1.8),
            "v(xch.csa_out)": np.interp(ns, [0, 100, 102, 130, 140], [0.6, 0.6, 1.45, 1.45, 0.6]),
            model.AMPLIFIER: amplifier, "v(xch.sh)": sh,
            f"v({CHANNEL}.cw)": np.interp(ns, [0, 105, 145, 1200], [0.4, 0.4, 1.7, 0.4]),
            f"v({CHANNEL}.ovl)": np.where((ns > 104) & (ns < 135), 1.8, 0.0),
            f"v({CHANNEL}.vovl)": np.full_like(time, 0.3),
            "v(xch.reset)": np.where((ns > start_ns) & (ns < stop_ns), 1.8, 0.0)}


def test_overload_fit_reads_limits_and_restore():
    fit = model.fit_overload(overload_run())
    assert fit["V_CSA_MAX_V"] == pytest.approx(0.85, abs=0.01)
    assert fit["V_AMP_LOW_V"] == pytest.approx(0.02, abs=0.005)
    assert fit["OVERSHOOT_V"] == pytest.approx(0.2, abs=0.005)
    assert fit["V_CW_MAX_V"] == pytest.approx(1.3, abs=0.01)
    assert fit["V_FLAG_V"] == pytest.approx(0.3, abs=0.01)
    assert fit["T_RESTORE_NS"] == pytest.approx(300.0, abs=0.5)
    assert fit["TAU_RESET_NS"] == pytest.approx(30.0, rel=0.02)


def test_overload_fit_catches_a_doubled_time_constant():
    assert model.fit_overload(overload_run(tau_ns=60.0))["TAU_RESET_NS"] == pytest.approx(60.0, rel=0.02)


def test_overload_fit_without_a_restore_fails():
    run = overload_run()
    run["v(xch.reset)"] = np.zeros_like(run["time"])
    with pytest.raises(model.FitError):
        model.fit_overload(run)


def store_params(overshoot_v):
    """A CSA that holds Q/Cf = 4 V, a shaper of unit gain with no lag, and an amplifier limit of 0.8 V."""
    return {"V_CSA_MAX_V": 10.0, "CF_F": 0.5e-12, "TAU_F_NS": 1e6, "TAU_CSA_NS": 0.05,
            "G_SHAPER": 1.0, "TAU_1_NS": 0.05, "VBL_V": 1.0, "V_AMP_LOW_V": 0.0, "A_OUT": 0.8,
            "OVERSHOOT_V": overshoot_v}


@pytest.mark.parametrize("overshoot, stored", [(0.25, 3.0), (1.0, 2.4)])
def test_store_is_the_excess_less_the_overshoot(overshoot, stored):
    assert model.fit_store(store_params(overshoot))["STORED_MAX_V"] == pytest.approx(stored, abs=0.01)


def test_store_with_an_overshoot_beyond_the_excess_fails():
    with pytest.raises(model.FitError):
        model.fit_store(store_params(5.0))

# ============================================================================
# model.py          model bench: block fits, model and channel at 100 fC
# ============================================================================
"""Fits the real-number model's parameters to the channel and checks its width.

Runs from the project's root as a signoff command bench, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
"""

import argparse
import os
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

from goslope import raw

FIT_CHARGE = 200e-15
SMALL_CHARGE = 40e-15
SMALL_AT = 100e-9
LARGE_AT = 1.1e-6
CHECK_CHARGE = 100e-15
HIT_AT = 100e-9
STROBE_AT = 2.1e-6
PULSE_WIDTH = 1e-9
PULSE_EDGE = 0.1e-9

OVERLOAD_CHARGE = 2e-12

CHANNEL = "xch.xclosed"
AMPLIFIER = f"v({CHANNEL}.xshaper.outa)"
VECTORS = ("time", "v(vbl)", "v(thr)", "v(vdd)", "v(out)", "v(xch.csa_out)",
           "v(xch.sh)", f"v({CHANNEL}.disc)", f"v({CHANNEL}.integ)", f"v({CHANNEL}.run)",
           f"v({CHANNEL}.cw)", f"v({CHANNEL}.cmp)", f"v({CHANNEL}.xinject.drive)", AMPLIFIER,
           f"v({CHANNEL}.ovl)", f"v({CHANNEL}.vovl)", "v(xch.reset)")

DECK = """goslope model bench, {title}

.include {header}
.include {netlist}
.include {root}/cells/channel.spice
.include {root}/benches/detector.spice
.include {root}/benches/drive.spice

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
{stimulus}

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

.control
set num_threads=1
save {saved}
tran {step} {stop} 0 {step}
write {name}.raw {saved}
.endc
.end
"""


class FitError(Exception):
    pass


# A small hit, a large one 1 us later and the test injection 1 us after
# that, for the fits; one hit alone
# for the check; and THR ramped at 0.02 mV/ns through the idle baseline, up
# and down, for the discriminator's levels.
FIT_STIMULUS = f"""xthr     thr 0 threshold
xtube    in 0 detector2 q1={SMALL_CHARGE} q2={FIT_CHARGE} start={SMALL_AT} spacing={LARGE_AT - SMALL_AT}
vtest    test_en 0 pwl(0 0 1.9u 0 1.901u {{vdd}})
vstrobe  strobe 0 pwl(0 0 {STROBE_AT} 0 {STROBE_AT + 1e-9} {{vdd}})"""

CHECK_STIMULUS = f"""xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q={CHECK_CHARGE} start={HIT_AT}"""

OVERLOAD_STIMULUS = f"""xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q={OVERLOAD_CHARGE} start={HIT_AT}"""

DISC_STIMULUS = """xtest    test_en strobe 0 test_idle
xtube    in 0 detector q=0 start=1u
vthr     thr_source 0 pwl(0 0.985 100n 0.985 1600n 1.015 3100n 0.985)
rthr     thr_source thr 100
cthr     thr 0 10p"""


# ---------------------------------------------------------------- simulation
def run_deck(folder, name, title, stimulus, stop, step):
    vdd = os.environ["SIGNOFF_VDD"]
    text = DECK.format(
        title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=os.getcwd(), vdd=vdd, stimulus=stimulus.replace("{vdd}", vdd), stop=stop, step=step,
        name=name, saved=" ".join(v for v in VECTORS if v != "time"))
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", name + ".log", name + ".sp"],
                            cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, name + ".log")
    if result.returncode != 0:
        raise FitError(f"ngspice failed on {deck}, see {log}")
    data = raw.read(os.path.join(folder, name + ".raw"))
    for vector in VECTORS:
        if vector not in data:
            raise FitError(f"{name}.raw has no vector {vector}")
    return data


# ---------------------------------------------------------------- waveform helpers
def crossing(time, wave, level, after, rising):
    """First time after `after` at which wave crosses level, linearly interpolated."""
    index = np.nonzero(time > after)[0]
    for i in index[1:]:
        low, high = wave[i - 1], wave[i]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[i - 1] + (level - low) / (high - low) * (time[i] - time[i - 1])
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")


def level_before(time, wave, at, span=20e-9):
    chosen = (time > at - span) & (time < at)
    if not chosen.any():
        raise FitError(f"no samples in the {span:.3g} s before {at:.4g} s")
    return float(np.mean(wave[chosen]))


def detector_current(time, start, charge):
    """The detector's pulse: edges of 0.1 ns, top for the rest of 1 ns, so its area is the charge."""
    peak = charge / PULSE_WIDTH
    rise = np.clip((time - start) / PULSE_EDGE, 0, 1)
    fall = np.clip((start + PULSE_WIDTH + PULSE_EDGE - time) / PULSE_EDGE, 0, 1)
    return peak * np.minimum(rise, fall)


def integrate(step, signal, tau, state=0.0):
    """First-order lag dy/dt = (signal - y) / tau on a uniform grid."""
    out = np.empty_like(signal)
    for i, value in enumerate(signal):
        state += step * (value - state) / tau
        out[i] = state
    return out


# ---------------------------------------------------------------- block fits
def csa_response(time, current, cf, tau_f, tau_csa):
    """CSA output for a current into IN: dv_step/dt = i/Cf - v_step/(Rf Cf), then the loop rise."""
    step = time[1] - time[0]
    v_step = np.empty_like(current)
    state = 0.0
    for i, amps in enumerate(current):
        state += step * (amps / cf - state / tau_f)
        v_step[i] = state
    return integrate(step, v_step, tau_csa)


def fit_csa(time, current, csa):
    """Cf, Rf Cf and the loop rise from the CSA output."""
    def error(p):
        return csa_response(time, current, p[0] * 1e-12, p[1] * 1e-9, p[2] * 1e-9) - csa

    fit = least_squares(error, [0.5, 4.5, 1.0], bounds=([0.05, 0.5, 0.05], [5, 50, 20]))
    return {"CF_F": fit.x[0] * 1e-12, "TAU_F_NS": fit.x[1], "TAU_CSA_NS": fit.x[2]}


def fit_shaper(time, csa, swing):
    """Gain, two poles and the holder's time constant from OUT_SH against the CSA output."""
    step = time[1] - time[0]

    def model(p):
        gain, tau_1, tau_2, tau_hold = p[0], p[1] * 1e-9, p[2] * 1e-9, p[3] * 1e-9
        s1 = integrate(step, gain * csa, tau_1)
        s2 = integrate(step, s1, tau_2)
        hold, out = 0.0, np.empty_like(time)
        for i, value in enumerate(s2):
            out[i] = value - hold
            hold += step * out[i] / tau_hold
        return out

    fit = least_squares(lambda p: model(p) - swing, [4.4, 4.0, 5.0, 3000],
                        bounds=([0.5, 0.2, 0.2, 100], [20, 50, 50, 1e5]))
    return {"G_SHAPER": fit.x[0], "TAU_1_NS": fit.x[1], "TAU_2_NS": fit.x[2],
            "TAU_HOLD_NS": fit.x[3]}


def fit_disc_levels(data):
    """Hysteresis and offset of the discriminator from the slow THR ramp."""
    time = data["time"]
    half = 0.5 * float(data["v(vdd)"][-1])
    disc = data[f"v({CHANNEL}.disc)"]
    fire = float(np.interp(crossing(time, disc, half, 0.0, rising=True), time, data["v(thr)"]))
    release = float(np.interp(crossing(time, disc, half, 0.0, rising=False), time, data["v(thr)"]))
    baseline = level_before(time, data["v(xch.sh)"], 100e-9, 50e-9)
    return {"HYST_V": fire - release, "DISC_OFFSET_V": 0.5 * (fire + release) - baseline}


def fit_fixed_blocks(data, disc_levels):
    """Disc delay, Wilkinson and injection figures read off the fit run."""
    time = data["time"]
    half = 0.5 * float(data["v(vdd)"][-1])
    sh = data["v(xch.sh)"]
    vbl = float(np.median(data["v(vbl)"]))
    thr = float(np.median(data["v(thr)"]))
    cw = data[f"v({CHANNEL}.cw)"]

    # disc: delay from OUT_SH passing its firing level
    fire_level = thr - disc_levels["DISC_OFFSET_V"] - 0.5 * disc_levels["HYST_V"]
    crossed = crossing(time, sh, fire_level, LARGE_AT, rising=False)
    disc_on = crossing(time, data[f"v({CHANNEL}.disc)"], half, LARGE_AT, rising=True)

    # wilkinson: window, C_W lift of the large and the small hit, rundown
    # slope and trip level
    out_on = crossing(time, data["v(out)"], half, LARGE_AT, rising=True)
    lifts = []
    for start in (LARGE_AT, SMALL_AT):
        opened = crossing(time, data[f"v({CHANNEL}.integ)"], half, start, rising=True)
        closed = crossing(time, data[f"v({CHANNEL}.integ)"], half, opened, rising=False)
        clamp = level_before(time, cw, opened, 10e-9)
        chosen = (time >= opened) & (time <= closed)
        # C_W settles a few ns after the window closes, so its top is taken there
        settled = (time > closed) & (time < closed + 10e-9)
        lifts.append(float(np.max(cw[settled])) - clamp)
        if start == LARGE_AT:
            window_on, window_off, first_clamp = opened, closed, clamp
    clamp = first_clamp
    cmp_edge = crossing(time, data[f"v({CHANNEL}.cmp)"], half, window_off, rising=False)
    out_off = crossing(time, data["v(out)"], half, window_off, rising=False)
    run = (time > window_off + 0.3 * (cmp_edge - window_off)) & (time < cmp_edge - 0.1 * (cmp_edge - window_off))
    slope = -np.polyfit(time[run] * 1e9, cw[run], 1)[0]

    # inject: the driver's step and its edge
    drive = data[f"v({CHANNEL}.xinject.drive)"]
    high = level_before(time, drive, STROBE_AT)
    low = float(drive[-1])
    fall_10 = crossing(time, drive, high - 0.1 * (high - low), STROBE_AT - 5e-9, rising=False)
    fall_90 = crossing(time, drive, high - 0.9 * (high - low), fall_10, rising=False)

    return {
        "VBL_V": vbl, "THR_V": thr, "T_DISC_NS": (disc_on - crossed) * 1e9,
        "T_OUT_NS": (out_on - disc_on) * 1e9, "T_ARM_NS": (window_on - disc_on) * 1e9,
        "WINDOW_NS": (window_off - window_on) * 1e9,
        "LIFT_LARGE_V": lifts[0], "LIFT_SMALL_V": lifts[1], "RUNDOWN_V_PER_NS": slope,
        "V_TRIP_V": float(np.interp(cmp_edge, time, cw)) - clamp,
        "T_CMP_NS": (out_off - cmp_edge) * 1e9,
        "STEP_V": high - low, "T_EDGE_NS": (fall_90 - fall_10) / 0.8 * 1e9,
    }


def fit_amplifier_share(data):
    """OUT_SH swing per amplifier swing, as the ratio of the two pulse areas of the large hit.

    The output pole keeps the area, so the ratio is the R_o and R_W divider.
    """
    time = data["time"]
    chosen = (time > LARGE_AT - 10e-9) & (time < LARGE_AT + 400e-9)
    sh = level_before(time, data["v(xch.sh)"], LARGE_AT) - data["v(xch.sh)"]
    amplifier = level_before(time, data[AMPLIFIER], LARGE_AT) - data[AMPLIFIER]
    area_amplifier = np.trapezoid(amplifier[chosen], time[chosen])
    if area_amplifier <= 0:
        raise FitError("the amplifier output does not swing for the large hit")
    return {"A_OUT": np.trapezoid(sh[chosen], time[chosen]) / area_amplifier}


def fit_overload(data):
    """Limits of the CSA, the amplifier and C_W, and the restore, from one 2 pC hit."""
    time = data["time"]
    half = 0.5 * float(data["v(vdd)"][-1])
    csa = data["v(xch.csa_out)"]
    amplifier = data[AMPLIFIER]
    cw = data[f"v({CHANNEL}.cw)"]
    sh = data["v(xch.sh)"]
    vbl = float(np.median(data["v(vbl)"]))

    lowest = int(np.argmin(amplifier))
    # the flag must rise, though its level is the comparator's VOVL
    crossing(time, data[f"v({CHANNEL}.ovl)"], half, HIT_AT, rising=True)
    reset_on = crossing(time, data["v(xch.reset)"], half, HIT_AT, rising=True)
    reset_off = crossing(time, data["v(xch.reset)"], half, reset_on, rising=False)

    # The reset slews the amplifier output first, then settles OUT_SH. The
    # time constant comes from the settling under 20 mV, where the slew is over.
    on = (time > reset_on) & (time < reset_off)
    slope = np.abs(np.gradient(amplifier[on], time[on]))
    error = np.abs(sh[on] - vbl)
    settling = (error < 0.02) & (error > 0.0005)
    if np.count_nonzero(settling) < 10:
        raise FitError("OUT_SH does not settle under 20 mV while the reset is on")
    decay = np.polyfit(time[on][settling] * 1e9, np.log(error[settling]), 1)[0]
    if decay >= 0:
        raise FitError("OUT_SH does not settle towards VBL while the reset is on")

    return {
        "V_CSA_MAX_V": float(np.max(csa)) - level_before(time, csa, HIT_AT),
        "V_AMP_LOW_V": float(amplifier[lowest]),
        "OVERSHOOT_V": float(np.max(amplifier[lowest:])) - level_before(time, amplifier, HIT_AT),
        "V_CW_MAX_V": float(np.max(cw)) - level_before(time, cw, HIT_AT, 10e-9),
        "V_FLAG_V": level_before(time, data[f"v({CHANNEL}.vovl)"], HIT_AT),
        "T_RESTORE_NS": (reset_off - reset_on) * 1e9,
        "TAU_RESET_NS": -1.0 / decay,
        "SLEW_RESET_V_NS": float(np.percentile(slope, 95)) * 1e-9,
    }


def fit_store(params, step=0.05e-9):
    """Charge the shaper's summing node holds while the amplifier sits at its limit.

    The model keeps what C2 cannot take and gives it back as the CSA returns,
    except what lies beyond STORED_MAX_V, which is lost. The lost part is the
    amplifier's overshoot after the overload, so STORED_MAX_V is the model's
    own peak excess less that overshoot, all at the OUT_SH scale.
    """
    time = np.arange(0.0, 300e-9, step)
    current = detector_current(time, 10e-9, OVERLOAD_CHARGE)
    state, clipped = 0.0, np.empty_like(time)
    for i, amps in enumerate(current):
        clipped[i] = min(state, params["V_CSA_MAX_V"])
        state += step * (amps / params["CF_F"] - clipped[i] / (params["TAU_F_NS"] * 1e-9))
    csa = integrate(step, clipped, params["TAU_CSA_NS"] * 1e-9)
    u = integrate(step, params["G_SHAPER"] * csa, params["TAU_1_NS"] * 1e-9)
    excess = float(np.max(u)) - (params["VBL_V"] - params["V_AMP_LOW_V"]) * params["A_OUT"]
    stored = excess - params["OVERSHOOT_V"] * params["A_OUT"]
    if excess <= 0 or stored <= 0:
        raise FitError(f"the overload's excess of {excess:.3g} V leaves nothing stored "
                       f"against an overshoot of {params['OVERSHOOT_V']:.3g} V")
    return {"STORED_MAX_V": stored}


def window_area(params, charge, step=0.05e-9):
    """Area of VBL - OUT_SH in the window, V ns, as the model's csa, shaper and disc give it."""
    time = np.arange(0.0, HIT_AT + 400e-9, step)
    csa = csa_response(time, detector_current(time, HIT_AT, charge), params["CF_F"],
                       params["TAU_F_NS"] * 1e-9, params["TAU_CSA_NS"] * 1e-9)
    s1 = integrate(step, params["G_SHAPER"] * csa, params["TAU_1_NS"] * 1e-9)
    swing = integrate(step, s1, params["TAU_2_NS"] * 1e-9)
    fire = params["VBL_V"] - (params["THR_V"] - params["DISC_OFFSET_V"] - 0.5 * params["HYST_V"])
    opened = crossing(time, swing, fire, HIT_AT, rising=True) + \
        (params["T_DISC_NS"] + params["T_ARM_NS"]) * 1e-9
    chosen = (time >= opened) & (time <= opened + params["WINDOW_NS"] * 1e-9)
    return np.trapezoid(swing[chosen], time[chosen]) * 1e9


def fit_copy(params):
    """Copy slope and pedestal that give the measured C_W lifts of both hits.

    The window areas are the model's, so the V-I fit takes up what the
    front-end fits leave in the pulse shape.
    """
    large = window_area(params, FIT_CHARGE)
    small = window_area(params, SMALL_CHARGE)
    slope = (params["LIFT_LARGE_V"] - params["LIFT_SMALL_V"]) / (large - small)
    return {"K_VI_PER_NS": slope, "V_PEDESTAL_V": params["LIFT_LARGE_V"] - slope * large}


def resample(data, start, stop, step=0.05e-9):
    grid = np.arange(start, stop, step)
    return grid, {name: np.interp(grid, data["time"], wave) for name, wave in data.items()}


# ---------------------------------------------------------------- model run
def run_model(folder, params, charge):
    lines = [f"    .{name}({value:.6g})" for name, value in sorted(params.items())
             if not name.startswith("LIFT_") and name != "OVERSHOOT_V"]
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write("// written by goslope/model.py from this run's block fits\n")
        handle.write(",\n".join(lines) + "\n")
    vvp = os.path.join(folder, "model_check.vvp")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", folder, f"-DCHARGE_FC={charge * 1e15:g}", "-o", vvp,
         "model/goslope_check_tb.sv", "model/goslope.sv"], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise FitError("iverilog failed on the model check:\n" + compile_run.stderr)
    sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model_check.log"), "w") as handle:
        handle.write(sim.stdout + sim.stderr)
    widths = [float(line.split("=")[1]) for line in sim.stdout.splitlines()
              if line.startswith("model_width_ns =")]
    if sim.returncode != 0 or len(widths) != 1:
        raise FitError(f"the model check printed {len(widths)} widths, see model_check.log")
    return widths[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"model: {name} is not set")
    folder = os.environ["SIGNOFF_DIR"]

    try:
        fit_run = run_deck(folder, "fit", "block fits at 200 and 40 fC", FIT_STIMULUS, 2.6e-6, 0.05e-9)
        disc_run = run_deck(folder, "disc", "discriminator levels", DISC_STIMULUS, 3.1e-6, 0.5e-9)
        check_run = run_deck(folder, "check", "channel at 100 fC", CHECK_STIMULUS, 0.8e-6, 0.05e-9)
        overload_run = run_deck(folder, "overload", "one 2 pC hit", OVERLOAD_STIMULUS, 1.6e-6, 0.05e-9)

        params = fit_disc_levels(disc_run)
        params.update(fit_fixed_blocks(fit_run, params))
        grid, wave = resample(fit_run, LARGE_AT - 50e-9, LARGE_AT + 0.95e-6)
        csa = wave["v(xch.csa_out)"]
        csa = csa - level_before(grid, csa, LARGE_AT, 40e-9)
        current = detector_current(grid, LARGE_AT, FIT_CHARGE)
        near = grid < LARGE_AT + 500e-9
        params.update(fit_csa(grid[near], current[near], csa[near]))
        # The shaper is fitted on the CSA model's output, so that the two fits'
        # errors do not add up along the chain.
        swing = level_before(grid, wave["v(xch.sh)"], LARGE_AT, 40e-9) - wave["v(xch.sh)"]
        csa_model = csa_response(grid, current, params["CF_F"], params["TAU_F_NS"] * 1e-9,
                                 params["TAU_CSA_NS"] * 1e-9)
        params.update(fit_shaper(grid, csa_model, swing))
        params.update(fit_copy(params))
        params.update(fit_amplifier_share(fit_run))
        params.update(fit_overload(overload_run))
        params.update(fit_store(params))

        # injected charge against the bench charge, through the CSA's step
        grid_t, wave_t = resample(fit_run, STROBE_AT - 100e-9, STROBE_AT + 300e-9)
        csa_t = wave_t["v(xch.csa_out)"]
        test_peak = np.max(csa_t) - level_before(grid_t, csa_t, STROBE_AT, 40e-9)
        bench_peak = np.max(csa)
        params["C_INJ_F"] = FIT_CHARGE * test_peak / bench_peak / params["STEP_V"]

        transistor = None
        time = check_run["time"]
        half = 0.5 * float(check_run["v(vdd)"][-1])
        rise = crossing(time, check_run["v(out)"], half, HIT_AT, rising=True)
        fall = crossing(time, check_run["v(out)"], half, rise, rising=False)
        transistor = (fall - rise) * 1e9
        model = run_model(folder, params, CHECK_CHARGE)
    except (FitError, raw.RawError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")

    for name, value in sorted(params.items()):
        print(f"{name.lower()} = {value:.6g}")
    print(f"transistor_width_ns = {transistor:.4f}")
    print(f"model_width_ns = {model:.4f}")
    print(f"width_error_pct = {abs(model - transistor) / transistor * 100:.4f}")


if __name__ == "__main__":
    main()

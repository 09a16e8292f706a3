"""Model bench: block fits, step against the chain, PRBS count"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from . import bits, measure, model, noise, stimulus, waveform

# find the project from this file, since signoff may start the bench in its run folder
ROOT = str(Path(__file__).resolve().parents[1])
DECKS = os.path.join("benches", "model")
NOISE_DECK = os.path.join("benches", "noise.sp")
CARRIER_PERIOD = 1 / stimulus.CARRIER_HZ

# Detector and band-pass runs: carrier from t = 0, dip from 15 us to 30 us (benches/model/detector.sp)
BLOCK_DIP, BLOCK_BACK, BLOCK_END = 15e-6, 30e-6, 45e-6
# env of the detector run has settled by BLOCK_HOLD at every corner
BLOCK_HOLD = 10e-6
# A block run's levels are read over BLOCK_LEVEL: ahead of the dip, and at the ends of the dip and of the run
BLOCK_LEVEL = 7e-6
# Chain run: supply ramp, dip from 70 us to 90 us (benches/model/chain.sp)
CHAIN_DIP, CHAIN_BACK, CHAIN_END = 70e-6, 90e-6, 110e-6

STEP_CASE = (0.2, 0.05)
PRBS_CASE = (0.1, 0.02)
MODEL_STEP = 10e-9
PRBS_STEP = 50e-9
PRBS_SEED = 1023

# Step measures: level over 4 us ahead of the edge, peak within 10 us after it
BEFORE, AFTER = 4e-6, 10e-6


class FitError(Exception):
    pass


def report(name, value):
    if not np.isfinite(value):
        raise FitError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def label(case):
    return f"{round(case[0] * 1e3)}mv"


# Simulation

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# A failed operating point falls back to a transient one and can leave a latch metastable
FAILURES = ("error", "aborted", "timestep too small", "singular", "transient op")


def compose(deck, params):
    """The deck with the corner's header and cells, project includes made absolute."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    out = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    out += [f".param {name}={value:.9g}" for name, value in params.items()]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and os.path.exists(os.path.join(ROOT, words[1])):
            line = f".include {os.path.join(ROOT, words[1])}"
        out.append(line)
    return "\n".join(out) + "\n"


REFIT = False


def simulate(name, deck, params=None, files=None, outputs=("wave.txt",)):
    """Run one deck with ngspice in its own folder under SIGNOFF_DIR; returns the folder."""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    if REFIT:
        print(f"reading {name} from {folder}")
        return folder
    os.makedirs(folder, exist_ok=True)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    for file_name, text in (files or {}).items():
        with open(os.path.join(folder, file_name), "w") as handle:
            handle.write(text)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(compose(deck, params or {}))

    print(f"simulating {name} ({deck})", flush=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    used = sum(os.times()[2:4])
    print(f"  ngspice exit {result.returncode}, {used:.0f} s of child CPU so far", flush=True)
    if result.returncode != 0:
        raise FitError(f"ngspice exited with {result.returncode} on {name}, see {folder}/run.log")
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURES):
            raise FitError(f"{name}: {line.strip()}")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise FitError(f"{name} wrote no {output}")
    return folder


def check_envelope(time, envelope, amplitude, index, dip, back, name):
    """The deck's envelope must be the one the model is given."""
    expected = np.interp(time, [0, dip, dip + stimulus.EDGE_S, back, back + stimulus.EDGE_S],
                         [amplitude, amplitude, amplitude * (1 - index), amplitude * (1 - index), amplitude])
    if np.max(np.abs(envelope - expected)) > 0.01 * amplitude * index:
        raise FitError(f"the envelope of {name} is not the dip from {dip * 1e6:g} to {back * 1e6:g} us")
    return expected


def smooth(value, step):
    """Mean over one carrier period, to take the ripple off env."""
    count = int(round(CARRIER_PERIOD / step))
    padded = np.concatenate([np.full(count, value[0]), value, np.full(count, value[-1])])
    return np.convolve(padded, np.ones(count) / count, mode="same")[count:-count]


# Rectifier and detector

def fit_detector(folder, case, release_rate=None):
    amplitude, index = case
    path = os.path.join(folder, "wave.txt")
    time, columns = waveform.read(path, ["i(vimon)", "v(env)", "v(envelope)"])
    waveform.require_span(time, BLOCK_END, path)
    check_envelope(time, columns["v(envelope)"], amplitude, index, BLOCK_DIP, BLOCK_BACK, path)

    # rectifier at the full amplitude
    gain_a, gain_b, standing = measure.half_cycle_gains(time, columns["i(vimon)"], CARRIER_PERIOD,
                                                        BLOCK_DIP - BLOCK_LEVEL, BLOCK_DIP)
    rectifier = model.Rectifier((gain_a + gain_b) / 2 / amplitude, standing)

    # log slope from the settled env on either side of the dip
    high = measure.mean(time, columns["v(env)"], BLOCK_DIP - BLOCK_LEVEL, BLOCK_DIP)
    low = measure.mean(time, columns["v(env)"], BLOCK_BACK - BLOCK_LEVEL, BLOCK_BACK)
    after = measure.mean(time, columns["v(env)"], BLOCK_END - BLOCK_LEVEL, BLOCK_END)
    ratio = rectifier.peak(amplitude) / rectifier.peak(amplitude * (1 - index))
    if not high > low:
        raise FitError(f"env did not fall in the dip ({high:.6f} V before, {low:.6f} V in it)")
    if abs(after - high) > 0.1 * (high - low):
        raise FitError(f"env did not come back after the dip ({high:.6f} V before, {after:.6f} V after)")
    slope = (high - low) / np.log(ratio)

    # attack and release from env about the dip, without the carrier ripple
    grid = model.uniform_time(BLOCK_END, MODEL_STEP)
    envelope = np.interp(grid, [0, BLOCK_DIP, BLOCK_DIP + stimulus.EDGE_S, BLOCK_BACK, BLOCK_BACK + stimulus.EDGE_S],
                         [amplitude, amplitude, amplitude * (1 - index), amplitude * (1 - index), amplitude])
    measured = smooth(np.interp(grid, time, columns["v(env)"]), MODEL_STEP) - high
    window = ((grid > BLOCK_DIP - 1e-6) & (grid < BLOCK_BACK - 3e-6)) | (grid > BLOCK_BACK - 1e-6)
    current = rectifier.peak(envelope)

    # The release drains crel at a fixed rate, so a run given that rate fits only the rest
    def build(values):
        attack, settle = np.exp(values[:2])
        release = slope / release_rate if release_rate else np.exp(values[3])
        return model.Detector(slope, attack, release, values[2] * 1e-6, settle)

    def residual(values):
        env = build(values).run(grid, current)
        return (smooth(env, MODEL_STEP) - measured)[window]

    start = [np.log(0.3e-6), np.log(0.3e-6), 0.2] + ([] if release_rate else [np.log(50e-6)])
    fit = least_squares(residual, start)
    spread = float(np.sqrt(np.mean(fit.fun ** 2)))
    if not fit.success or spread > 0.03 * (high - low):
        raise FitError(f"the detector fit left {spread * 1e6:.1f} uV rms on a {(high - low) * 1e3:.3f} mV step")
    detector = build(fit.x)
    if not 0 <= detector.delay < CARRIER_PERIOD * 2:
        raise FitError(f"the detector's delay fitted to {detector.delay * 1e6:.3f} us")
    print(f"  env {high:.5f} V, step {(high - low) * 1e3:.4f} mV, fit residual {spread * 1e6:.1f} uV rms")
    return rectifier, detector, high, (time, columns["v(env)"])


def env_overshoot_pct(time, env):
    """Overshoot of env at the return step of a detector run, over the step, ripple averaged out."""
    low = measure.mean(time, env, BLOCK_BACK - BLOCK_LEVEL, BLOCK_BACK)
    final = measure.mean(time, env, BLOCK_END - BLOCK_LEVEL, BLOCK_END)
    if not final > low:
        raise FitError(f"env did not rise at the return ({low:.6f} V before, {final:.6f} V after)")
    grid = model.uniform_time(BLOCK_END, MODEL_STEP)
    smoothed = smooth(np.interp(grid, time, env), MODEL_STEP)
    inside = (grid > BLOCK_BACK) & (grid < BLOCK_END - CARRIER_PERIOD)
    return 100 * (float(np.max(smoothed[inside])) - final) / (final - low)


# Band-pass

def env_source(time, env):
    """env of the detector run as a PWL source, repeating its carrier period before BLOCK_HOLD until then."""
    grid = np.arange(0, BLOCK_END + 1e-12, 25e-9)
    level = np.interp(grid, time, env)

    # The band-pass's pseudo-resistor takes over 5 us to settle to the carrier ripple on env, so the
    # run carries a settled ripple from its start, where env itself has not settled.
    early = grid < BLOCK_HOLD
    start = BLOCK_HOLD - CARRIER_PERIOD
    level[early] = np.interp(start + np.mod(grid[early] - start, CARRIER_PERIOD), time, env)
    points = [f"{t * 1e6:.4f}u {v:.8f}" for t, v in zip(grid, level)]
    rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "vsource src 0 ac 1 pwl(" + "\n+ ".join(rows) + ")\n"


def fit_small_signal(folder):
    """Loop gain, high-pass and low-pass corners, and the ripple pole, from the ac run."""
    frequency, columns = waveform.read(os.path.join(folder, "ac.txt"), ["gain", "loop"], complex_values=True)
    frequency = frequency.real
    band = frequency <= 5e6
    s = 1j * frequency

    def fit(function, start, data):
        def residual(logs):
            error = function(np.exp(logs)) / data
            return np.concatenate([np.log(np.abs(error)), np.angle(error)])[np.tile(band, 2)]
        result = least_squares(residual, np.log(start))
        worst = float(np.max(np.abs(result.fun)))
        if not result.success or worst > 0.25:
            raise FitError(f"band-pass ac fit is off by up to {worst:.3f} (log magnitude or radians)")
        return np.exp(result.x)

    gain, highpass, lowpass = fit(lambda p: -p[0] * (s / p[1]) / (1 + s / p[1]) / (1 + s / p[2]),
                                  [200, 30e3, 300e3], columns["loop"])
    (ripple,) = fit(lambda p: 1 / (1 + s / p[0]), [1e6], columns["gain"] / columns["loop"])
    return model.Bandpass.linear(gain, highpass, lowpass, ripple)


def excursion_features(time, bp, edges):
    """Peak of bp after each edge and the time it takes to fall to half of it."""
    features = []
    for edge in edges:
        peak, _ = measure.step(time, bp, edge, BEFORE, AFTER)
        t, v = measure.window(time, bp, edge, edge + AFTER)
        top = int(np.argmax(np.abs(v)))
        below = np.nonzero(np.abs(v[top:]) < 0.5 * abs(peak))[0]
        if len(below) == 0:
            raise measure.MeasureError(f"bp does not fall to half its peak within {AFTER * 1e6:g} us of {edge * 1e6:g} us")
        # interpolate the half crossing, so the fit sees a smooth function of its parameters
        k = top + below[0]
        a, b = abs(v[k - 1]) - 0.5 * abs(peak), abs(v[k]) - 0.5 * abs(peak)
        features.append((peak, t[k - 1] + a / (a - b) * (t[k] - t[k - 1]) - t[top]))
    return features


def fit_bandpass(folder, small):
    """Gain and high-pass corner for each polarity at the run's swing; poles from the ac run."""
    path = os.path.join(folder, "wave.txt")
    time, columns = waveform.read(path, ["v(bp)", "v(src)"])
    waveform.require_span(time, BLOCK_END, path)
    grid = model.uniform_time(BLOCK_END, MODEL_STEP)
    source = np.interp(grid, time, columns["v(src)"])
    # half times are read about the level ahead of the dip, where bp has settled to the ripple on env
    quiescent = measure.mean(time, columns["v(bp)"], BLOCK_DIP - BEFORE, BLOCK_DIP)
    bp = np.interp(grid, time, columns["v(bp)"]) - quiescent
    target = excursion_features(grid, bp, (BLOCK_DIP, BLOCK_BACK))
    if not (target[0][0] > 0 and target[1][0] < 0):
        raise FitError(f"bp moved {target[0][0] * 1e3:.1f} mV after the dip and {target[1][0] * 1e3:.1f} mV after the return")

    # The half time sets each polarity's corner and the peak then sets its gain. The two hardly
    # interact, since the dip's excursion has died away by the return, so three passes settle them.
    values = {"up": [small.gain_up, small.highpass_up], "down": [small.gain_down, small.highpass_down]}

    def build(gain_up, highpass_up, gain_down, highpass_down):
        return model.Bandpass(gain_up, gain_down, highpass_up, highpass_down, small.lowpass, small.ripple)

    def features(side, gain, corner):
        trial = dict(values)
        trial[side] = [gain, corner]
        edge = BLOCK_DIP if side == "up" else BLOCK_BACK
        return excursion_features(grid, build(*trial["up"], *trial["down"]).run(grid, source), (edge,))[0]

    def half_time(side, corner):
        try:
            return features(side, values[side][0], corner)[1]
        except measure.MeasureError:
            return np.nan

    corners = np.logspace(np.log10(3e3), np.log10(1e6), 13)
    for _ in range(3):
        for side, (peak, half) in zip(("up", "down"), target):
            # bracket the half time on a coarse sweep of the corner, then solve inside it
            late = np.array([half_time(side, corner) for corner in corners]) - half
            crossing = np.nonzero((late[:-1] > 0) & (late[1:] <= 0))[0]
            if len(crossing) == 0:
                raise FitError(f"no high-pass corner gives bp a half time of {half * 1e6:.3f} us ({side})")
            low, high = corners[crossing[0]], corners[crossing[0] + 1]
            corner = np.exp(brentq(lambda x: half_time(side, np.exp(x)) - half, np.log(low), np.log(high), xtol=1e-4))
            reached, _ = features(side, values[side][0], corner)
            values[side] = [values[side][0] * peak / reached, corner]

    bandpass = build(*values["up"], *values["down"])
    got = excursion_features(grid, bandpass.run(grid, source), (BLOCK_DIP, BLOCK_BACK))
    worst = max(abs(np.log(g[i] / w[i])) for g, w in zip(got, target) for i in (0, 1))
    if worst > 0.01:
        raise FitError(f"band-pass fit misses a peak or a half time by {100 * worst:.1f}%")
    print(f"  bp {target[0][0] * 1e3:.2f} mV after the dip, {target[1][0] * 1e3:.2f} mV after the return")
    return bandpass


# Comparator

def fit_comparator(folder):
    path = os.path.join(folder, "wave.txt")
    time, columns = waveform.read(path, ["v(bp)", "v(data)", "v(vdd)"])
    waveform.require_span(time, 32e-6, path)
    vdd = float(columns["v(vdd)"][-1])
    quiescent = measure.mean(time, columns["v(bp)"], 0.5e-6, 2e-6)
    rise, fall, _ = measure.trip_points(time, columns["v(bp)"], columns["v(data)"], vdd, 4e-6, 32e-6)
    return model.Comparator(rise - quiescent, fall - quiescent)


# Noise at bp

def noise_density(folder):
    """Density at bp from the noise bench's runs, as ronask.noise sums it."""
    frequency, powers = noise.densities(folder)
    density = np.sqrt(sum(powers.values()))

    figures, _ = noise.estimate(folder)
    expected = np.sqrt(sum(figures.values()))
    if abs(model.rms(frequency, density) - expected) > 0.01 * expected:
        raise FitError(f"noise density gives {model.rms(frequency, density) * 1e3:.3f} mV against "
                       f"{expected * 1e3:.3f} mV from the noise bench")
    return frequency, density


# Chain run against the model

def chain_steps(folder, chain):
    amplitude, index = STEP_CASE
    path = os.path.join(folder, "wave.txt")
    time, columns = waveform.read(path, ["v(xdut.bp)", "v(xdut.env)", "v(envelope)"])
    waveform.require_span(time, CHAIN_END, path)
    check_envelope(time, columns["v(envelope)"], amplitude, index, CHAIN_DIP, CHAIN_BACK, path)

    grid = model.uniform_time(CHAIN_END, MODEL_STEP)
    envelope = np.interp(grid, [0, CHAIN_DIP, CHAIN_DIP + stimulus.EDGE_S, CHAIN_BACK, CHAIN_BACK + stimulus.EDGE_S],
                         [amplitude, amplitude, amplitude * (1 - index), amplitude * (1 - index), amplitude])
    waves = chain.run(grid, envelope, vdd=1.0)

    # keep the model's waves beside the chain run for the datasheet figures
    np.savetxt(os.path.join(folder, "model_wave.txt"), np.column_stack([grid, waves["env"], waves["bp"]]),
               header="time model_env model_bp", comments="", fmt="%.10e")

    steps = {}
    for name, edge in (("step", CHAIN_DIP), ("return", CHAIN_BACK)):
        transistor, _ = measure.step(time, columns["v(xdut.bp)"], edge, BEFORE, AFTER)
        behavioural, _ = measure.step(grid, waves["bp"], edge, BEFORE, AFTER)
        env_transistor, _ = measure.step(time, columns["v(xdut.env)"], edge, BEFORE, AFTER)
        env_behavioural, _ = measure.step(grid, waves["env"], edge, BEFORE, AFTER)
        print(f"  {name} at {edge * 1e6:g} us: env {env_transistor * 1e3:.4f} mV chain, {env_behavioural * 1e3:.4f} mV model; "
              f"bp {transistor * 1e3:.2f} mV chain, {behavioural * 1e3:.2f} mV model")
        steps[name] = (transistor, behavioural)
    return steps


def prbs_count(chain, vdd):
    amplitude, index = PRBS_CASE
    sequence = stimulus.sequence(stimulus.prbs10())
    time, waves = chain.run_bits(sequence, amplitude, index, vdd, PRBS_STEP, seed=PRBS_SEED)
    bp_noise = waves["bp"] - chain.run_bits(sequence, amplitude, index, vdd, PRBS_STEP)[1]["bp"]
    result = bits.count_whole(time, waves["data"], vdd, sequence, len(stimulus.PREAMBLE))
    wrong = [k for k, (seen, bit) in enumerate(zip(result.decisions, sequence)) if seen != bit]
    print(f"  {len(sequence) - len(stimulus.PREAMBLE)} PRBS bits, {float(np.std(bp_noise)) * 1e3:.3f} mV rms of noise at bp, "
          f"wrong decisions at bits {wrong[:20]}")
    return result.errors, float(np.std(bp_noise))


# Bench

def run():
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise FitError(f"{name} is not set")

    # run every block deck
    folders = {}
    for case in (STEP_CASE, PRBS_CASE):
        amplitude, index = case
        folders["detector", case] = simulate(f"detector_{label(case)}", os.path.join(DECKS, "detector.sp"),
                                             {"amp_mv": amplitude * 1e3, "index_pct": index * 100})
    fits = {}
    release_rate = None
    for case in (STEP_CASE, PRBS_CASE):
        print(f"fitting rectifier and detector at {label(case)}, {case[1] * 100:g}%")
        fits[case] = fit_detector(folders["detector", case], case, release_rate)
        release_rate = fits[case][1].slope / fits[case][1].release
        folders["bandpass", case] = simulate(f"bandpass_{label(case)}", os.path.join(DECKS, "bandpass.sp"),
                                             files={"env.inc": env_source(*fits[case][3])},
                                             outputs=("wave.txt", "ac.txt"))
    folders["comparator"] = simulate("comparator", os.path.join(DECKS, "comparator.sp"), {"env_v": fits[PRBS_CASE][2]})
    folders["noise"] = simulate("noise", NOISE_DECK, outputs=("back_density.txt", "back_transfer.txt", "back_devices.txt",
                                                             "s2d_outp.txt", "s2d_outn.txt", "s2d_sum.txt"))
    folders["chain"] = simulate("chain", os.path.join(DECKS, "chain.sp"),
                                {"amp_mv": STEP_CASE[0] * 1e3, "index_pct": STEP_CASE[1] * 100})

    # fit the back end
    print("fitting band-pass, comparator and noise")
    small = fit_small_signal(folders["bandpass", STEP_CASE])
    bandpass = {case: fit_bandpass(folders["bandpass", case], small) for case in (STEP_CASE, PRBS_CASE)}
    comparator = fit_comparator(folders["comparator"])
    density = noise_density(folders["noise"])

    chains = {}
    for case in (STEP_CASE, PRBS_CASE):
        rectifier, detector, _, _ = fits[case]
        chains[case] = model.Chain(rectifier, detector, bandpass[case], comparator, density)

    # compare and count
    print(f"model against the chain at {label(STEP_CASE)}, {STEP_CASE[1] * 100:g}%")
    steps = chain_steps(folders["chain"], chains[STEP_CASE])
    print(f"model over the PRBS at {label(PRBS_CASE)}, {PRBS_CASE[1] * 100:g}%")
    errors, bp_noise = prbs_count(chains[PRBS_CASE], vdd)

    # fitted parameters
    for case in (STEP_CASE, PRBS_CASE):
        rectifier, detector, env_level, _ = fits[case]
        tag = label(case)
        report(f"rect_gain_{tag}_ua_per_v", rectifier.gain * 1e6)
        report(f"rect_standing_{tag}_ua", rectifier.standing * 1e6)
        report(f"det_slope_{tag}_mv", detector.slope * 1e3)
        report(f"det_attack_{tag}_us", detector.attack * 1e6)
        report(f"det_release_{tag}_us", detector.release * 1e6)
        report(f"det_delay_{tag}_us", detector.delay * 1e6)
        report(f"det_settle_{tag}_us", detector.settle * 1e6)
        report(f"env_{tag}_v", env_level)
        report(f"bpf_gain_up_{tag}_v_per_v", bandpass[case].gain_up)
        report(f"bpf_gain_down_{tag}_v_per_v", bandpass[case].gain_down)
        report(f"bpf_highpass_up_{tag}_khz", bandpass[case].highpass_up * 1e-3)
        report(f"bpf_highpass_down_{tag}_khz", bandpass[case].highpass_down * 1e-3)
    report("bpf_gain_ac_v_per_v", small.gain_up)
    report("bpf_highpass_ac_khz", small.highpass_up * 1e-3)
    report("bpf_lowpass_khz", small.lowpass * 1e-3)
    report("bpf_ripple_khz", small.ripple * 1e-3)
    report("comp_rise_mv", comparator.rise * 1e3)
    report("comp_fall_mv", comparator.fall * 1e3)
    report("comp_hysteresis_mv", comparator.hysteresis * 1e3)
    report("noise_bp_mv", model.rms(*density) * 1e3)
    report("prbs_noise_mv", bp_noise * 1e3)

    # figures
    transistor, behavioural = steps["step"]
    report("chain_step_mv", transistor * 1e3)
    report("model_step_mv", behavioural * 1e3)
    transistor_back, behavioural_back = steps["return"]
    report("chain_return_mv", transistor_back * 1e3)
    report("model_return_mv", behavioural_back * 1e3)
    report("return_error_pct", 100 * (behavioural_back - transistor_back) / transistor_back)
    report("step_error_pct", 100 * (behavioural - transistor) / transistor)
    report("prbs_errors", errors)
    report("env_overshoot_pct", env_overshoot_pct(*fits[STEP_CASE][3]))


def main(argv=None):
    global REFIT
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--refit", action="store_true", help="fit again from the runs already in SIGNOFF_DIR")
    REFIT = parser.parse_args(argv).refit
    start = sum(os.times()[:4])
    try:
        run()
    except (FitError, model.ModelError, measure.MeasureError, waveform.WaveformError, noise.NoiseError,
            OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model bench took {sum(os.times()[:4]) - start:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Seeded-noise check of the bp noise estimate"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, noise, waveform

ROOT = Path(__file__).resolve().parents[1]
NOISE_DECK = ROOT / "benches/noise.sp"
CHAIN_DECK = ROOT / "benches/extra/noisecheck.sp"
DENSITY_LINE = "wrdata back_density.txt onoise_spectrum"

STEP_S = 5e-9
STOP_S = 520e-6
NOISE_START_S = 20e-6
WINDOW_S = (120e-6, 520e-6)
BLOCKS = 8

# The detector's own density is referred to its input through the transfer of the .noise
# operating point. Above about 1 MHz that referral grows with the attack pole, and the injected
# current would alias at the 4 MHz peaks of the rectified carrier, so the source and its share
# of the estimate both stop at 1 MHz.
DETECTOR_BAND = (1e3, 1e6)
S2D_BAND = (1e3, 19.9e6)

SEEDS = {"common": 1101, "difference": 1102, "detector": 1103}
RUNS = {
    "off": (),
    "all": ("common", "difference", "detector"),
    "s2d": ("common", "difference"),
    "detector": ("detector",),
}

# One tone on each source (frequency in Hz, amplitude in nA), each a whole number of cycles in the
# window. The difference tone folds to 125 kHz at the carrier.
TONES = {"common": (100e3, 100.0), "difference": (2.125e6, 5.0), "detector": (75e3, 3.0)}

DETECTOR_DEVICE = re.compile(r"onoise(?:\.m|_r)\.xpeakdet\.[^.]+(?:\.msky130_fd_pr__[np]fet_01v8|\.rbody|\.rhead)")


class CheckError(Exception):
    pass


def report(name, value):
    print(f"{name} = {value:.6g}")


def on_grid(frequency, density, grid, band):
    """A density (per sqrt(Hz)) interpolated log-log onto grid as power, zero outside band."""
    inside = (grid >= band[0]) & (grid <= band[1])
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise CheckError(f"a sweep of {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {band[0]:g} to {band[1]:g} Hz")
    power = np.zeros_like(grid)
    power[inside] = np.exp(np.interp(np.log(grid[inside]), np.log(frequency), np.log(density ** 2 + 1e-60)))
    return power


def synthesize(power, count, step, seed):
    """A real series of `count` samples whose one-sided density is `power` on the rfft grid.

    The density is raised by 1/sinc^4 so that the series, read back with linear interpolation,
    keeps it.
    """
    grid = np.fft.rfftfreq(count, step)
    if power.shape != grid.shape:
        raise CheckError("the density is not on the series' frequency grid")
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise CheckError("the density holds a negative or infinite value")
    rng = np.random.default_rng(seed)
    spectrum = (rng.standard_normal(grid.size) + 1j * rng.standard_normal(grid.size)) / math.sqrt(2)
    spectrum *= np.sqrt(power * count / (2 * step)) / np.sinc(grid * step) ** 2
    spectrum[0] = 0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def detector_density(folder):
    """Frequency and the detector's own density at bp (V/sqrt(Hz)), from the device densities."""
    path = os.path.join(folder, "device_density.txt")
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    names = [name for name in header if DETECTOR_DEVICE.fullmatch(name)]
    if not names:
        raise CheckError(f"{path} has no detector device")
    frequency, columns = waveform.read(path, names)
    power = sum(columns[name] ** 2 for name in names)
    print(f"detector density from {len(names)} devices of {path}")
    return frequency, np.sqrt(power)


def noise_deck(path):
    """The noise bench with every device's density at bp written as well.

    The device densities must come from the same operating point as the estimate, and the
    hold loop's operating point found by source stepping depends on the rest of the deck.
    """
    text = NOISE_DECK.read_text()
    if DENSITY_LINE not in text:
        raise CheckError(f"{NOISE_DECK} has no line {DENSITY_LINE}")
    Path(path).write_text(text.replace(DENSITY_LINE, f"{DENSITY_LINE}\nwrdata device_density.txt all", 1))


def estimate(noise_folder):
    """Shares at bp (V^2) as the noise bench's method gives them, and the like-for-like bp density.

    The like-for-like part holds the detector (below 1 MHz) and the three S2D parts, which are
    the sources that the transient injects. The band-pass, bias and comparator shares are left
    out of both sides.
    """
    figures, shares = noise.estimate(noise_folder)
    frequency, powers = noise.densities(noise_folder)

    detector_frequency, detector = detector_density(noise_folder)
    if not np.allclose(detector_frequency, frequency, rtol=1e-6):
        raise CheckError("the device densities and the bench density are on different sweeps")
    detector_power = detector ** 2 * ((frequency >= DETECTOR_BAND[0]) & (frequency <= DETECTOR_BAND[1]))
    density = {"detector": detector_power, "s2d_carrier": powers["s2d_carrier"],
               "s2d_third": powers["s2d_third"], "s2d_common": powers["s2d_common"]}
    like = {name: noise.integrate(frequency, power) for name, power in density.items()}
    detector_whole = noise.integrate(frequency, detector ** 2)
    if abs(detector_whole - shares["detector"]) > 0.05 * shares["detector"]:
        raise CheckError(f"detector share {math.sqrt(detector_whole) * 1e3:.3f} mV from the device densities against "
                         f"{math.sqrt(shares['detector']) * 1e3:.3f} mV from the noise bench")
    return {"row": sum(figures.values()), "shares": shares, "figures": figures, "like": like,
            "frequency": frequency, "density": sum(density.values())}


def sources(noise_folder, count, step):
    """Series (nA) for the common part, the difference part and the detector input."""
    grid = np.fft.rfftfreq(count, step)
    s2d_frequency, outp = noise.density(os.path.join(noise_folder, "s2d_outp.txt"))
    _, outn = noise.density(os.path.join(noise_folder, "s2d_outn.txt"))
    _, total = noise.density(os.path.join(noise_folder, "s2d_sum.txt"))

    # split the outputs as the estimate does, (p + n) / 2 common and (p - n) / 2 difference
    common = total / 2
    difference = np.sqrt(np.clip((2 * (outp ** 2 + outn ** 2) - total ** 2) / 4, 0, None))

    detector_frequency, detector = detector_density(noise_folder)
    transfer_frequency, transfer = noise.density(os.path.join(noise_folder, "back_transfer.txt"))
    if not np.allclose(transfer_frequency, detector_frequency, rtol=1e-6):
        raise CheckError("the detector density and transfer are on different sweeps")
    if np.any(transfer <= 0):
        raise CheckError("the detector transfer has a zero")
    referred = detector / transfer

    power = {"common": on_grid(s2d_frequency, common, grid, S2D_BAND),
             "difference": on_grid(s2d_frequency, difference, grid, S2D_BAND),
             "detector": on_grid(detector_frequency, referred, grid, DETECTOR_BAND)}
    series = {name: synthesize(power[name], count, step, SEEDS[name]) * 1e9 for name in power}
    for name in series:
        expected = math.sqrt(np.sum(power[name]) * grid[1]) * 1e9
        print(f"source {name}: {np.std(series[name]):.4g} nA rms, {expected:.4g} nA rms from its density")
    return series


def source_time(step):
    return np.arange(0, STOP_S + 2 * step, step)


def tones(step):
    time = source_time(step)
    return {name: amplitude * np.sin(2 * np.pi * frequency * time) for name, (frequency, amplitude) in TONES.items()}


def write_sources(path, step, series, names):
    """filesource table for one run: the named sources on, the others zero, all zero before the start."""
    time = source_time(step)
    columns = [time]
    gate = time >= NOISE_START_S
    for name in ("common", "difference", "detector"):
        value = series[name][:time.size] * gate if name in names else np.zeros_like(time)
        columns.append(value)
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def deck(template, header, netlist, path):
    lines = Path(template).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(spice|benches)/", rf".include {ROOT}/\1/", line) for line in lines[1:]]
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    Path(path).write_text("\n".join(text) + "\n")


def simulate(folder, template, header, netlist):
    """ngspice in folder on a copy of template, returns its CPU time in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    deck(template, header, netlist, folder / "run.sp")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "run.log").read_text(errors="replace")
    if run.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses: ", text, re.MULTILINE):
        raise CheckError(f"ngspice failed in {folder}, see run.log")
    print(f"ran {Path(template).name} in {folder.name}: {cpu:.0f} s of CPU")
    return cpu


def bp_wave(folder):
    path = os.path.join(folder, "wave.txt")
    time, columns = waveform.read(path, ["v(xdut.bp)", "v(data)", "v(vdd)"])
    waveform.require_span(time, STOP_S, path)
    return time, columns["v(xdut.bp)"], columns["v(data)"], float(columns["v(vdd)"][-1])


def effective_samples(frequency, power, duration):
    """Independent samples of a rms over duration, 2 T (int S)^2 / int S^2."""
    return 2 * duration * noise.integrate(frequency, power) ** 2 / noise.integrate(frequency, power ** 2)


def bp_difference(on_folder, off_folder):
    """bp with the sources on less bp with them off, on a uniform grid over the window."""
    on_time, on_bp, on_data, vdd = bp_wave(on_folder)
    off_time, off_bp, _, _ = bp_wave(off_folder)
    grid = np.arange(WINDOW_S[0], WINDOW_S[1], STEP_S)
    return grid, np.interp(grid, on_time, on_bp) - np.interp(grid, off_time, off_bp), on_time, on_data, vdd


def tone_amplitude(time, value, frequency):
    """Amplitude of one frequency in a uniformly sampled value (a whole number of cycles)."""
    return float(2 * np.abs(np.mean(value * np.exp(-2j * np.pi * frequency * time))))


def transfer(folder, off_folder, bp_transfer):
    """Each tone's bp amplitude over what the estimate's method predicts for it."""
    frequency, gain = bp_transfer
    grid, difference, _, _, _ = bp_difference(folder, off_folder)
    weight = {"common": noise.COMMON_REJECTION, "difference": math.sqrt(noise.FUNDAMENTAL_WEIGHT), "detector": 1.0}
    ratios = {}
    for name, (tone, amplitude) in TONES.items():
        baseband = abs(tone - noise.CARRIER_HZ) if name == "difference" else tone
        seen = tone_amplitude(grid, difference, baseband)
        expected = weight[name] * amplitude * 1e-9 * np.interp(baseband, frequency, gain)
        ratios[name] = seen / expected
        print(f"{name} tone at {tone / 1e3:g} kHz: {seen * 1e3:.4f} mV at {baseband / 1e3:g} kHz in bp, "
              f"{expected * 1e3:.4f} mV by the estimate's transfer")
    return ratios


def measure_noise(on_folder, off_folder):
    """rms (V) of bp with the sources on less bp with them off, its mean, block spread and toggles."""
    grid, difference, on_time, on_data, vdd = bp_difference(on_folder, off_folder)
    offset = float(np.mean(difference))
    rms = float(np.std(difference))
    blocks = np.array([np.std(part) for part in np.array_split(difference, BLOCKS)])
    _, data = measure.window(on_time, on_data, *WINDOW_S)
    toggles = int(np.count_nonzero(np.diff((data > vdd / 2).astype(int))))
    return rms, offset, blocks, toggles


def ripple(off_folder):
    """Peak-to-peak of bp over the window with the sources off (V), whole and less its mean over each carrier period."""
    time, bp, _, _ = bp_wave(off_folder)
    grid = np.arange(WINDOW_S[0], WINDOW_S[1], STEP_S)
    value = np.interp(grid, time, bp)
    period = round(0.5e-6 / STEP_S)
    slow = np.convolve(value, np.ones(period) / period, mode="same")[period:-period]
    fast = value[period:-period] - slow
    return float(np.ptp(value)), float(np.ptp(fast))


def run(folder, header, netlist):
    folder = Path(folder)
    cpu = 0.0
    print("running the noise bench with its device densities")
    (folder / "noise").mkdir(parents=True, exist_ok=True)
    noise_deck(folder / "noise" / "bench.sp")
    cpu += simulate(folder / "noise", folder / "noise" / "bench.sp", header, netlist)
    result = estimate(folder / "noise")

    count = 1 << math.ceil(math.log2((STOP_S + 2 * STEP_S) / STEP_S))
    series = sources(folder / "noise", count, STEP_S)
    for name, names in RUNS.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        write_sources(folder / name / "sources.txt", STEP_S, series, names)
        print(f"running the chain with {', '.join(names) or 'no'} sources ({STOP_S * 1e6:.0f} us)")
        cpu += simulate(folder / name, CHAIN_DECK, header, netlist)
    (folder / "tones").mkdir(parents=True, exist_ok=True)
    write_sources(folder / "tones" / "sources.txt", STEP_S, tones(STEP_S), tuple(TONES))
    print(f"running the chain with a tone on each source ({STOP_S * 1e6:.0f} us)")
    cpu += simulate(folder / "tones", CHAIN_DECK, header, netlist)

    like = result["like"]
    measured = {}
    for name in ("all", "s2d", "detector"):
        rms, offset, blocks, toggles = measure_noise(folder / name, folder / "off")
        measured[name] = rms
        print(f"{name}: {rms * 1e3:.4f} mV rms, mean shift {offset * 1e3:.4f} mV, blocks "
              f"{' '.join(f'{b * 1e3:.3f}' for b in blocks)} mV, {toggles} data edges")
        if name == "all":
            report("toggles", toggles)
            report("block_sigma_pct", 100 * float(np.std(blocks) / np.mean(blocks)) / math.sqrt(BLOCKS))

    samples = effective_samples(result["frequency"], result["density"], WINDOW_S[1] - WINDOW_S[0])
    s2d = like["s2d_carrier"] + like["s2d_third"] + like["s2d_common"]
    estimate_all = s2d + like["detector"]
    rest = sum(result["shares"][name] for name in ("bandpass", "bias", "comp"))
    whole, pp_fast = ripple(folder / "off")

    report("estimate_mv", math.sqrt(estimate_all) * 1e3)
    report("transient_mv", measured["all"] * 1e3)
    report("agreement_pct", 100 * (measured["all"] / math.sqrt(estimate_all) - 1))
    report("s2d_estimate_mv", math.sqrt(s2d) * 1e3)
    report("s2d_transient_mv", measured["s2d"] * 1e3)
    report("detector_estimate_mv", math.sqrt(like["detector"]) * 1e3)
    report("detector_transient_mv", measured["detector"] * 1e3)
    report("samples", samples)
    report("sigma_pct", 100 / math.sqrt(2 * samples))
    report("bp_noise_mv", math.sqrt(result["row"]) * 1e3)
    report("bp_noise_transient_mv", math.sqrt(measured["all"] ** 2 + rest) * 1e3)
    ratios = transfer(folder / "tones", folder / "off",
                      noise.density(os.path.join(folder, "noise", "back_transfer.txt")))
    report("detector_gain_ratio", ratios["detector"])
    report("demodulation_ratio", ratios["difference"])
    report("common_ratio", ratios["common"])
    report("ripple_pp_mv", whole * 1e3)
    report("ripple_carrier_pp_mv", pp_fast * 1e3)
    report("cpu_s", cpu)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist):
        print("error: give a run folder, a model header and a cell netlist (or run under signoff)", file=sys.stderr)
        return 1
    try:
        run(args.folder, args.header, args.netlist)
    except (CheckError, noise.NoiseError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet figures

Generates the project's datasheet figures in doc/ from signoff run folders under build/signoff/.
"""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, noise, noisecheck, stimulus, waveform

ROOT = Path(__file__).resolve().parents[1]
NOISE_RUN = ROOT / "build/signoff/ronask.sim.noise/spec/noise/tt"
CHECK_RUN = ROOT / "build/signoff/noisecheck.sim.noisecheck/spec/noisecheck/tt"
CHAIN_RUN = ROOT / "build/signoff/figures.chain1/spec/chain/tt_amp_mv_100.0_index_pct_1.0"
AMPLITUDE_RUN = ROOT / "build/signoff/figures.chain5/spec/chain"
MODEL_RUN = ROOT / "build/signoff/figures.model/spec/model/tt"
AMPLITUDES_MV = (100, 200, 300, 400)
SIZE = (6.4, 4.0)
DPI = 100


class FigureError(Exception):
    pass


def commit():
    """Short commit of the worktree, marked when the design files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "xschem", "spice", "benches"],
                                 cwd=ROOT).returncode != 0
    except (OSError, subprocess.CalledProcessError) as error:
        raise FigureError(f"cannot read the commit: {error}") from error
    return f"{head} with local changes" if changed else head


def corner_of(folder):
    name = Path(folder).name
    if name not in ("tt", "ss_cold", "ff_hot"):
        raise FigureError(f"{folder} is not a run folder of a corner")
    return name


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def noise_spectrum(folder, png, revision):
    """Density at bp of each part of the estimate, from a noise bench run folder."""
    corner = corner_of(folder)
    frequency, powers = noise.densities(folder)
    parts = [("back end (detector, band-pass, bias, comparator)", powers["back_end"]),
             ("S2D near the carrier", powers["s2d_carrier"]),
             ("S2D near 6 MHz", powers["s2d_third"]),
             ("S2D common part", powers["s2d_common"])]
    whole = sum(power for _, power in parts)
    rms = math.sqrt(noise.integrate(frequency, whole)) * 1e3
    print(f"noise at bp ({corner}): {rms:.3f} mV rms from 1 kHz to 10 MHz")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, np.sqrt(whole) * 1e9, color="black", linewidth=1.4, label=f"total, {rms:.2f} mV rms")
    for label, power in parts:
        share = math.sqrt(noise.integrate(frequency, power)) * 1e3
        axis.loglog(frequency, np.sqrt(power) * 1e9, linewidth=0.9, label=f"{label}, {share:.2f} mV")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(bottom=max(np.sqrt(whole).max() * 1e9 * 1e-4, 1e-3))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("density at bp (nV/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=7)
    axis.set_title(f"Noise density at bp, .noise estimate, schematic, drawn core in the front end, {corner}")
    figure.text(0.01, 0.01, f"noise bench: signoff sim signoff/ronask.toml noise --corner {corner}, commit {revision}. "
                "Integrated from 1 kHz to 10 MHz.", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def carrier_ripple(folder, png, revision):
    """bp over a few carrier cycles and its spectrum, from the noise check's run without sources."""
    corner = corner_of(Path(folder).parent)
    path = os.path.join(folder, "wave.txt")
    time, columns = waveform.read(path, ["v(xdut.bp)"])
    waveform.require_span(time, noisecheck.STOP_S, path)
    whole, fast = noisecheck.ripple(folder)

    grid = np.arange(noisecheck.WINDOW_S[0], noisecheck.WINDOW_S[1], noisecheck.STEP_S)
    bp = np.interp(grid, time, columns["v(xdut.bp)"])
    taper = np.hanning(grid.size)
    amplitude = 2 * np.abs(np.fft.rfft((bp - bp.mean()) * taper)) / taper.sum()
    frequency = np.fft.rfftfreq(grid.size, noisecheck.STEP_S)
    print(f"ripple at bp ({corner}): {fast * 1e3:.3f} mV peak to peak at the carrier, {whole * 1e3:.3f} mV with the drift")

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE)
    start = noisecheck.WINDOW_S[1] - 2.5e-6
    shown = grid >= start
    centre = float(np.mean(bp[shown]))
    upper.plot((grid[shown] - start) * 1e6, (bp[shown] - centre) * 1e3, linewidth=0.9)
    upper.set_xlabel(f"time from {start * 1e6:.1f} us (us)")
    upper.set_ylabel(f"bp - {centre:.4f} V (mV)")
    upper.grid(True, linewidth=0.3)
    band = (frequency > 0) & (frequency <= 10e6)
    lower.semilogy(frequency[band] / 1e6, amplitude[band] * 1e3, linewidth=0.7)
    lower.set_xlim(0, 10)
    lower.set_ylim(bottom=1e-5)
    lower.set_xlabel("frequency (MHz)")
    lower.set_ylabel("amplitude (mV)")
    lower.grid(True, which="both", linewidth=0.3)
    upper.set_title(f"Carrier ripple at bp, steady 100 mV carrier, schematic, {corner}: "
                    f"{fast * 1e3:.2f} mV peak to peak", fontsize=8)
    figure.text(0.01, 0.01, f"noisecheck bench, run without sources: signoff sim signoff/extra/noisecheck.toml "
                f"noisecheck --corner {corner},\ncommit {revision}. Peak to peak of bp less its mean over each carrier period, "
                f"and spectrum, over {noisecheck.WINDOW_S[0] * 1e6:.0f} to {noisecheck.WINDOW_S[1] * 1e6:.0f} us "
                f"({whole * 1e3:.2f} mV with the slow drift).", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def chain_one_percent(folder, png, revision):
    """env, bp and data of the chain at 1% and 100 mV."""
    path = os.path.join(folder, "wave.txt")
    names = ["v(xdut.env)", "v(xdut.bp)", "v(data)"]
    time, columns = waveform.read(path, names)
    waveform.require_span(time, 160e-6, path)
    sequence = stimulus.sequence(stimulus.PATTERN)

    plt = pyplot()
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8))
    for axis, name, label in zip(axes, names, ("env (V)", "bp (V)", "data (V)")):
        axis.plot(time * 1e6, columns[name], linewidth=0.7)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    for k, bit in enumerate(sequence):
        if bit == 0:
            for axis in axes:
                axis.axvspan(k * 10, k * 10 + 10, color="0.92", linewidth=0)
    # zoom env and bp to the decoded part, after the band-pass leaves reset
    settled = time > 45e-6
    for axis, name, margin in ((axes[0], "v(xdut.env)", 1e-3), (axes[1], "v(xdut.bp)", 20e-3)):
        axis.set_ylim(columns[name][settled].min() - margin, columns[name][settled].max() + margin)
    axes[-1].set_xlabel("time (us), shaded bits are 0")
    axes[0].set_title("Chain at 1% index and 100 mV, drawn core extracted, other blocks schematic, tt")
    figure.text(0.01, 0.01, f"chain bench: signoff sim signoff/ronask.toml chain --corner tt --samples 0 --at amp_mv=100 "
                f"--at index_pct=1, commit {revision}", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    print(f"chain at 1%: {len(sequence)} bits plotted")


def step_response(folder, png, revision):
    """bp of the chain and of the model for a 5% dip at 200 mV, from a model bench run folder."""
    corner = corner_of(folder)
    chain_path = os.path.join(folder, "chain", "wave.txt")
    model_path = os.path.join(folder, "chain", "model_wave.txt")
    time, columns = waveform.read(chain_path, ["v(xdut.bp)"])
    grid, model_columns = waveform.read(model_path, ["model_bp"])
    dip, back = 70e-6, 90e-6
    waveform.require_span(time, 110e-6, chain_path)
    waveform.require_span(grid, 110e-6, model_path)
    level = measure.mean(time, columns["v(xdut.bp)"], dip - 4e-6, dip)
    model_level = measure.mean(grid, model_columns["model_bp"], dip - 4e-6, dip)
    shown = (time >= 60e-6) & (time <= 110e-6)
    model_shown = (grid >= 60e-6) & (grid <= 110e-6)
    step, _ = measure.step(time, columns["v(xdut.bp)"], dip, 4e-6, 10e-6)
    model_step, _ = measure.step(grid, model_columns["model_bp"], dip, 4e-6, 10e-6)
    error = 100 * (model_step - step) / step
    print(f"step response ({corner}): chain {step * 1e3:.1f} mV, model {model_step * 1e3:.1f} mV, {error:+.2f}%")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time[shown] * 1e6, (columns["v(xdut.bp)"][shown] - level) * 1e3, linewidth=1.0,
              label=f"transistors, step {step * 1e3:.1f} mV")
    axis.plot(grid[model_shown] * 1e6, (model_columns["model_bp"][model_shown] - model_level) * 1e3, "--", linewidth=1.0,
              label=f"model, step {model_step * 1e3:.1f} mV ({error:+.1f}%)")
    axis.axvspan(dip * 1e6, back * 1e6, color="0.92", linewidth=0)
    axis.set_xlabel("time (us), shaded: envelope 5% down")
    axis.set_ylabel("bp less its level before the dip (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=7)
    axis.set_title(f"Band-pass step for a 5% dip at 200 mV, chain (drawn core extracted) and model, {corner}")
    figure.text(0.01, 0.01, f"model bench: signoff sim signoff/ronask.toml model --corner {corner} --samples 0, "
                f"commit {revision}", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def env_steps(folder, png, revision):
    """env around a 5% dip at each carrier amplitude, and the step against the amplitude."""
    sequence = stimulus.sequence(stimulus.PATTERN)
    dip = 140e-6
    if not (sequence[13] == 1 and sequence[14] == 0 and sequence[15] == 1):
        raise FigureError("the pattern no longer has a lone 0 at 140 us after three 1s")
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    steps = []
    for amplitude in AMPLITUDES_MV:
        path = os.path.join(folder, f"tt_amp_mv_{amplitude}.0_index_pct_5.0", "wave.txt")
        time, columns = waveform.read(path, ["v(xdut.env)"])
        waveform.require_span(time, 160e-6, path)
        step, level = measure.step(time, columns["v(xdut.env)"], dip, 4e-6, 10e-6)
        steps.append(step)
        shown = (time >= dip - 5e-6) & (time <= 160e-6)
        left.plot((time[shown] - dip) * 1e6, (columns["v(xdut.env)"][shown] - level) * 1e3, linewidth=0.8,
                  label=f"{amplitude} mV")
        print(f"env step at {amplitude} mV: {step * 1e3:.3f} mV from {level:.4f} V")
    left.axvspan(0, 10, color="0.92", linewidth=0)
    left.set_xlabel("time from the dip (us)")
    left.set_ylabel("env less its level (mV)")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)
    right.plot(AMPLITUDES_MV, np.abs(steps) * 1e3, "o-")
    right.set_xlabel("carrier amplitude (mV peak)")
    right.set_ylabel("env step for a 5% dip (mV)")
    right.set_ylim(bottom=0)
    right.grid(True, linewidth=0.3)
    figure.suptitle("env for a 5% dip against carrier amplitude, drawn core extracted, tt", fontsize=8)
    figure.text(0.01, 0.01, f"chain bench: signoff sim signoff/ronask.toml chain --corner tt --samples 0 "
                f"--at amp_mv=100,200,300,400 --at index_pct=5, commit {revision}. Lone 0 at 140 us.", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.04, 1, 0.96))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise", default=str(NOISE_RUN), help="noise bench run folder")
    parser.add_argument("--check", default=str(CHECK_RUN), help="noisecheck run folder of one corner")
    parser.add_argument("--chain", default=str(CHAIN_RUN), help="chain run folder at 1% and 100 mV, tt")
    parser.add_argument("--amplitudes", default=str(AMPLITUDE_RUN), help="chain bench folder with the 5% runs at tt")
    parser.add_argument("--model", default=str(MODEL_RUN), help="model bench run folder of one corner")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        revision = commit()
        corner = corner_of(args.noise)
        png = Path(args.out) / f"noise_bp_{corner}.png"
        noise_spectrum(args.noise, png, revision)
        print(f"wrote {png}")
        corner = corner_of(args.check)
        png = Path(args.out) / f"ripple_bp_{corner}.png"
        carrier_ripple(Path(args.check) / "off", png, revision)
        print(f"wrote {png}")
        png = Path(args.out) / "chain_1pct_tt.png"
        chain_one_percent(args.chain, png, revision)
        print(f"wrote {png}")
        corner = corner_of(args.model)
        png = Path(args.out) / f"step_response_{corner}.png"
        step_response(args.model, png, revision)
        print(f"wrote {png}")
        png = Path(args.out) / "env_step_tt.png"
        env_steps(args.amplitudes, png, revision)
        print(f"wrote {png}")
    except (FigureError, noise.NoiseError, noisecheck.CheckError, waveform.WaveformError,
            measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

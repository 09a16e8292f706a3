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

from . import measure, noise, noisecheck, waveform

ROOT = Path(__file__).resolve().parents[1]
NOISE_RUN = ROOT / "build/signoff/ronask.sim.noise/spec/noise/tt"
CHECK_RUN = ROOT / "build/signoff/noisecheck.sim.noisecheck/spec/noisecheck/tt"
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
    frequency, back = noise.density(os.path.join(folder, "back_density.txt"))
    _, transfer = noise.density(os.path.join(folder, "back_transfer.txt"))
    s2d_frequency, outp = noise.density(os.path.join(folder, "s2d_outp.txt"))
    _, outn = noise.density(os.path.join(folder, "s2d_outn.txt"))
    _, total = noise.density(os.path.join(folder, "s2d_sum.txt"))
    baseband, carrier, third = noise.demodulated(s2d_frequency, outp, outn, total, frequency)
    gain = transfer ** 2
    parts = [("back end (detector, band-pass, bias, comparator)", back ** 2),
             ("S2D near the carrier", gain * carrier),
             ("S2D near 6 MHz", gain * third),
             ("S2D common part", gain * baseband)]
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
    axis.set_title(f"Noise density at bp, .noise estimate, schematic, {corner}")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise", default=str(NOISE_RUN), help="noise bench run folder")
    parser.add_argument("--check", default=str(CHECK_RUN), help="noisecheck run folder of one corner")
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
    except (FigureError, noise.NoiseError, noisecheck.CheckError, waveform.WaveformError,
            measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

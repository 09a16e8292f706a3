"""Whole-chain noise at bp from the noise bench's .noise runs"""
import argparse
import math
import os
import re
import sys

import numpy as np

from . import waveform

CARRIER_HZ = 2e6
BAND = (1e3, 10e6)

# The rectifier sums both diode and both clamp currents, so the detector sees the difference of the
# two output currents times a +-1 square wave at the carrier. The square wave's fundamental (4/pi)
# folds each sideband in with (2/pi)^2, and its third harmonic with a ninth of that.
FUNDAMENTAL_WEIGHT = 4 / math.pi ** 2
THIRD_WEIGHT = FUNDAMENTAL_WEIGHT / 9

# The common part of the output currents cancels to within the match of the diode copies against
# the clamp currents. Measured at tt in a transient with the 100 mV carrier present: 100 nA at
# 100 kHz into each rectifier input gave 76.6 nA of common current at the inputs and 0.98 nA at
# 100 kHz in the detector input current (no mismatch).
COMMON_REJECTION = 0.0128

BLOCKS = {"xpeakdet": "detector", "xbpf": "bandpass", "xbias": "bias", "xcomp": "comp"}


class NoiseError(Exception):
    pass


def density(path):
    """Frequency and one noise or transfer column of a wrdata file."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if len(header) != 2:
        raise NoiseError(f"{path} should hold a frequency and one column, not {' '.join(header)}")
    frequency, columns = waveform.read(path, [header[1]])
    value = columns[header[1]]
    if np.any(value < 0) or np.any(frequency <= 0):
        raise NoiseError(f"{path} holds a negative density or frequency")
    if frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise NoiseError(f"{path} covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {BAND[0]:g} to {BAND[1]:g} Hz")
    return frequency, value


def integrate(frequency, power):
    """Integral of a power density over frequency (trapezoidal on the sweep's own points)."""
    return float(np.trapezoid(power, frequency))


def demodulated(frequency, outp, outn, total, at):
    """Detector input current density at the baseband frequencies `at`, in A^2/Hz.

    outp, outn and total are the densities (A/sqrt(Hz)) of the two S2D output currents and of
    their sum on the sweep `frequency`. Returns the common part that the rectifier lets through,
    the band about the carrier and the band about its third harmonic.
    """
    common = total ** 2 / 4
    difference = (2 * (outp ** 2 + outn ** 2) - total ** 2) / 4
    if np.any(difference < -1e-3 * (outp ** 2 + outn ** 2)):
        raise NoiseError("the sum of the output currents is noisier than two uncorrelated outputs")
    difference = np.clip(difference, 0, None)

    def at_frequency(power, points):
        if np.any(points < frequency[0]) or np.any(points > frequency[-1]):
            raise NoiseError(f"the S2D sweep does not reach {points.min():g} to {points.max():g} Hz")
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(power + 1e-60)))

    baseband = COMMON_REJECTION ** 2 * at_frequency(common, at)
    carrier = FUNDAMENTAL_WEIGHT * (at_frequency(difference, CARRIER_HZ + at)
                                    + at_frequency(difference, np.clip(np.abs(CARRIER_HZ - at), frequency[0], None)))
    third = THIRD_WEIGHT * (at_frequency(difference, 3 * CARRIER_HZ + at)
                            + at_frequency(difference, np.clip(np.abs(3 * CARRIER_HZ - at), frequency[0], None)))
    return baseband, carrier, third


def device_shares(path):
    """Integrated output noise of each back-end block in V^2, from ngspice's noise2 print."""
    shares = {name: 0.0 for name in BLOCKS.values()}
    total = None
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    for line in lines:
        match = re.match(r"\s*onoise_total(\S*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise NoiseError(f"{path} holds {line.strip()}")
        if name == "":
            total = value
            continue
        # one line for each device, then one for each of its generators
        device = re.fullmatch(r"(?:\.m|_r)\.(x[^.]+)\.[^.]+(?:\.msky130_fd_pr__[np]fet_01v8|\.rbody)?", name)
        if device and device.group(1) in BLOCKS:
            shares[BLOCKS[device.group(1)]] += value ** 2
    if total is None:
        raise NoiseError(f"{path} has no onoise_total")
    return shares, total ** 2


def densities(folder):
    """Power densities at bp (V^2/Hz) of the back end and of each S2D part, on the back-end sweep."""
    frequency, back = density(os.path.join(folder, "back_density.txt"))
    transfer_frequency, transfer = density(os.path.join(folder, "back_transfer.txt"))
    if not np.allclose(transfer_frequency, frequency, rtol=1e-6):
        raise NoiseError("the back-end density and transfer are on different sweeps")
    s2d_frequency, outp = density(os.path.join(folder, "s2d_outp.txt"))
    others = []
    for name in ("s2d_outn.txt", "s2d_sum.txt"):
        other, value = density(os.path.join(folder, name))
        if not np.allclose(other, s2d_frequency, rtol=1e-6):
            raise NoiseError(f"{name} is on another sweep than s2d_outp.txt")
        others.append(value)
    outn, total = others

    baseband, carrier, third = demodulated(s2d_frequency, outp, outn, total, frequency)
    gain = transfer ** 2
    return frequency, {"back_end": back ** 2, "s2d_common": gain * baseband,
                       "s2d_carrier": gain * carrier, "s2d_third": gain * third}


def estimate(folder):
    frequency, powers = densities(folder)
    figures = {name: integrate(frequency, power) for name, power in powers.items()}
    shares, device_total = device_shares(os.path.join(folder, "back_devices.txt"))
    if abs(device_total - figures["back_end"]) > 0.05 * figures["back_end"]:
        raise NoiseError(f"back-end total {math.sqrt(device_total) * 1e3:.3f} mV from ngspice against "
                         f"{math.sqrt(figures['back_end']) * 1e3:.3f} mV from its density")
    return figures, shares


def report(name, power):
    print(f"{name} = {math.sqrt(power) * 1e3:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures, shares = estimate(args.folder)
    except (NoiseError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("integrated from 1 kHz to 10 MHz at bp, mV rms")
    for name, power in shares.items():
        print(f"  {name:10s} {math.sqrt(power) * 1e3:7.3f}")
    for name, power in figures.items():
        print(f"  {name:10s} {math.sqrt(power) * 1e3:7.3f}")
    for name, power in shares.items():
        report(f"{name}_mv", power)
    for name in ("s2d_carrier", "s2d_third", "s2d_common"):
        report(f"{name}_mv", figures[name])
    report("bp_noise_mv", sum(figures.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

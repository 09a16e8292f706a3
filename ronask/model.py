"""Behavioural model of the receiver"""
from dataclasses import dataclass

import numpy as np
from scipy import signal

from . import stimulus


class ModelError(Exception):
    pass


def uniform_time(end, step):
    """Sample instants from 0 to end inclusive, `step` apart."""
    count = int(round(end / step))
    if count < 2 or not np.isclose(count * step, end, rtol=1e-9, atol=0):
        raise ModelError(f"{end:g} s is not a whole number of {step:g} s steps")
    return np.arange(count + 1) * step


def lowpass(value, step, corner_hz):
    """First-order low-pass, exact for a signal that is linear between samples, from rest."""
    if np.isinf(corner_hz):
        return np.array(value, dtype=float)
    tau = 1 / (2 * np.pi * corner_hz)
    decay = np.exp(-step / tau)
    carry = tau / step * (1 - decay)
    numerator, denominator = [1 - carry, carry - decay], [1, -decay]
    start = signal.lfilter_zi(numerator, denominator) * value[0]
    out, _ = signal.lfilter(numerator, denominator, value, zi=start)
    return out


def highpass(value, step, corner_hz):
    """First-order high-pass, s tau / (1 + s tau), from rest."""
    return value - lowpass(value, step, corner_hz)


@dataclass
class Rectifier:
    """Peak of the full-wave rectified current: the standing current plus gain times amplitude."""
    gain: float       # A per V of carrier amplitude
    standing: float   # A

    def peak(self, amplitude):
        current = self.standing + self.gain * np.asarray(amplitude, dtype=float)
        if np.any(current <= 0):
            raise ModelError("the rectified peak current is not positive")
        return current


@dataclass
class Detector:
    """Log-domain peak detector, as env about its level at the first sample.

    env holds slope ln(I / I0) of the peak current I, seen `delay` late because the detector
    refreshes only at the carrier peaks. It attacks a higher peak with the first-order time
    constant `attack`, and releases at slope / release volts per second, which is the held
    current decaying with the time constant `release`. Within slope settle / release of the
    new peak the release ends with the time constant `settle`, where the charge device starts
    to conduct again. Without `settle` the release runs straight to the peak.
    """
    slope: float      # V per neper of peak current
    attack: float     # s
    release: float    # s
    delay: float = 0.0  # s
    settle: float = None  # s

    def step(self, ratio):
        """Settled env step for a peak current that moves by `ratio`."""
        return self.slope * np.log(ratio)

    def run(self, time, current):
        current = np.interp(time - self.delay, time, np.asarray(current, dtype=float))
        target = self.slope * np.log(current / current[0])
        held = np.empty_like(target)
        level = target[0]
        held[0] = level
        for k in range(1, len(time)):
            dt = time[k] - time[k - 1]
            excess = level - target[k]
            if excess <= 0:
                excess *= np.exp(-dt / self.attack)
            else:
                # falls at the release rate or settles exponentially, whichever is slower
                slewed = excess - self.slope * dt / self.release
                settled = 0.0 if self.settle is None else excess * np.exp(-dt / self.settle)
                excess = max(slewed, settled)
            level = target[k] + excess
            held[k] = level
        return held


@dataclass
class Bandpass:
    """Inverting band-pass: loop gain and high-pass corner, low-pass pole, then the ripple RC.

    The high-pass element is a pseudo-resistor, which conducts more on a large swing, so the
    gain and the high-pass corner may differ between an excursion of bp above its quiescent
    level (`up`, after env falls) and below it (`down`, after env rises).
    """
    gain_up: float          # V/V
    gain_down: float        # V/V
    highpass_up: float      # Hz
    highpass_down: float    # Hz
    lowpass: float          # Hz
    ripple: float           # Hz

    @classmethod
    def linear(cls, gain, highpass, lowpass, ripple):
        return cls(gain, gain, highpass, highpass, lowpass, ripple)

    def transfer(self, frequency):
        """Small-signal response of a linear band-pass (gain_up and highpass_up)."""
        s = 1j * np.asarray(frequency, dtype=float)
        corner = self.highpass_up
        loop = -self.gain_up * (s / corner) / (1 + s / corner) / (1 + s / self.lowpass)
        return loop / (1 + s / self.ripple)

    def run(self, time, env):
        step = time[1] - time[0]
        if not np.allclose(np.diff(time), step, rtol=1e-6):
            raise ModelError("the band-pass needs evenly spaced samples")
        change = np.diff(np.asarray(env, dtype=float), prepend=env[0])
        decay_up = np.exp(-2 * np.pi * self.highpass_up * step)
        decay_down = np.exp(-2 * np.pi * self.highpass_down * step)

        # High-pass loop: each env change adds -gain times itself, and the excursion then decays.
        # The polarity is that of the excursion, not of the change, so the carrier ripple on env
        # is not rectified.
        mean_gain = (self.gain_up + self.gain_down) / 2
        excursion = np.empty(len(change))
        level = 0.0
        for k, delta in enumerate(change):
            up = level - mean_gain * delta > 0
            level -= (self.gain_up if up else self.gain_down) * delta
            level *= decay_up if up else decay_down
            excursion[k] = level

        return lowpass(lowpass(excursion, step, self.lowpass), step, self.ripple)


@dataclass
class Comparator:
    """Hysteresis slicer on bp about its quiescent level; data is high while bp is low."""
    rise: float   # V, data rises when bp falls below this
    fall: float   # V, data falls when bp rises above this

    def __post_init__(self):
        if not self.rise < self.fall:
            raise ModelError(f"trip levels {self.rise:g} and {self.fall:g} V leave no hysteresis")

    @property
    def centre(self):
        return (self.rise + self.fall) / 2

    @property
    def hysteresis(self):
        return self.fall - self.rise

    def run(self, bp, vdd, high=False):
        data = np.empty(len(bp))
        state = high
        for k, value in enumerate(bp):
            if value < self.rise:
                state = True
            elif value > self.fall:
                state = False
            data[k] = vdd if state else 0.0
        return data


def noise_samples(frequency, density, count, step, seed):
    """Seeded samples whose one-sided spectrum is `density` (V/sqrt(Hz)), zero outside its sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ModelError("the noise density needs a rising sweep of non-negative values")
    if frequency[-1] > 0.5 / step * (1 + 1e-9):
        raise ModelError(f"a {step:g} s step cannot carry noise up to {frequency[-1]:g} Hz")
    white = np.random.default_rng(seed).standard_normal(count)
    bins = np.fft.rfftfreq(count, step)
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    shape = np.zeros(len(bins))
    shape[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(density + 1e-30)))
    # Unit white noise has a one-sided density of 2 step, so this scale gives `density`
    return np.fft.irfft(np.fft.rfft(white) * shape * np.sqrt(0.5 / step), count)


def rms(frequency, density):
    """Root of the integrated power of a one-sided density."""
    return float(np.sqrt(np.trapezoid(np.asarray(density) ** 2, frequency)))


@dataclass
class Chain:
    rectifier: Rectifier
    detector: Detector
    bandpass: Bandpass
    comparator: Comparator
    noise: tuple = None   # (frequency, density at bp)

    def run(self, time, amplitude, vdd, seed=None):
        current = self.rectifier.peak(amplitude)
        env = self.detector.run(time, current)
        bp = self.bandpass.run(time, env)
        if seed is not None:
            if self.noise is None:
                raise ModelError("a seed was given but the model has no noise density")
            bp = bp + noise_samples(*self.noise, len(time), time[1] - time[0], seed)
        data = self.comparator.run(bp, vdd)
        return {"current": current, "env": env, "bp": bp, "data": data}

    def run_bits(self, bits, amplitude, index, vdd, step, seed=None):
        """Model waveforms over a bit sequence at one carrier amplitude and index."""
        time = uniform_time(len(bits) * stimulus.BIT_S, step)
        envelope = stimulus.envelope(bits, amplitude, index, time)
        return time, self.run(time, envelope, vdd, seed)

"""Synthetic waveforms with known answers"""
import numpy as np

from ronask import stimulus


def data_wave(bits, vdd=1.8, delay=1.5e-6, step=50e-9, end=None, invert=False):
    """data as an ideal slicer would give it, each bit delayed by `delay`."""
    end = len(bits) * stimulus.BIT_S if end is None else end
    time = np.arange(0, end + step / 2, step)
    index = np.clip(((time - delay) // stimulus.BIT_S).astype(int), 0, len(bits) - 1)
    level = np.array(bits)[index].astype(float)
    level[time < delay] = 0.0
    if invert:
        level = 1 - level
    return time, level * vdd


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def triangle(time, centre, amplitude, period, phase=0.0):
    """Triangle wave about centre, at its peak where (time / period + phase) is a whole number."""
    share = (time / period + phase) % 1
    return centre + amplitude * (4 * np.abs(share - 0.5) - 1)


def comparator(signal, upper, lower, vdd=1.8):
    """Ideal hysteresis comparator, high above upper, low below lower, starting low."""
    out, state = [], 0
    for v in signal:
        state = 1 if v > upper else 0 if v < lower else state
        out.append(state * vdd)
    return np.array(out)


def two_pole(f, dc, p1, p2):
    s = 2j * np.pi * f
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))

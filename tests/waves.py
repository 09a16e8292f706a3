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

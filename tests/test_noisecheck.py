import math

import numpy as np
import pytest

from ronask import noisecheck
from waves import write

STEP = 5e-9
COUNT = 1 << 16


def flat(grid, level, band):
    return np.where((grid >= band[0]) & (grid <= band[1]), level, 0.0)


def density_at(series, step, centre, width=200e3):
    """One-sided density of a series about centre, from its periodogram."""
    spectrum = np.abs(np.fft.rfft(series)) ** 2 * 2 * step / series.size
    grid = np.fft.rfftfreq(series.size, step)
    return float(np.mean(spectrum[np.abs(grid - centre) < width / 2]))


def test_series_carries_its_density():
    print("flat 4 pA/sqrt(Hz) from 1 to 10 MHz")
    grid = np.fft.rfftfreq(COUNT, STEP)
    power = flat(grid, (4e-12) ** 2, (1e6, 10e6))
    series = noisecheck.synthesize(power, COUNT, STEP, seed=5)
    assert np.std(series) == pytest.approx(4e-12 * math.sqrt(9e6), rel=0.05)
    assert density_at(series, STEP, 2e6) == pytest.approx((4e-12) ** 2, rel=0.2)
    assert density_at(series, STEP, 500e3) < 1e-3 * (4e-12) ** 2
    again = noisecheck.synthesize(power, COUNT, STEP, seed=5)
    assert np.array_equal(series, again)


def test_linear_interpolation_keeps_the_density_at_6_mhz():
    print("series read back with linear interpolation, as filesource does")
    step = 20e-9
    grid = np.fft.rfftfreq(COUNT, step)
    power = flat(grid, 1.0, (5e6, 7e6))
    series = noisecheck.synthesize(power, COUNT, step, seed=7)
    time = np.arange(COUNT) * step
    fine = np.arange(0, time[-1], step / 4)
    read = np.interp(fine, time, series)
    assert density_at(read, step / 4, 6e6, width=1e6) == pytest.approx(1.0, rel=0.1)


def test_negative_density_fails():
    grid = np.fft.rfftfreq(COUNT, STEP)
    with pytest.raises(noisecheck.CheckError):
        noisecheck.synthesize(np.full_like(grid, -1.0), COUNT, STEP, seed=1)


def test_short_sweep_fails():
    frequency = np.logspace(3, 7, 50)
    with pytest.raises(noisecheck.CheckError):
        noisecheck.on_grid(frequency, np.ones_like(frequency), np.linspace(0, 20e6, 100), (1e3, 19.9e6))


def test_independent_samples_of_a_flat_band():
    print("flat band of 200 kHz over 400 us gives 2 B T samples")
    frequency = np.linspace(0, 1e6, 10001)
    power = flat(frequency, 1.0, (100e3, 300e3))
    assert noisecheck.effective_samples(frequency, power, 400e-6) == pytest.approx(160, rel=0.01)


@pytest.mark.parametrize("amplitude", [2e-3, 5e-3])
def test_tone_amplitude(amplitude):
    time = np.arange(0, 400e-6, STEP)
    value = amplitude * np.sin(2 * np.pi * 75e3 * time + 0.3) + 1e-3 * np.sin(2 * np.pi * 125e3 * time)
    assert noisecheck.tone_amplitude(time, value, 75e3) == pytest.approx(amplitude, rel=1e-3)


def wave(folder, bp, end=noisecheck.STOP_S, data=None):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, end + STEP / 2, 10e-9)
    values = bp(time)
    data = np.full_like(time, 1.8) if data is None else data(time)
    write(folder / "wave.txt", ["time", "v(xdut.bp)", "v(data)", "v(vdd)"],
          [time, values, data, np.full_like(time, 1.8)])


def test_noise_is_taken_against_the_run_without_sources(tmp_path):
    print("bp with a 1 mV ripple and a 3 mV rms tone on, the ripple alone off")
    def ripple(t):
        return 0.9 + 1e-3 * np.sin(2 * np.pi * 4e6 * t)
    def noisy(t):
        return ripple(t) + 3e-3 * math.sqrt(2) * np.sin(2 * np.pi * 100e3 * t)
    def toggling(t):
        return np.where(np.sin(2 * np.pi * 10e3 * t) > 0, 1.8, 0.0)
    wave(tmp_path / "off", ripple)
    wave(tmp_path / "on", noisy, data=toggling)
    rms, offset, blocks, toggles = noisecheck.measure_noise(tmp_path / "on", tmp_path / "off")
    assert rms == pytest.approx(3e-3, rel=0.01)
    assert abs(offset) < 1e-5
    assert len(blocks) == noisecheck.BLOCKS
    assert toggles == 8


def test_short_run_fails(tmp_path):
    wave(tmp_path / "off", lambda t: 0.9 + 0 * t)
    wave(tmp_path / "on", lambda t: 0.9 + 0 * t, end=300e-6)
    with pytest.raises(noisecheck.waveform.WaveformError):
        noisecheck.measure_noise(tmp_path / "on", tmp_path / "off")


def test_detector_density_sums_its_devices_only(tmp_path):
    print("two detector devices, a generator line of one and a band-pass device")
    frequency = np.logspace(3, 7, 11)
    names = ["frequency", "onoise.m.xpeakdet.xmlog.msky130_fd_pr__nfet_01v8",
             "onoise.m.xpeakdet.xmlog.msky130_fd_pr__nfet_01v8.id",
             "onoise_r.xpeakdet.xrref.rbody", "onoise.m.xbpf.xm1.msky130_fd_pr__nfet_01v8"]
    write(tmp_path / "device_density.txt", names,
          [frequency, np.full(11, 3e-9), np.full(11, 3e-9), np.full(11, 4e-9), np.full(11, 50e-9)])
    _, density = noisecheck.detector_density(tmp_path)
    assert density == pytest.approx(np.full(11, 5e-9))


def test_missing_detector_fails(tmp_path):
    frequency = np.logspace(3, 7, 11)
    write(tmp_path / "device_density.txt", ["frequency", "onoise.m.xbpf.xm1.msky130_fd_pr__nfet_01v8"],
          [frequency, np.full(11, 5e-9)])
    with pytest.raises(noisecheck.CheckError):
        noisecheck.detector_density(tmp_path)


def test_main_without_a_model_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noisecheck.main([str(tmp_path)]) != 0


def test_noise_figure_is_small_and_names_its_corner(tmp_path):
    from ronask import figures
    from test_noise import noise_folder
    print("noise spectrum figure from flat densities in a folder named tt")
    (tmp_path / "tt").mkdir()
    folder = noise_folder(tmp_path / "tt")
    png = tmp_path / "noise.png"
    figures.noise_spectrum(folder, png, "0000000")
    assert 0 < png.stat().st_size < 100_000
    with pytest.raises(figures.FigureError):
        figures.corner_of(tmp_path)

import numpy as np
import pytest

from ronask import bits, model, stimulus, waveform

N_UT = 1.3 * 0.02585
STEP = 10e-9


def test_bandpass_step_matches_its_closed_form():
    print("first-order band-pass against its closed-form step")
    gain, highpass, lowpass = 200.0, 30e3, 300e3
    time = model.uniform_time(60e-6, STEP)
    env = np.where(time >= 10e-6, 1e-3, 0.0)
    bp = model.Bandpass.linear(gain, highpass, lowpass, np.inf).run(time, env)

    # the model takes the env between samples as a ramp, which centres the step half a sample early
    high, low = 2 * np.pi * highpass, 2 * np.pi * lowpass
    t = time[time > 10e-6] - 10e-6 + STEP / 2
    expected = -gain * 1e-3 * low / (low - high) * (np.exp(-high * t) - np.exp(-low * t))
    assert np.max(np.abs(bp[time > 10e-6] - expected)) < 0.01 * np.max(np.abs(expected))
    assert bp[np.argmax(np.abs(bp))] < 0


def test_bandpass_without_low_pass_decays_at_its_high_pass_corner():
    time = model.uniform_time(40e-6, STEP)
    env = np.where(time >= 10e-6, -1e-3, 0.0)
    bp = model.Bandpass.linear(100.0, 20e3, np.inf, np.inf).run(time, env)
    tau = 1 / (2 * np.pi * 20e3)
    assert np.interp(10e-6 + STEP, time, bp) == pytest.approx(0.1, rel=0.01)
    assert np.interp(10e-6 + tau, time, bp) == pytest.approx(0.1 / np.e, rel=0.01)


def test_bandpass_polarities_take_their_own_gain_and_corner():
    time = model.uniform_time(80e-6, STEP)
    env = np.where((time >= 10e-6) & (time < 50e-6), -1e-3, 0.0)
    bp = model.Bandpass(gain_up=100.0, gain_down=300.0, highpass_up=20e3, highpass_down=60e3,
                        lowpass=np.inf, ripple=np.inf).run(time, env)
    assert np.max(bp) == pytest.approx(0.1, rel=0.01)
    assert np.min(bp) == pytest.approx(-0.3 + 0.1 * np.exp(-2 * np.pi * 20e3 * 40e-6), rel=0.01)


def test_small_signal_transfer_peaks_at_the_gain():
    bandpass = model.Bandpass.linear(200.0, 10e3, 1e6, np.inf)
    assert abs(bandpass.transfer(1e5)) == pytest.approx(200, rel=0.02)
    assert np.angle(bandpass.transfer(1e5)) == pytest.approx(np.pi, abs=0.15)


@pytest.mark.parametrize("index", [0.01, 0.05])
def test_log_detector_step_is_n_ut_log_of_the_dip(index):
    print(f"log detector step at {index * 100:g}% against n UT ln(1/(1 - m))")
    rectifier = model.Rectifier(gain=50e-6, standing=0.0)
    detector = model.Detector(slope=N_UT, attack=0.3e-6, release=50e-6)
    time = model.uniform_time(40e-6, STEP)
    envelope = np.where(time < 5e-6, 0.1, 0.1 * (1 - index))
    env = detector.run(time, rectifier.peak(envelope))
    assert env[-1] == pytest.approx(-N_UT * np.log(1 / (1 - index)), rel=1e-3)
    assert detector.step(1 / (1 - index)) == pytest.approx(N_UT * np.log(1 / (1 - index)), rel=1e-9)


def test_standing_current_dilutes_the_step():
    rectifier = model.Rectifier(gain=50e-6, standing=0.5e-6)
    ratio = rectifier.peak(0.1) / rectifier.peak(0.095)
    assert np.log(ratio) == pytest.approx(np.log(5.5 / 5.25), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.Rectifier(gain=-50e-6, standing=0.0).peak(0.1)


def test_detector_releases_at_slope_over_release_and_attacks_with_its_time_constant():
    detector = model.Detector(slope=0.04, attack=0.5e-6, release=50e-6)
    time = model.uniform_time(60e-6, STEP)
    current = np.where((time >= 10e-6) & (time < 30e-6), 5e-6 * 0.9, 5e-6)
    env = detector.run(time, current)
    rate = (np.interp(11e-6, time, env) - np.interp(12e-6, time, env)) / 1e-6
    assert rate == pytest.approx(0.04 / 50e-6, rel=1e-3)
    assert np.interp(29e-6, time, env) == pytest.approx(0.04 * np.log(0.9), rel=1e-6)
    gap = -0.04 * np.log(0.9)
    assert -np.interp(30.5e-6, time, env) == pytest.approx(gap * np.exp(-1), rel=0.02)


def test_detector_delay_shifts_the_release():
    time = model.uniform_time(30e-6, STEP)
    current = np.where(time >= 10e-6, 4e-6, 5e-6)
    early = model.Detector(0.04, 0.5e-6, 50e-6).run(time, current)
    late = model.Detector(0.04, 0.5e-6, 50e-6, delay=0.4e-6).run(time, current)
    assert np.interp(12e-6, time, early) == pytest.approx(np.interp(12.4e-6, time, late), abs=1e-7)


def test_comparator_holds_between_its_trip_levels():
    comparator = model.Comparator(rise=-0.02, fall=0.015)
    bp = np.array([0.0, -0.01, -0.021, -0.01, 0.0, 0.014, 0.016, 0.0, -0.019])
    data = comparator.run(bp, 1.8)
    assert list(data) == [0, 0, 1.8, 1.8, 1.8, 1.8, 0, 0, 0]
    assert comparator.hysteresis == pytest.approx(0.035)
    with pytest.raises(model.ModelError):
        model.Comparator(rise=0.015, fall=-0.02)


def test_noise_samples_carry_the_density():
    frequency = np.logspace(3, 7, 201)
    density = np.where(frequency < 1e5, 20e-9, 5e-9)
    first = model.noise_samples(frequency, density, 200000, 50e-9, seed=7)
    again = model.noise_samples(frequency, density, 200000, 50e-9, seed=7)
    other = model.noise_samples(frequency, density, 200000, 50e-9, seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first) == pytest.approx(model.rms(frequency, density), rel=0.03)
    with pytest.raises(model.ModelError):
        model.noise_samples(frequency, density, 1000, 100e-9, seed=1)


def chain(noise=None):
    return model.Chain(model.Rectifier(42e-6, 0.43e-6),
                       model.Detector(0.043, 0.45e-6, 100e-6, 0.45e-6),
                       model.Bandpass(240.0, 250.0, 53e3, 90e3, 350e3, 300e3),
                       model.Comparator(-0.023, 0.016), noise)


def test_model_prbs_without_noise_is_error_free():
    print("model over the 1023-bit PRBS at 100 mV, 2%, without noise")
    sequence = stimulus.sequence(stimulus.prbs10())
    time, waves = chain().run_bits(sequence, 0.1, 0.02, 1.8, 50e-9)
    result = bits.count_whole(time, waves["data"], 1.8, sequence, len(stimulus.PREAMBLE))
    assert result.errors == 0
    assert np.max(waves["bp"]) > 0.05


def test_model_waveform_with_known_errors_is_counted_exactly():
    sequence = stimulus.sequence(stimulus.prbs10(200))
    time, waves = chain().run_bits(sequence, 0.1, 0.02, 1.8, 50e-9)
    data = waves["data"]
    for k in (40, 41, 120):
        inside = (time >= k * 10e-6 + 3e-6) & (time < k * 10e-6 + 9e-6)
        data[inside] = 1.8 - data[inside]
    # two adjacent wrong bits are two errors, an isolated one is one
    assert bits.count_whole(time, data, 1.8, sequence, len(stimulus.PREAMBLE)).errors == 3


def test_model_waveform_with_inverted_polarity_fails_every_bit():
    sequence = stimulus.sequence(stimulus.prbs10(100))
    time, waves = chain().run_bits(sequence, 0.1, 0.02, 1.8, 50e-9)
    result = bits.count_whole(time, 1.8 - waves["data"], 1.8, sequence, len(stimulus.PREAMBLE))
    assert result.errors == 100


def test_truncated_model_waveform_fails():
    sequence = stimulus.sequence(stimulus.prbs10(100))
    time, waves = chain().run_bits(sequence, 0.1, 0.02, 1.8, 50e-9)
    keep = time < 0.8 * time[-1]
    with pytest.raises(waveform.WaveformError):
        bits.count_whole(time[keep], waves["data"][keep], 1.8, sequence, len(stimulus.PREAMBLE))


def test_seeded_noise_toggles_a_narrow_slicer():
    sequence = stimulus.sequence(stimulus.prbs10(100))
    frequency = np.logspace(3, 7, 101)
    noisy = chain((frequency, np.full(len(frequency), 2e-6)))
    noisy.comparator = model.Comparator(-0.004, 0.004)
    time, waves = noisy.run_bits(sequence, 0.1, 0.02, 1.8, 50e-9, seed=3)
    assert bits.count_whole(time, waves["data"], 1.8, sequence, len(stimulus.PREAMBLE)).errors > 10
    with pytest.raises(model.ModelError):
        chain().run_bits(sequence, 0.1, 0.02, 1.8, 50e-9, seed=3)

import numpy as np
import pytest

from ronask import bits, stimulus, waveform
from waves import data_wave, write

SEQUENCE = stimulus.sequence(stimulus.PATTERN)
FIRST = len(stimulus.PREAMBLE)


def count(time, data, vdd=1.8):
    return bits.count(time, data, vdd, SEQUENCE, FIRST)


def test_clean_pattern_has_no_errors():
    print("counting a clean pattern")
    time, data = data_wave(SEQUENCE)
    result = count(time, data)
    assert result.errors == 0
    assert result.first_good_us == 0.0


def test_injected_bit_errors_are_counted_exactly():
    time, data = data_wave(SEQUENCE)
    for k in (8, 12):
        inside = (time >= k * 10e-6 + 2e-6) & (time < (k + 1) * 10e-6 + 1e-6)
        data[inside] = 1.8 - data[inside]
    assert count(time, data).errors == 2


def test_glitch_between_decisions_counts_each_edge():
    time, data = data_wave(SEQUENCE)
    glitch = (time > 92e-6) & (time < 93e-6)
    data[glitch] = 1.8
    assert SEQUENCE[9] == 0
    assert count(time, data).errors == 2


def test_inverted_polarity_fails_every_bit():
    time, data = data_wave(SEQUENCE, invert=True)
    assert count(time, data).errors == 10


def test_mid_rail_decision_is_an_error():
    time, data = data_wave(SEQUENCE)
    data[(time > 96e-6) & (time < 98e-6)] = 0.9
    assert count(time, data).errors == 1


def test_missing_decisions_are_errors():
    time, data = data_wave(SEQUENCE, end=120e-6)
    assert count(time, data).errors == 4


def test_first_good_is_the_earliest_bit_after_which_all_are_right():
    time, data = data_wave(SEQUENCE, delay=1.5e-6)
    data[(time > 20e-6) & (time < 50e-6)] = 0.0
    result = count(time, data)
    assert SEQUENCE[3] == 1 and SEQUENCE[4] == 0
    assert result.first_good_us == 40.0
    assert result.errors == 0


def test_supply_sets_the_decision_levels():
    time, data = data_wave(SEQUENCE, vdd=1.7)
    assert count(time, data, vdd=1.7).errors == 0
    assert count(time, data, vdd=1.9).errors == 5


PRBS = stimulus.sequence(stimulus.prbs10(60))


def wrdata_count(tmp_path, time, data, vdd=1.8):
    write(tmp_path / "wave.txt", ["time", "v(data)", "v(vdd)"], [time, data, np.full_like(time, vdd)])
    time, columns = waveform.read(tmp_path / "wave.txt", ["v(data)", "v(vdd)"])
    return bits.count_whole(time, columns["v(data)"], float(columns["v(vdd)"][-1]), PRBS, FIRST)


def test_prbs_wrdata_with_known_errors_is_counted_exactly(tmp_path):
    print("counting a PRBS data waveform read back from wrdata")
    time, data = data_wave(PRBS)
    assert wrdata_count(tmp_path, time, data).errors == 0
    for k in (10, 30, 31, 50):
        inside = (time >= k * 10e-6 + 2e-6) & (time < (k + 1) * 10e-6 + 1e-6)
        data[inside] = 1.8 - data[inside]
    assert wrdata_count(tmp_path, time, data).errors == 4


def test_prbs_wrdata_with_inverted_polarity_fails_every_bit(tmp_path):
    time, data = data_wave(PRBS, invert=True)
    assert wrdata_count(tmp_path, time, data).errors == 60


def test_truncated_prbs_wrdata_fails_instead_of_counting(tmp_path):
    time, data = data_wave(PRBS, end=400e-6)
    with pytest.raises(waveform.WaveformError):
        wrdata_count(tmp_path, time, data)
    with pytest.raises(waveform.WaveformError):
        bits.count_whole(time[time > 20e-6], data[time > 20e-6], 1.8, PRBS, FIRST)

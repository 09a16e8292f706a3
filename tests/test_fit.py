import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ronask import fit, model, stimulus, waveform
from waves import comparator, triangle, write

AMPLITUDE, INDEX = fit.STEP_CASE
STEP = 5e-9


def block_envelope(time, amplitude=AMPLITUDE, index=INDEX):
    return np.interp(time, [0, fit.BLOCK_DIP, fit.BLOCK_DIP + 0.5e-6, fit.BLOCK_BACK, fit.BLOCK_BACK + 0.5e-6],
                     [amplitude, amplitude, amplitude * (1 - index), amplitude * (1 - index), amplitude])


def detector_folder(tmp_path, detector, rectifier, end=fit.BLOCK_END, shift=0.0):
    time = model.uniform_time(fit.BLOCK_END, STEP)
    envelope = block_envelope(time)
    carrier = np.abs(np.sin(2 * np.pi * stimulus.CARRIER_HZ * time))
    imon = rectifier.standing + rectifier.gain * envelope * carrier
    env = 1.3 + detector.run(time, rectifier.peak(envelope)) + 20e-6 * carrier
    keep = time <= end
    write(tmp_path / "wave.txt", ["time", "i(vimon)", "v(env)", "v(envelope)"],
          [time[keep], imon[keep], env[keep], np.interp(time - shift, time, envelope)[keep]])
    return tmp_path


def test_detector_fit_recovers_known_parameters(tmp_path):
    print("fitting a synthetic detector run with known parameters")
    rectifier = model.Rectifier(45e-6, 0.5e-6)
    detector = model.Detector(0.042, 0.4e-6, 60e-6, 0.4e-6, 0.5e-6)
    got_rectifier, got, level, _ = fit.fit_detector(detector_folder(tmp_path, detector, rectifier), fit.STEP_CASE)
    assert got_rectifier.gain == pytest.approx(45e-6, rel=0.01)
    assert got_rectifier.standing == pytest.approx(0.5e-6, abs=0.01e-6)
    assert got.slope == pytest.approx(0.042, rel=0.02)
    assert got.release == pytest.approx(60e-6, rel=0.05)
    assert got.attack == pytest.approx(0.4e-6, rel=0.1)
    assert got.delay == pytest.approx(0.4e-6, abs=0.05e-6)
    assert level == pytest.approx(1.3, abs=1e-4)


def test_detector_fit_takes_a_given_release_rate(tmp_path):
    rectifier = model.Rectifier(45e-6, 0.5e-6)
    detector = model.Detector(0.042, 0.4e-6, 60e-6, 0.4e-6, 0.5e-6)
    folder = detector_folder(tmp_path, detector, rectifier)
    _, got, _, _ = fit.fit_detector(folder, fit.STEP_CASE, release_rate=0.042 / 60e-6)
    assert got.slope / got.release == pytest.approx(0.042 / 60e-6, rel=1e-6)
    assert got.attack == pytest.approx(0.4e-6, rel=0.1)
    with pytest.raises(fit.FitError):
        fit.fit_detector(folder, fit.STEP_CASE, release_rate=0.042 / 180e-6)


def test_truncated_detector_run_fails(tmp_path):
    rectifier = model.Rectifier(45e-6, 0.5e-6)
    detector = model.Detector(0.042, 0.4e-6, 60e-6, 0.4e-6, 0.5e-6)
    with pytest.raises(waveform.WaveformError):
        fit.fit_detector(detector_folder(tmp_path, detector, rectifier, end=fit.BLOCK_END - 10e-6), fit.STEP_CASE)


def test_detector_run_with_another_envelope_fails(tmp_path):
    rectifier = model.Rectifier(45e-6, 0.5e-6)
    detector = model.Detector(0.042, 0.4e-6, 60e-6, 0.4e-6, 0.5e-6)
    with pytest.raises(fit.FitError):
        fit.fit_detector(detector_folder(tmp_path, detector, rectifier, shift=2e-6), fit.STEP_CASE)


def bandpass_folder(tmp_path, bandpass):
    frequency = np.logspace(2, np.log10(20e6), 400)
    loop = model.Bandpass.linear(bandpass.gain_up, bandpass.highpass_up, bandpass.lowpass, np.inf).transfer(frequency)
    gain = loop / (1 + 1j * frequency / bandpass.ripple)
    write(tmp_path / "ac.txt", ["frequency", "gain", "gain", "loop", "loop"],
          [frequency, gain.real, gain.imag, loop.real, loop.imag])
    time = model.uniform_time(fit.BLOCK_END, 10e-9)
    env = 1.3 - 2e-3 * (block_envelope(time) < AMPLITUDE * (1 - INDEX / 2))
    write(tmp_path / "wave.txt", ["time", "v(bp)", "v(src)"], [time, 0.9 + bandpass.run(time, env), env])
    return tmp_path


def test_bandpass_source_repeats_the_settled_ripple_before_the_hold():
    print("band-pass source from a detector env with a start-up transient")
    time = model.uniform_time(fit.BLOCK_END, STEP)
    ripple = 20e-6 * np.sin(2 * np.pi * stimulus.CARRIER_HZ * time)
    env = 1.3 - 5e-3 * np.exp(-time / 1e-6) + ripple
    pairs = re.findall(r"(-?[0-9.]+)u (-?[0-9.]+)", fit.env_source(time, env))
    source_time = np.array([float(t) * 1e-6 for t, _ in pairs])
    source = np.array([float(v) for _, v in pairs])
    assert source_time[-1] == pytest.approx(fit.BLOCK_END)
    early = source_time < fit.BLOCK_HOLD
    settled = 1.3 + 20e-6 * np.sin(2 * np.pi * stimulus.CARRIER_HZ * source_time)
    assert np.max(np.abs(source[early] - settled[early])) < 1e-6
    assert np.max(np.abs(source[~early] - np.interp(source_time[~early], time, env))) < 1e-8


def test_bandpass_fit_recovers_each_polarity():
    print("fitting a synthetic band-pass with known gains and corners")
    import tempfile
    from pathlib import Path
    known = model.Bandpass(gain_up=250.0, gain_down=220.0, highpass_up=80e3, highpass_down=150e3,
                           lowpass=350e3, ripple=300e3)
    small = model.Bandpass.linear(210.0, 36e3, 350e3, 300e3)
    with tempfile.TemporaryDirectory() as folder:
        folder = bandpass_folder(Path(folder), known)
        got = fit.fit_bandpass(folder, small)
        got_small = fit.fit_small_signal(folder)
    assert got.gain_up == pytest.approx(250, rel=0.02)
    assert got.gain_down == pytest.approx(220, rel=0.02)
    assert got.highpass_up == pytest.approx(80e3, rel=0.03)
    assert got.highpass_down == pytest.approx(150e3, rel=0.03)
    assert got_small.gain_up == pytest.approx(250, rel=0.01)
    assert got_small.highpass_up == pytest.approx(80e3, rel=0.01)
    assert got_small.ripple == pytest.approx(300e3, rel=0.01)


def test_comparator_fit_reads_trip_levels_about_the_quiescent_bp(tmp_path):
    time = np.arange(0, 32.0001e-6, 5e-9)
    bp = np.where(time > 2e-6, triangle(time - 2e-6, 0.9, 0.06, 10e-6, phase=0.75), 0.9)
    data = 1.8 - comparator(bp, 0.915, 0.877)
    write(tmp_path / "wave.txt", ["time", "v(bp)", "v(data)", "v(vdd)"], [time, bp, data, np.full_like(time, 1.8)])
    got = fit.fit_comparator(tmp_path)
    assert got.rise == pytest.approx(-0.023, abs=0.5e-3)
    assert got.fall == pytest.approx(0.015, abs=0.5e-3)


def test_deck_gets_header_cells_and_absolute_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = fit.compose("benches/model/chain.sp", {"amp_mv": 200.0}).splitlines()
    assert text[0].startswith("ronask model fit")
    assert text[1] == f".include {tmp_path / 'header.spice'}"
    assert text[2] == f".include {tmp_path / 'cells.spice'}"
    assert text[3] == ".param amp_mv=200"
    assert f".include {fit.ROOT}/spice/ronask.spice" in text


def test_project_is_found_from_another_folder(tmp_path):
    root = Path(__file__).resolve().parents[1]
    print(f"composing a model deck from {tmp_path}")
    script = "from ronask import fit; print(fit.ROOT); print(fit.compose('benches/model/chain.sp', {}))"
    environment = dict(os.environ, PYTHONPATH=str(root), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == str(root)
    assert f".include {root}/spice/ronask.spice" in lines


def test_failed_simulation_fails_the_bench(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    (tmp_path / "broken.sp").write_text("broken deck\nr1 a 0 1k\nxnothing a b missing_cell\n.control\ntran 1n 10n\n"
                                        "wrdata wave.txt v(a)\n.endc\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(fit.FitError):
        fit.simulate("broken", str(tmp_path / "broken.sp"))


def test_bench_without_its_environment_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert fit.main([]) != 0


def return_step(overshoot, sign=1.0, step=2e-3):
    """env about the return: a step with a damped ring of known overshoot and a carrier ripple."""
    time = model.uniform_time(fit.BLOCK_END, STEP)
    after = np.clip(time - fit.BLOCK_BACK, 0, None)
    shape = np.exp(-after / 2e-6) * np.sin(2 * np.pi * after / 16e-6)
    ring = overshoot * shape / shape.max()
    env = 1.3 + sign * step * np.where(time > fit.BLOCK_BACK, 1 - np.exp(-after / 0.1e-6) + ring, 0)
    ripple = 50e-6 * ((time * stimulus.CARRIER_HZ) % 1 - 0.5)
    return time, env + ripple


@pytest.mark.parametrize("overshoot", [0.08, 0.2])
def test_env_overshoot_of_a_known_ring(overshoot):
    print(f"env overshoot of a return step with a {overshoot:.0%} ring")
    time, env = return_step(overshoot)
    assert fit.env_overshoot_pct(time, env) == pytest.approx(100 * overshoot, rel=0.03)


def test_env_overshoot_of_a_clean_step_is_zero():
    print("env overshoot of a first-order return step")
    time, env = return_step(0.0)
    assert fit.env_overshoot_pct(time, env) == pytest.approx(0, abs=0.3)


def test_env_overshoot_fails_when_env_falls():
    print("env that falls at the return")
    time, env = return_step(0.1, sign=-1.0)
    with pytest.raises(fit.FitError):
        fit.env_overshoot_pct(time, env)

from pathlib import Path

import numpy as np
import pytest

from ronask import post, stimulus
from waves import comparator, data_wave, triangle, two_pole, write

NAMES = ["time", "v(data)", "v(vdd)", "v(xdut.xbias.vr)", "i(vsupply)", "v(patid)", "v(xdut.env)",
         "v(xdut.ready)", "v(xdut.acquire)", "v(xdut.run)"]
SEQUENCE_US = (24, 33, 41)


def start_up(time, start=0.0):
    """Bias reference and ready, acquire and run of one power-up from `start`."""
    since = np.clip(time - start, 0, None)
    vr = 0.1 * (1 - np.exp(-since / 2e-6))
    signals = [np.where(since >= at * 1e-6, 1.8, 0.0) for at in SEQUENCE_US]
    return vr, signals


def chain_folder(tmp_path, key=0, end=160e-6, invert=False):
    bits = stimulus.sequence(stimulus.PATTERNS[key])
    time, data = data_wave(bits, end=end, invert=invert)
    vdd = np.full_like(time, 1.8)
    vr, signals = start_up(time)
    idd = np.full_like(time, -300e-6)
    level = np.array(bits)[np.clip((time // stimulus.BIT_S).astype(int), 0, len(bits) - 1)]
    env = 1.0 + 1.7e-3 * level
    write(tmp_path / "wave.txt", NAMES, [time, data, vdd, vr, idd, np.full_like(time, key), env] + signals)
    return tmp_path


def restart_folder(tmp_path, stuck=False):
    """The restart case: data of an ideal slicer before the outage and from the return, or stuck high after it."""
    before = stimulus.sequence(stimulus.ONES_FIRST)
    after = stimulus.sequence(stimulus.RESTART_PAYLOAD)
    time, first = data_wave(before, end=stimulus.RESTART_END_S)
    _, second = data_wave(after, end=stimulus.RESTART_END_S)
    back = stimulus.RETURN_S
    second = np.interp(time - back, time, second, left=0.0)
    data = np.where(time < stimulus.OUTAGE_S, first, 0.0)
    data = np.where(time >= back, 1.8 if stuck else second, data)
    vdd = np.interp(time, [0, 10e-6, stimulus.OUTAGE_S, stimulus.OUTAGE_S + stimulus.FALL_S, back, back + 10e-6],
                    [0, 1.8, 1.8, 0, 0, 1.8])
    vr_first, first_signals = start_up(time)
    vr_second, second_signals = start_up(time, back)
    on = (time < stimulus.OUTAGE_S) | (time >= back)
    vr = np.where(time < back, vr_first, vr_second) * on
    signals = [np.where(time < back, a, b) * on for a, b in zip(first_signals, second_signals)]
    columns = [time, data, vdd, vr, np.full_like(time, -300e-6), np.full_like(time, stimulus.RESTART),
               np.full_like(time, 1.0)] + signals
    write(tmp_path / "wave.txt", NAMES, columns)
    return tmp_path


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("key", [0, 1])
def test_chain_figures_of_a_clean_run(tmp_path, capsys, key):
    print(f"chain post script on pattern {key}")
    assert post.main(["chain", str(chain_folder(tmp_path, key))]) == 0
    got = figures(capsys.readouterr().out)
    assert got["errors"] == 0
    assert got["first_good_us"] == 0
    assert got["idd_ua"] == pytest.approx(300)
    assert got["bias_settle_us"] == pytest.approx(2 * np.log(100), rel=0.01)
    assert got["env_tail_pct"] == pytest.approx(0, abs=0.01)


def test_chain_gives_the_times_of_the_sequence(tmp_path, capsys):
    assert post.main(["chain", str(chain_folder(tmp_path))]) == 0
    got = figures(capsys.readouterr().out)
    for signal, at in zip(("ready", "acquire", "run"), SEQUENCE_US):
        assert got[f"{signal}_us"] == pytest.approx(at, abs=0.06)


def test_restart_counts_the_payload_after_the_return(tmp_path, capsys):
    print("restart case decoded on both sides of the outage")
    assert post.main(["chain", str(restart_folder(tmp_path))]) == 0
    got = figures(capsys.readouterr().out)
    assert got["errors"] == 0
    assert got["restart_errors"] == 0
    assert got["restart_first_good_us"] == 0
    assert got["restart_bias_settle_us"] == pytest.approx(2 * np.log(100), rel=0.01)
    for signal, at in zip(("ready", "acquire", "run"), SEQUENCE_US):
        assert got[f"restart_{signal}_us"] == pytest.approx(at, abs=0.06)
    assert "env_tail_pct" not in got


def test_restart_stuck_high_after_the_return_counts_every_zero(tmp_path, capsys):
    assert post.main(["chain", str(restart_folder(tmp_path, stuck=True))]) == 0
    got = figures(capsys.readouterr().out)
    assert got["errors"] == 0
    assert got["restart_errors"] == stimulus.RESTART_PAYLOAD.count(0)


def test_restart_run_that_ends_at_the_pattern_end_gives_no_figure(tmp_path, capsys):
    chain_folder(tmp_path, key=0)
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(patid)")
    rows = []
    for line in lines[1:]:
        values = line.split()
        values[column] = f"{float(stimulus.RESTART):.9e}"
        rows.append(" ".join(values))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    assert post.main(["chain", str(tmp_path)]) != 0
    assert "restart_errors" not in figures(capsys.readouterr().out)


def test_chain_inverted_polarity_counts_every_bit(tmp_path, capsys):
    assert post.main(["chain", str(chain_folder(tmp_path, invert=True))]) == 0
    assert figures(capsys.readouterr().out)["errors"] == 10


def test_truncated_chain_run_gives_no_figure(tmp_path, capsys):
    assert post.main(["chain", str(chain_folder(tmp_path, end=100e-6))]) != 0
    assert "errors" not in figures(capsys.readouterr().out)


def test_garbled_chain_waveform_fails(tmp_path, capsys):
    garbled = Path(__file__).parent / "cases" / "garbled_wave.txt"
    (tmp_path / "wave.txt").write_text(garbled.read_text())
    assert post.main(["chain", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_missing_waveform_fails(tmp_path):
    assert post.main(["chain", str(tmp_path)]) != 0
    assert post.main(["slicer", str(tmp_path)]) != 0
    assert post.main(["imbalance", str(tmp_path)]) != 0
    assert post.main(["loops", str(tmp_path)]) != 0


def imbalance_case(tmp_path, bench, end, delay=0.0):
    # The imbalance bench starts its carrier in cosine phase, and 1 ns puts every zero crossing of
    # either phase on a sample.
    time = np.arange(0, end, 1e-9)
    phase = np.pi / 2 if bench == "imbalance" else 0.0
    wave = np.sin(2 * np.pi * 2e6 * (time - delay) + phase)
    current = np.where(wave >= 0, 5.1e-6 * wave, -4.9e-6 * wave)
    write(tmp_path / "wave.txt", ["time", "i(vimon)"], [time, current])
    if bench == "imbalance":
        sense_case(tmp_path, {})
    return post.main([bench, str(tmp_path)])


def test_imbalance_post_reads_the_monitor_current(tmp_path, capsys):
    print("imbalance window after the C_z loop settles")
    assert imbalance_case(tmp_path, "imbalance", 19.625e-6) != 0
    assert imbalance_case(tmp_path, "imbalance", 19.635e-6) == 0
    assert figures(capsys.readouterr().out)["imbalance_pct"] == pytest.approx(4.0, rel=1e-3)


def test_core_imbalance_post_reads_early(tmp_path, capsys):
    assert imbalance_case(tmp_path, "core_imbalance", 3.25e-6) != 0
    assert imbalance_case(tmp_path, "core_imbalance", 3.26e-6) == 0
    assert figures(capsys.readouterr().out)["imbalance_pct"] == pytest.approx(4.0, rel=1e-3)
    print("core window with the notches 80 ns late, as the drawn core gives them")
    assert imbalance_case(tmp_path, "core_imbalance", 3.26e-6, delay=80e-9) == 0
    assert figures(capsys.readouterr().out)["imbalance_pct"] == pytest.approx(4.0, abs=0.2)


def test_imbalance_post_follows_the_notches(tmp_path, capsys):
    print("monitor lagging the carrier by a quarter period")
    assert imbalance_case(tmp_path, "imbalance", 19.635e-6, delay=125e-9) == 0
    assert figures(capsys.readouterr().out)["imbalance_pct"] == pytest.approx(4.0, abs=0.2)


def sense_case(tmp_path, margins, end=19.635e-6, dead=None, drop=None):
    """sense.txt with steady probes, each device 0.3 V above saturation unless margins says otherwise."""
    time = np.arange(0, end, 2e-9)
    names, columns = ["time"], [time]
    for net in post.SENSE_NETS:
        names.append(f"v(v_{net})")
        columns.append(np.zeros_like(time) if net == dead else np.full_like(time, 0.7))
    for device, kind in post.SENSE_PROBES.items():
        sign = -1.0 if kind == "pfet" else 1.0
        for quantity, value in (("vds", 0.5 + margins.get(device, 0.3)), ("vdsat", 0.5)):
            name = post.probe_vector(device, quantity)
            if name != drop:
                names.append(name)
                columns.append(np.full_like(time, sign * value))
    write(tmp_path / "sense.txt", names, columns)
    return post.sense_margin(str(tmp_path))


def test_sense_margin_is_the_smallest_of_any_device(tmp_path, capsys):
    for margins in ({"m21": -0.02, "m61": 0.05}, {"m61": -0.02, "m21": 0.05}, {"m44": -0.02}):
        print(f"sense margins {margins}")
        sense_case(tmp_path, margins)
        assert figures(capsys.readouterr().out)["sense_margin_mv"] == pytest.approx(-20, abs=1e-6)


def test_sense_margin_of_a_pfet_uses_magnitudes(tmp_path, capsys):
    sense_case(tmp_path, {"m28": 0.12, "m21": 0.2})
    assert figures(capsys.readouterr().out)["sense_margin_mv"] == pytest.approx(120, abs=1e-6)


def test_sense_margin_refuses_a_net_missing_from_the_core(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        sense_case(tmp_path, {}, dead="fzb")


def test_sense_margin_fails_without_its_probes(tmp_path):
    with pytest.raises(post.waveform.WaveformError):
        sense_case(tmp_path, {}, drop=post.probe_vector("m46", "vdsat"))
    with pytest.raises(post.waveform.WaveformError):
        sense_case(tmp_path, {}, end=19.5e-6)
    (tmp_path / "sense.txt").unlink()
    with pytest.raises(post.waveform.WaveformError):
        post.sense_margin(str(tmp_path))


def test_imbalance_bench_fails_without_its_sense_probes(tmp_path):
    time = np.arange(0, 19.635e-6, 2e-9)
    write(tmp_path / "wave.txt", ["time", "i(vimon)"], [time, np.cos(2 * np.pi * 2e6 * time)])
    assert post.main(["imbalance", str(tmp_path)]) != 0


def slicer_folder(tmp_path, rise_us=0.3, fall_us=5.0):
    time = np.arange(0, 30.505e-6, 10e-9)
    bp = np.full_like(time, 0.9)
    after = time > 25e-6
    since = time[after] - 25e-6
    bp[after] += 0.04 * np.exp(-since / (fall_us * 1e-6)) * (1 - np.exp(-since / (rise_us * 1e-6)))
    write(tmp_path / "step.txt", ["time", "v(xdut.bp)"], [time, bp])
    time = np.arange(0, 90.005e-6, 10e-9)
    bpt = np.where(time > 60e-6, triangle(time - 60e-6, 0.902, 0.06, 10e-6, phase=0.25), 0.902)
    datat = 1.8 - comparator(bpt, 0.920, 0.888)
    write(tmp_path / "trip.txt", ["time", "v(bpt)", "v(datat)", "v(vddt)"], [time, bpt, datat, np.full_like(time, 1.8)])
    return tmp_path


def test_slicer_post_divides_the_centre_error_by_the_step(tmp_path, capsys):
    print("slicer post script on a known step and trip centre")
    assert post.main(["slicer", str(slicer_folder(tmp_path))]) == 0
    got = figures(capsys.readouterr().out)
    step = got["step_mv"]
    assert 0.03e3 < step < 0.04e3
    assert got["hysteresis_mv"] == pytest.approx(32, abs=0.2)
    assert got["error_pct"] == pytest.approx(100 * 2 / step, rel=0.02)


def test_slicer_step_still_rising_at_the_end_gives_no_figure(tmp_path, capsys):
    print("slicer post script on a step that has not peaked by the end of the run")
    assert post.main(["slicer", str(slicer_folder(tmp_path, rise_us=3.0, fall_us=50.0))]) != 0
    assert "step_mv" not in figures(capsys.readouterr().out)


def test_slicer_without_its_trip_run_fails(tmp_path, capsys):
    print("slicer post script with the step run but no trip run")
    (slicer_folder(tmp_path) / "trip.txt").unlink()
    assert post.main(["slicer", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def loops_case(tmp_path, f, gains):
    names, columns = ["frequency"], [f]
    for loop, gain in gains.items():
        for side, value in (("drv", -gain), ("rcv", np.ones_like(gain))):
            names += [f"v({side}_{loop})"] * 2
            columns += [value.real, value.imag]
    write(tmp_path / "loop_v.txt", names, columns)
    names, columns = ["frequency"], [f]
    for loop in gains:
        names += [f"i(vbreak_{loop})"] * 2
        columns += [np.zeros_like(f), np.zeros_like(f)]
    write(tmp_path / "loop_i.txt", names, columns)
    return post.main(["loops", str(tmp_path)])


def test_loops_post_reports_each_margin(tmp_path, capsys):
    f = np.logspace(0, 9, 400)
    gains = {"replica": two_pole(f, 1e3, 1e3, 1e6),
             "cz": two_pole(f, 1e2, 1e2, 1e5),
             "cm": two_pole(f, 1e2, 1e2, 3e4),
             "bandpass": two_pole(f, 1e3, 1e3, 1e5)}
    assert loops_case(tmp_path, f, gains) == 0
    got = figures(capsys.readouterr().out)
    assert got["pm_replica_deg"] == pytest.approx(51.8, abs=0.5)
    assert got["pm_bandpass_deg"] == pytest.approx(18.0, abs=0.6)
    assert got["pm_cz_deg"] == pytest.approx(84.9, abs=0.5)
    assert got["pm_cm_deg"] == pytest.approx(73.0, abs=0.5)


def test_loops_post_fails_on_a_swapped_input(tmp_path):
    f = np.logspace(0, 9, 400)
    gains = {loop: two_pole(f, 1e3, 1e3, 1e6) for loop in post.LOOPS}
    gains["cz"] = -gains["cz"]
    print("C_z loop with its input swapped")
    assert loops_case(tmp_path, f, gains) != 0


STEP_NAMES = ["v(xs2da.rd)", "v(xs2db.vx)", "v(xs2dd.vcm)", "v(xs2dr.rd)", "v(xs2dr.vx)", "v(xs2dr.vcm)"]


def loopstep_folder(tmp_path, zetas=(0.5, 0.7, 0.9), down_scale=1.0, end=100e-6, down_zetas=None):
    """Stepped copies with second-order responses of known damping, on a carrier ripple that the reference shares."""
    from test_measure import second_order
    time = np.arange(0, end + 1e-9, 5e-9)
    ripple = 2e-4 * np.sin(2 * np.pi * stimulus.CARRIER_HZ * time) ** 2
    levels = (1.42, 1.37, 0.70)
    stepped = []
    for level, zeta, back in zip(levels, zetas, down_zetas or zetas):
        response = second_order(time, 40e-6, zeta, 120e3) - down_scale * second_order(time, 70e-6, back, 120e3)
        stepped.append(level + ripple + 1e-3 * response)
    reference = [level + ripple for level in levels]
    write(tmp_path / "step.txt", ["time"] + STEP_NAMES, [time] + stepped + reference)
    return tmp_path


def test_loopstep_overshoots_of_known_responses(tmp_path, capsys):
    print("loop steps with damping 0.5, 0.7 and 0.9")
    assert post.main(["loopstep", str(loopstep_folder(tmp_path))]) == 0
    got = figures(capsys.readouterr().out)
    for loop, zeta in zip(("replica", "cz", "cm"), (0.5, 0.7, 0.9)):
        expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
        assert got[f"overshoot_{loop}_pct"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("up, down", [(0.5, 0.8), (0.8, 0.5)])
def test_loopstep_takes_the_worse_edge(tmp_path, capsys, up, down):
    print(f"loop steps with damping {up} up and {down} down")
    assert post.main(["loopstep", str(loopstep_folder(tmp_path, zetas=(up,) * 3, down_zetas=(down,) * 3))]) == 0
    got = figures(capsys.readouterr().out)
    assert got["overshoot_cz_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.5 / np.sqrt(0.75)), abs=0.3)


def test_loopstep_fails_when_up_and_down_differ(tmp_path):
    print("loop steps whose return is 20% smaller")
    assert post.main(["loopstep", str(loopstep_folder(tmp_path, down_scale=0.8))]) != 0


def test_loopstep_fails_on_a_truncated_run(tmp_path):
    print("loop steps cut at 90 us")
    assert post.main(["loopstep", str(loopstep_folder(tmp_path, end=90e-6))]) != 0
    assert post.main(["loopstep", str(tmp_path / "missing")]) != 0

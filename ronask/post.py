"""Figures of the benches from the waveforms they write"""
import argparse
import os
import sys

import numpy as np

from . import bits, measure, stimulus, tail, waveform

CHAIN_END = 160e-6
FINAL_WINDOW = (150e-6, 160e-6)
PATTERN_WINDOW = (60e-6, 160e-6)
SEQUENCE = ("ready", "acquire", "run")
CHAIN_NAMES = ["v(data)", "v(vdd)", "v(xdut.xbias.vr)", "i(vsupply)", "v(patid)", "v(xdut.env)"] + \
    [f"v(xdut.{signal})" for signal in SEQUENCE]


def report(name, value):
    print(f"{name} = {value:.6g}")


def decisions(time, data, vdd, sequence, label):
    """Errors over the payload after the preamble, each decision printed; time counts from the bits' start."""
    print(f"counting {len(sequence) - len(stimulus.PREAMBLE)} payload bits {label}")
    result = bits.count(time, data, vdd, sequence, len(stimulus.PREAMBLE))
    for t, bit, seen in zip(stimulus.decision_times(sequence), sequence, result.decisions):
        print(f"  {t * 1e6:6.1f} us  bit {bit}  data {'-' if seen is None else seen}")
    return result


def start_up(time, c, vdd, start, stop, final, prefix=""):
    """Bias settling and the times of ready, acquire and run, each from the supply's start at `start`."""
    inside = (time >= start) & (time <= stop)
    settle, _ = measure.settle_time(time[inside], c["v(xdut.xbias.vr)"][inside], *final)
    report(f"{prefix}bias_settle_us", (settle - start) * 1e6)
    for signal in SEQUENCE:
        rise = measure.settled_high(time, c[f"v(xdut.{signal})"], vdd / 2, start, stop)
        report(f"{prefix}{signal}_us", (rise - start) * 1e6)


def chain(folder):
    path = os.path.join(folder, "wave.txt")
    time, c = waveform.read(path, CHAIN_NAMES)
    key = int(round(c["v(patid)"][-1]))
    if key == stimulus.RESTART:
        restart(time, c, path)
        return
    waveform.require_span(time, CHAIN_END, path)
    if key not in stimulus.PATTERNS:
        raise waveform.WaveformError(f"unknown pattern {key}")
    sequence = stimulus.sequence(stimulus.PATTERNS[key])
    vdd = float(c["v(vdd)"][-1])

    result = decisions(time, c["v(data)"], vdd, sequence, f"of pattern {key}")
    idd = -measure.mean(time, c["i(vsupply)"], *PATTERN_WINDOW)

    report("errors", result.errors)
    report("first_good_us", result.first_good_us)
    start_up(time, c, vdd, 0.0, CHAIN_END, FINAL_WINDOW)
    report("idd_ua", idd * 1e6)

    # read the env tail last, so the other figures stand if it fails
    worst_tail, readings = tail.worst(time, c["v(xdut.env)"], sequence, len(stimulus.PREAMBLE))
    for r in readings:
        print(f"  env tail after the {r.kind} edge at {r.edge * 1e6:.1f} us, {r.start * 1e6:.1f} to {r.stop * 1e6:.1f} us: "
              f"{r.movement * 1e3:.4f} mV of a {r.step * 1e3:+.4f} mV step, {r.share_pct:.2f}%")
    report("env_tail_pct", worst_tail)


def restart(time, c, path):
    """First power-up with ONES_FIRST, the outage, and the return with its own preamble and payload.

    Figures of the return count from the start of its supply ramp.
    """
    end = stimulus.RESTART_END_S
    waveform.require_span(time, end, path)
    vdd = float(c["v(vdd)"][-1])
    before = decisions(time, c["v(data)"], vdd, stimulus.sequence(stimulus.ONES_FIRST), "before the outage")
    report("errors", before.errors)
    start_up(time, c, vdd, 0.0, stimulus.OUTAGE_S, FINAL_WINDOW)

    back = stimulus.RETURN_S
    print(f"supply back from {back * 1e6:g} us; times below count from there")
    after = decisions(time - back, c["v(data)"], vdd, stimulus.sequence(stimulus.RESTART_PAYLOAD), "after the return")
    report("restart_errors", after.errors)
    report("restart_first_good_us", after.first_good_us)
    start_up(time, c, vdd, back, end, (end - 10e-6, end), prefix="restart_")


# The chain's front end is read over three half-cycle pairs once the C_z loop has settled from the
# carrier's start. That carrier starts in cosine phase, so a positive half begins 0.375 us into
# each period. The core alone has no loop and is read early
IMBALANCE_WINDOW = (17.375e-6, 19.625e-6)
CORE_IMBALANCE_WINDOW = (1.5e-6, 3.25e-6)


def imbalance(folder, window=IMBALANCE_WINDOW):
    path = os.path.join(folder, "wave.txt")
    time, c = waveform.read(path, ["i(vimon)"])
    period = 1 / stimulus.CARRIER_HZ
    start, stop = window
    waveform.require_span(time, stop, path)
    times, minima, delay = measure.notches(time, c["i(vimon)"], period, start, stop)
    gain_a, gain_b, floor = measure.notch_gains(time, c["i(vimon)"], times, minima)
    print(f"half-cycle gains {gain_a * 1e6:.4f} uA and {gain_b * 1e6:.4f} uA above {floor * 1e6:.4f} uA standing, "
          f"notches {delay * 1e9:.1f} ns after the carrier's zero crossings")
    report("standing_ua", floor * 1e6)
    report("standing_pct", 100 * floor / ((gain_a + gain_b) / 2))
    report("imbalance_pct", measure.gain_imbalance_pct(gain_a, gain_b))


# Sense copies of the rectifier with a saturation probe in the imbalance bench, and the core nets
# the probes are held at. A net that reads 0 V throughout was not found in the core.
SENSE_PROBES = {"m21": "nfet", "m22": "nfet", "m46": "nfet", "m51": "nfet", "m63": "nfet",
                "m28": "pfet", "m29": "pfet", "m31": "pfet", "m44": "pfet", "m61": "pfet"}
SENSE_NETS = ("fpa", "fpb", "fzb", "zn", "nbc", "fsc", "sum")


def probe_vector(device, quantity):
    return f"@m.xsat_{device}.msky130_fd_pr__{SENSE_PROBES[device]}_01v8[{quantity}]"


def sense_margin(folder, window=IMBALANCE_WINDOW):
    """Smallest V_DS - V_DSsat of the sense copies, each from a kit replica at its own terminal voltages."""
    path = os.path.join(folder, "sense.txt")
    nets = [f"v(v_{net})" for net in SENSE_NETS]
    vectors = [probe_vector(device, quantity) for device in SENSE_PROBES for quantity in ("vds", "vdsat")]
    time, c = waveform.read(path, nets + vectors)
    waveform.require_span(time, window[1], path)
    for net, name in zip(SENSE_NETS, nets):
        if np.max(np.abs(c[name])) < 1e-3:
            raise measure.MeasureError(f"sense net {net} reads 0 V, so the probes did not find it in the core")
    margins = {}
    for device in SENSE_PROBES:
        margins[device] = measure.saturation_margin(time, c[probe_vector(device, "vds")],
                                                    c[probe_vector(device, "vdsat")], *window)
    for device, (margin, at) in margins.items():
        print(f"  {device}: {margin * 1e3:8.1f} mV at {at * 1e6:.3f} us")
    worst = min(margins, key=lambda device: margins[device][0])
    print(f"smallest sense margin in {worst}")
    report("sense_margin_mv", margins[worst][0] * 1e3)


def imbalance_with_margin(folder):
    imbalance(folder)
    sense_margin(folder)


SLICER_DIP = 25e-6
SLICER_END = 30.5e-6
TRIANGLE = (60e-6, 90e-6)


def slicer(folder):
    path = os.path.join(folder, "step.txt")
    time, c = waveform.read(path, ["v(xdut.bp)"])
    waveform.require_span(time, SLICER_END, path)
    step, level = measure.step(time, c["v(xdut.bp)"], SLICER_DIP, 4e-6, SLICER_END - SLICER_DIP)
    _, after = measure.window(time, c["v(xdut.bp)"], SLICER_DIP, SLICER_END)
    if np.argmax(np.abs(after - level)) == len(after) - 1:
        raise measure.MeasureError(f"bp is still moving away at {SLICER_END * 1e6:g} us, so the step has no peak")

    path = os.path.join(folder, "trip.txt")
    time, c = waveform.read(path, ["v(bpt)", "v(datat)", "v(vddt)"])
    waveform.require_span(time, TRIANGLE[1], path)
    vdd = float(c["v(vddt)"][-1])
    quiescent = measure.mean(time, c["v(bpt)"], TRIANGLE[0] - 4e-6, TRIANGLE[0])
    at_rising, at_falling, centre = measure.trip_points(time, c["v(bpt)"], c["v(datat)"], vdd, *TRIANGLE)

    print(f"step {step * 1e3:.3f} mV from {level:.4f} V, data rises at {at_rising:.5f} V and falls at {at_falling:.5f} V, "
          f"quiescent {quiescent:.5f} V")
    report("step_mv", step * 1e3)
    report("hysteresis_mv", abs(at_rising - at_falling) * 1e3)
    report("error_pct", 100 * (centre - quiescent) / step)


LOOPS = ("replica", "cz", "cm", "bandpass")


def loops(folder):
    names = []
    for loop in LOOPS:
        names += [f"v(drv_{loop})", f"v(rcv_{loop})"]
    frequency, voltage_run = waveform.read(os.path.join(folder, "loop_v.txt"), names, complex_values=True)
    _, current_run = waveform.read(os.path.join(folder, "loop_i.txt"),
                                   [f"i(vbreak_{loop})" for loop in LOOPS], complex_values=True)
    for loop in LOOPS:
        gain = measure.tian(voltage_run[f"v(drv_{loop})"], voltage_run[f"v(rcv_{loop})"],
                            current_run[f"i(vbreak_{loop})"])
        margin, crossing = measure.phase_margin(frequency.real, gain)
        print(f"{loop}: dc loop gain {20 * np.log10(abs(gain[0])):.1f} dB, unity at {crossing / 1e3:.1f} kHz")
        report(f"pm_{loop}_deg", margin)


# Loop steps of benches/loopstep.sp: each loop's integrating node in its own copy, and a copy
# never stepped. The edges and the end must match the deck's tstep, tback and tran.
LOOP_NODES = {"replica": ("a", "rd"), "cz": ("b", "vx"), "cm": ("d", "vcm")}
STEP_EDGES = (40e-6, 70e-6, 100e-6)
SETTLED = 5e-6


def loopstep(folder):
    path = os.path.join(folder, "step.txt")
    names = {}
    for loop, (copy, node) in LOOP_NODES.items():
        names[loop] = (f"v(xs2d{copy}.{node})", f"v(xs2dr.{node})")
    time, c = waveform.read(path, [name for pair in names.values() for name in pair])
    waveform.require_span(time, STEP_EDGES[-1], path)
    for loop, (stepped, reference) in names.items():
        # average off the ripple that the step leaves in the difference
        grid, response = measure.sliding_mean(time, c[stepped] - c[reference], 1 / stimulus.CARRIER_HZ)
        # The mean reaches half a period ahead, so each window closes a period before its edge
        guard = 1 / stimulus.CARRIER_HZ
        up = measure.step_overshoot(grid, response, STEP_EDGES[0] - guard, STEP_EDGES[1] - guard, SETTLED)
        down = measure.step_overshoot(grid, response, STEP_EDGES[1] - guard, STEP_EDGES[2] - guard, SETTLED)
        print(f"{loop}: {up.size * 1e3:+.4f} mV up, overshoot {up.overshoot_pct:.2f}%, "
              f"{down.size * 1e3:+.4f} mV down, overshoot {down.overshoot_pct:.2f}%")

        # both edges must give the same size, or the step is too large to be linear
        if not -down.size > 0 or abs(up.size + down.size) > 0.05 * abs(up.size):
            raise measure.MeasureError(f"{loop} loop moved by {up.size:g} V up and {down.size:g} V down")
        report(f"overshoot_{loop}_pct", max(up.overshoot_pct, down.overshoot_pct))


def core_imbalance(folder):
    imbalance(folder, CORE_IMBALANCE_WINDOW)


BENCHES = {"chain": chain, "imbalance": imbalance_with_margin, "core_imbalance": core_imbalance, "slicer": slicer,
           "loops": loops, "loopstep": loopstep}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](args.folder)
    except (waveform.WaveformError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

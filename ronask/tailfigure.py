"""env tail figure from the tailcheck runs"""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, stimulus, tail, waveform
from .figures import DPI, ROOT, FigureError, commit, pyplot

RUNS = ROOT / "build/signoff/tailcheck/spec/tailcheck"
CASES = ((100, 0, "100 mV, loops free"), (400, 0, "400 mV, loops free"), (400, 1, "400 mV, vcm held"))
COLUMNS = ["v(xdut.env)", "v(xdut.xs2d.vcm)", "v(xdut.xs2d.vx)", "v(xdut.xcore.xrect_fpa)"]
SHOWN = (55e-6, 160e-6)


def run_folder(runs, amplitude, hold):
    found = [path for path in Path(runs).glob(f"tt_*amp_mv_{amplitude}*") if
             any(part in path.name for part in (f"hold_{hold}", f"hold_{hold}.0"))]
    if len(found) != 1:
        raise FigureError(f"no single tailcheck run at {amplitude} mV with hold {hold} in {runs}")
    return found[0]


def period_view(time, value, reduce):
    period = 1 / stimulus.CARRIER_HZ
    count = int((SHOWN[1] - SHOWN[0]) / period)
    grid = SHOWN[0] + (np.arange(count * 100) + 0.5) * period / 100
    blocks = np.interp(grid, time, value).reshape(count, 100)
    return SHOWN[0] + (np.arange(count) + 0.5) * period, reduce(blocks, axis=1)


def draw(runs, png, revision):
    plt = pyplot()
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 7.2), sharex=True)
    sequence = stimulus.sequence(stimulus.PATTERN)
    for amplitude, hold, label in CASES:
        path = run_folder(runs, amplitude, hold) / "wave.txt"
        time, columns = waveform.read(path, COLUMNS)
        worst, _ = tail.worst(time, columns["v(xdut.env)"], sequence, len(stimulus.PREAMBLE))
        print(f"{label}: env_tail_pct {worst:.2f}")
        for axis, name, reduce in zip(axes, COLUMNS, (np.mean, np.mean, np.mean, np.min)):
            x, y = period_view(time, columns[name], reduce)
            axis.plot(x * 1e6, (y - np.mean(y)) * 1e3, linewidth=0.8, label=f"{label} ({worst:.1f}%)")
    titles = ("env less its mean (mV)", "vcm less its mean (mV)", "vx less its mean (mV)",
              "fpa at each carrier peak,\nless its mean (mV)")
    for axis, title in zip(axes, titles):
        axis.set_ylabel(title)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6.5, title="carrier (env_tail_pct)", title_fontsize=6.5)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("env tail and the S2D loop nodes, 5% index, drawn core extracted, tt", fontsize=8)
    figure.text(0.01, 0.005, f"signoff run signoff/extra/tailcheck.toml, commit {revision}. Each trace is averaged "
                f"over whole carrier periods, fpa is its minimum in each.", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(RUNS), help="tailcheck bench folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "env_tail_tt.png"))
    args = parser.parse_args(argv)
    try:
        draw(args.runs, args.out, commit())
    except (FigureError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

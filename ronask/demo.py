"""Chain demonstration at the typical corner, 100 mV and 5%"""
import os
import subprocess
import sys
from pathlib import Path

from . import post, waveform

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bias", "s2d", "rect", "peakdet", "bpf", "comp")


def write_deck(folder, amp_mv, index_pct, vdd=1.8):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = (ROOT / "benches/chain.sp").read_text().splitlines()
    header = [f".lib {library} tt", ".temp 27",
              f".param vdd={vdd} amp_mv={amp_mv} index_pct={index_pct}"]
    header += [f".include {ROOT / 'build/xschem' / cell}.spice" for cell in CELLS]
    (folder / "chain.sp").write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset sourcepath = ( {ROOT} )\n")


def plot(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, c = waveform.read(folder / "wave.txt", ["v(xdut.env)", "v(xdut.bp)", "v(data)"])
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6))
    for axis, name, label in zip(axes, ["v(xdut.env)", "v(xdut.bp)", "v(data)"], ["env (V)", "bp (V)", "data (V)"]):
        axis.plot(time * 1e6, c[name], linewidth=0.7)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("ronask chain, schematic, tt 27 C 1.8 V, 100 mV carrier, 5% index")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main():
    folder = ROOT / "build/demo"
    folder.mkdir(parents=True, exist_ok=True)
    write_deck(folder, 100, 5)
    print("running the chain at tt, 100 mV, 5% (ngspice, a few minutes)")
    run = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, stdout=open(folder / "run.log", "w"),
                         stderr=subprocess.STDOUT)
    if run.returncode != 0:
        print(f"ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    status = post.main(["chain", str(folder)])
    if status == 0:
        plot(folder, folder / "chain_tt_100mv_5pct.png")
        print(f"wrote {folder / 'chain_tt_100mv_5pct.png'}")
    return status


if __name__ == "__main__":
    sys.exit(main())

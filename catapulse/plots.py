"""Small PNG plots for the datasheet and the README."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from catapulse import post, tables

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
RUNS = ROOT / "build" / "signoff"


def gm_id():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, kind in zip(axes, ("nmos", "pmos")):
        rows = tables.load_rows(kind)
        for length in tables.LENGTHS_UM:
            points = [r for r in rows if r["l_um"] == length and r["vgs"] >= 0.1]
            axis.semilogx([r["id_per_um"] for r in points], [r["gm_id"] for r in points],
                          label=f"L = {length:g} um")
        axis.set_title(f"sg13_lv_{kind}, tt, 27 C, vds = 0.6 V")
        axis.set_xlabel("ID / W (A/um)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm / ID (1/V)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "gm_id.png", dpi=90)
    print(f"plots: {DOC / 'gm_id.png'} from build/tables")


def pulse_shape(corner="tt"):
    cases = (("temp_85_vdd_1.08", "85 C, 1.08 V"), ("temp_-40_vdd_1.32", "-40 C, 1.32 V"))
    figure, axis = plt.subplots(figsize=(6, 3))
    for folder_name, label in cases:
        path = RUNS / "catapulse.sim.pulse" / "spec" / "pulse" / f"{corner}_{folder_name}" / "pulse.txt"
        if not path.exists():
            print(f"plots: {path} is missing; run 'make bench BENCH=pulse' first", file=sys.stderr)
            return 1
        data = np.loadtxt(path)
        time, volt = data[:, 0], data[:, 1]
        peak = time[int(np.argmax(np.abs(volt)))]
        axis.plot((time - peak) * 1e12, volt * 1e3, label=label)
        print(f"plots: pulse at {corner}, {label} from {path}")

    # label the plot
    axis.set_xlim(-300, 1000)
    axis.set_xlabel("time from peak (ps)")
    axis.set_ylabel("load voltage (mV)")
    axis.set_title(f"pulse bench, {corner}, extracted pulse_core")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "pulse.png", dpi=90)
    print(f"plots: {DOC / 'pulse.png'} written")
    return 0


def pulse_train(corner="tt"):
    folder = RUNS / "catapulse.sim.tx" / "spec" / "tx" / corner
    path = folder / "tx_run.txt"
    if not path.exists():
        print(f"plots: {path} is missing; run 'make' first", file=sys.stderr)
        return 1
    table = post.read_table(path)
    time = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    top.plot(time, table["clk"], label="clk")
    top.plot(time, table["v(pd)"], label="pd")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="right")
    bottom.plot(time, table["v(load)"] * 1e3)
    bottom.set_ylabel("load (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"tx bench, {corner}, extracted pulse_core")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "train.png", dpi=90)
    print(f"plots: {DOC / 'train.png'} from {path}")
    return 0


def main():
    DOC.mkdir(exist_ok=True)
    gm_id()
    status = pulse_shape() | pulse_train()
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Small PNG plots for the datasheet and the README."""

import re
import shutil
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from catapulse import post, spectrum, tables

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
RUNS = ROOT / "build" / "signoff"
KEPT = ROOT / "build" / "plots" / "runs"
CONFIG = "signoff/catapulse.toml"
LIMITS = ROOT / "signoff" / "catapulse.limits.toml"

FOLDER = re.compile(r"^(?P<corner>.+?)(?:_temp_(?P<temp>-?[0-9.]+))?(?:_vdd_(?P<vdd>[0-9.]+))?"
                    r"(?:_sample_(?P<sample>[0-9]+))?$")


class MissingRun(RuntimeError):
    pass


def corner_conditions():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return {c["name"]: (float(c["temp"]), float(c["vdd"])) for c in corners}


def parse_folder(name, conditions):
    """Corner, temperature and supply of a run folder, or None for a mismatch sample."""
    match = FOLDER.match(name)
    if not match or match["sample"] or match["corner"] not in conditions:
        return None
    temp, vdd = conditions[match["corner"]]
    if match["temp"] is not None:
        temp = float(match["temp"])
    if match["vdd"] is not None:
        vdd = float(match["vdd"])
    return match["corner"], temp, vdd


def keep(bench):
    """Copy the runs of one 'signoff sim' into build/plots/runs, next to those kept before."""
    source = RUNS / f"catapulse.sim.{bench}" / "spec" / bench
    if not source.is_dir():
        print(f"plots: {source} is missing; run 'signoff sim {CONFIG} {bench} ...' first",
              file=sys.stderr)
        return 1
    target = KEPT / bench
    target.mkdir(parents=True, exist_ok=True)
    conditions = corner_conditions()
    for folder in sorted(source.iterdir()):
        if not folder.is_dir() or parse_folder(folder.name, conditions) is None:
            continue
        shutil.rmtree(target / folder.name, ignore_errors=True)
        shutil.copytree(folder, target / folder.name)
        print(f"plots: kept {folder.relative_to(ROOT)} as {(target / folder.name).relative_to(ROOT)}")
    return 0


def find_run(bench, corner, temp=None, vdd=None, sweep=None):
    """Newest run folder of a bench at one corner and, where given, temperature and supply."""
    conditions = corner_conditions()
    own_temp, own_vdd = conditions[corner]
    wanted = (corner, own_temp if temp is None else float(temp), own_vdd if vdd is None else float(vdd))
    found = []
    for parent in (KEPT / bench, RUNS / f"catapulse.sim.{bench}" / "spec" / bench):
        if not parent.is_dir():
            continue
        for folder in parent.iterdir():
            key = parse_folder(folder.name, conditions)
            if key and key[0] == wanted[0] and np.isclose(key[1], wanted[1]) and np.isclose(key[2], wanted[2]):
                found.append(folder)
    if not found:
        at = ""
        if temp is not None:
            at += f" --at temp={temp:g}"
        if vdd is not None:
            at += f" --at vdd={vdd:g}"
        if sweep is not None:
            at = f" {sweep}"
        raise MissingRun(f"no {bench} run at {corner}, {wanted[1]:g} C, {wanted[2]:g} V; run "
                         f"'signoff sim {CONFIG} {bench} --corner {corner}{at}' and then "
                         f"'python3 -m catapulse.plots keep {bench}'")
    return max(found, key=lambda folder: folder.stat().st_mtime)


def figure_of(folder, name):
    figures = post.printed(folder)
    if name not in figures:
        raise MissingRun(f"{folder.relative_to(ROOT)} printed no {name}")
    return figures[name]


def netlist(folder):
    cells = folder / "cells.spice"
    if cells.exists() and "pulse_core, extracted by Magic" in cells.read_text(errors="replace"):
        return "extracted pulse_core"
    return "schematic"


def finish(figure, name, sources):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)
    for source in sources:
        print(f"plots: {name} from {source.relative_to(ROOT)}")
    print(f"plots: {DOC / name} written")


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


def draw_pulses(axis, cases):
    folders = []
    for corner, temp, vdd in cases:
        folder = find_run("pulse", corner, temp, vdd)
        data = np.loadtxt(folder / "pulse.txt")
        time, volt = data[:, 0], data[:, 1]
        peak = time[int(np.argmax(np.abs(volt)))]
        label = f"{corner}, {temp:g} C, {vdd:g} V"
        axis.plot((time - peak) * 1e12, volt * 1e3, label=label)
        folders.append(folder)
    axis.set_xlim(-300, 1000)
    axis.set_xlabel("time from peak (ps)")
    axis.set_ylabel("load voltage (mV)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    return folders


def pulse_shape():
    figure, axis = plt.subplots(figsize=(6, 3))
    folders = draw_pulses(axis, (("tt", 85, 1.08), ("tt", -40, 1.32)))
    axis.set_title(f"pulse bench, tt, {netlist(folders[0])}")
    finish(figure, "pulse.png", folders)


def pulse_corners():
    figure, axis = plt.subplots(figsize=(6, 3))
    folders = draw_pulses(axis, (("slow_mixed", 85, 1.08), ("tt", 27, 1.2), ("fast_mixed", -40, 1.32)))
    axis.set_title(f"pulse bench at each corner's own conditions, {netlist(folders[0])}", fontsize=10)
    finish(figure, "pulse_corners.png", folders)


def rate_curves():
    temps = (-40, 27, 85)
    figure, axis = plt.subplots(figsize=(6, 3))
    folders = []
    for vdd in (1.08, 1.2, 1.32):
        rates = []
        for temp in temps:
            folder = find_run("osc", "tt", temp, vdd, "--at temp=-40,27,85 --at vdd=1.08,1.2,1.32")
            rates.append(figure_of(folder, "rate_mhz"))
            folders.append(folder)
        axis.plot(temps, rates, marker="o", label=f"{vdd:g} V")

    # label the plot
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("rate (MHz)")
    axis.set_title(f"osc bench, tt, {netlist(folders[0])}")
    axis.set_ylim(0.90, 1.00)
    axis.legend(fontsize=7, title="vdd", title_fontsize=7, loc="lower right", ncol=3)
    axis.grid(True, alpha=0.3)
    finish(figure, "rate.png", folders)


def power_curve():
    supplies = (1.08, 1.2, 1.32)
    powers, rates, folders = [], [], []
    for vdd in supplies:
        folder = find_run("tx", "tt", None, vdd, "--at vdd=1.08,1.2,1.32")
        powers.append(figure_of(folder, "power_uw"))
        rates.append(post.printed(folder).get("rate_mhz", float("nan")))
        folders.append(folder)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(supplies, powers, marker="o")
    for vdd, power, rate in zip(supplies, powers, rates):
        axis.annotate(f"{power:.2f} uW at {rate:.3f} MHz", (vdd, power), textcoords="offset points",
                      xytext=(6, 6), fontsize=7)

    # label the plot
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("average power (uW)")
    axis.set_title(f"tx bench, tt, 27 C, {netlist(folders[0])}")
    axis.grid(True, alpha=0.3)
    axis.set_xlim(1.05, 1.40)
    axis.set_ylim(0, 1.25 * max(powers))
    finish(figure, "power.png", folders)


def pulse_train():
    folder = find_run("tx", "tt")
    table = post.read_table(folder / "tx_run.txt")
    time = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    top.plot(time, table["clk"], label="clk")
    top.plot(time, table["v(pd)"], label="pd")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="right")
    bottom.plot(time, table["v(load)"] * 1e3)
    bottom.set_ylabel("load (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"tx bench, tt, {netlist(folder)}")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    finish(figure, "train.png", [folder])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "keep":
        if len(argv) < 2:
            print("usage: python3 -m catapulse.plots keep BENCH...", file=sys.stderr)
            return 2
        return max(keep(bench) for bench in argv[1:])
    if argv:
        print("usage: python3 -m catapulse.plots [keep BENCH...]", file=sys.stderr)
        return 2

    # draw every plot, and name each missing run at the end
    DOC.mkdir(exist_ok=True)
    gm_id()
    missing = []
    for plot in (pulse_shape, pulse_corners, rate_curves, power_curve, pulse_train):
        try:
            plot()
        except MissingRun as error:
            missing.append(f"plots: {plot.__name__}: {error}")

    # redraw the spectrum from the last long-train run
    try:
        spectrum.redraw()
    except spectrum.SpectrumError as error:
        missing.append(f"plots: spectrum: {error}")
    for message in missing:
        print(message, file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

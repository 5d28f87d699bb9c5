"""Long-train spectrum against the FCC indoor UWB mask."""

import argparse
import json
import math
import re
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

from catapulse import model, post, pulse, train
from catapulse.fit import FitError, damped_spectrum, fit_error_db, fit_pulse, model_pulse

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/catapulse.toml"
LIMITS = ROOT / "signoff" / "catapulse.limits.toml"
BUILD = ROOT / "build" / "spectrum"
DOC = ROOT / "doc"
CORNERS = ("tt", "fast_mixed", "slow_mixed", "slow_cold:1.32:85", "fast_hot:1.32:-40")

PULSES = 1000
LOAD = 50.0
TAIL = 5e-9
BIN = 1e6
LOW = 960e6
HIGH = 12e9
EDGE_BEFORE = post.PULSE_BEFORE
CHECKS = (1.61e9, 3.1e9, 6e9, 10.6e9)
PLOT_GROUP = 50

# 47 CFR 15.517(c), indoor UWB, average EIRP in dBm/MHz: (lower edge, upper edge, limit)
MASK = (
    (0.96e9, 1.61e9, -75.3),
    (1.61e9, 1.99e9, -53.3),
    (1.99e9, 3.1e9, -51.3),
    (3.1e9, 10.6e9, -41.3),
    (10.6e9, math.inf, -51.3),
)

# GNSS bands of the same rule, in a 1 kHz bandwidth
GNSS = ((1164e6, 1240e6), (1559e6, 1610e6))
GNSS_LIMIT = -85.3

PULSE_KEYS = ("pulse_peak", "pulse_f0", "pulse_tau", "pulse_delay")


class SpectrumError(RuntimeError):
    pass


def say(text):
    print(f"spectrum: {text}", flush=True)


def clk_edge(folder, vdd):
    """The rising clk edge that the bench cut its pulse after, as post.py finds it."""
    table = post.read_table(folder / "pulse_run.txt")
    time, clk = post.column(table, "time"), post.column(table, "v(clk)")
    falls = train.crossings(time, clk, 0.5 * vdd, rising=False)
    if len(falls) == 0:
        raise SpectrumError(f"{folder}: clk never falls")
    rises = train.crossings(time, clk, 0.5 * vdd, rising=True)
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise SpectrumError(f"{folder}: clk does not rise after its falling edge")
    return float(rises[0])


def corner_name(case):
    return case.split(":", 1)[0]


def corner_conditions(corner, limits=LIMITS):
    """Supply and temperature of a corner, or of a case written CORNER:VDD:TEMP."""
    if ":" in corner:
        try:
            name, vdd, temp = corner.split(":")
            return float(vdd), float(temp)
        except ValueError:
            raise SpectrumError(f"case {corner} is not CORNER:VDD:TEMP") from None
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            if "vdd" not in entry or "temp" not in entry:
                raise SpectrumError(f"corner {corner} has no vdd or temp in {limits}")
            return float(entry["vdd"]), float(entry["temp"])
    raise SpectrumError(f"corner {corner} is not in {limits}")


def run_folder(spec, corner, vdd, temp):
    """The run folder of the corner at its own supply and temperature."""
    corner = corner_name(corner)
    if (spec / corner).is_dir():
        return spec / corner
    pattern = re.compile(re.escape(corner) + r"_temp_([-0-9.e+]+)_vdd_([-0-9.e+]+)$")
    for folder in sorted(spec.glob(f"{corner}_temp_*")):
        match = pattern.match(folder.name)
        if match and float(match[1]) == temp and float(match[2]) == vdd:
            return folder
    raise SpectrumError(f"no run of {corner} at {vdd:g} V and {temp:g} C in {spec}")


def run_bench(bench, corner, vdd, temp, out):
    """Run one bench through signoff at the corner's own conditions only."""
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{bench}.log"

    # skip the mismatch samples, which the spectrum never reads
    command = ["signoff", "sim", CONFIG, bench, "-j", "2", "--samples", "0", "--corner", corner_name(corner),
               "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}", "--out", str(out.relative_to(ROOT))]
    say(f"{corner}: {' '.join(command)}")
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-5:]
        raise SpectrumError(f"{bench} bench at {corner} exited with {done.returncode}; see {log}\n"
                            + "\n".join(tail))
    return run_folder(out / "spec" / bench, corner, vdd, temp)


def merge_params(bench, fitted):
    """Model bench parameters with the pulse set from the pulse bench fit, and what it replaced."""
    missing = [name for name in PULSE_KEYS if name not in fitted]
    if missing:
        raise SpectrumError(f"the fit gives no {', '.join(missing)}")
    replaced = {name: (bench[name], fitted[name]) for name in PULSE_KEYS if name in bench}
    return {**bench, **fitted}, replaced


def read_pulses(path, expected=None):
    """Rows of index, t0, amplitude, f0 and tau from the model's pulses.txt."""
    path = Path(path)
    if not path.exists():
        raise SpectrumError(f"{path} is missing; the model did not write it")
    table = pulse.read_columns(path, 5, SpectrumError)
    check_pulses(table, str(path))
    if expected is not None and len(table) != expected:
        raise SpectrumError(f"{path} holds {len(table)} pulses, not {expected}")
    return table


def check_pulses(table, where="pulses"):
    if len(table) < 2:
        raise SpectrumError(f"{where} holds {len(table)} pulses, at least 2 needed")
    if not np.all(np.isfinite(table)):
        raise SpectrumError(f"{where} holds NaN or infinite values")
    if np.any(np.diff(table[:, 1]) <= 0):
        raise SpectrumError(f"{where}: the start times do not increase")
    if np.any(table[:, 3] <= 0) or np.any(table[:, 4] <= 0):
        raise SpectrumError(f"{where}: f0 and tau must be positive")
    if np.all(table[:, 2] == 0):
        raise SpectrumError(f"{where}: every amplitude is zero")


def psd(table, low=LOW, high=HIGH, width=BIN, load=LOAD, tail=TAIL):
    """One-sided average PSD of the train in W/Hz, as the mean of each bin.

    The transform is exact: every pulse's closed-form spectrum times its delay phase,
    sampled at width/K with K at least the train's duration times the bin width, so the
    sample spacing never exceeds 1/T and the samples of |V|^2 hold the whole energy.
    """
    table = np.asarray(table, float)
    check_pulses(table)
    start = table[:, 1] - table[0, 1]
    duration = start[-1] + tail
    per_bin = math.ceil(duration * width)
    step = width / per_bin
    first, last = math.floor(low / width + 1e-9), math.ceil(high / width - 1e-9)
    edges = np.arange(first, last) * width
    offsets = np.arange(per_bin) * step
    freq = edges[:, None] + offsets[None, :]

    # sum the pulses of each shape with a matrix product
    # Phase = bin edge phase times offset phase, so exp is taken on (bins + K) x pulses only.
    voltage = np.zeros(freq.shape, complex)
    shapes, group = np.unique(table[:, 3:5], axis=0, return_inverse=True)
    group = np.asarray(group).ravel()
    for number, (f0, tau) in enumerate(shapes):
        members = group == number
        delay = start[members]
        edge_phase = np.exp(-2j * np.pi * np.mod(np.outer(edges, delay), 1.0)) * table[members, 2]
        offset_phase = np.exp(-2j * np.pi * np.mod(np.outer(delay, offsets), 1.0))
        voltage += damped_spectrum(freq, f0, tau) * (edge_phase @ offset_phase)

    density = 2 * np.abs(voltage) ** 2 / (load * duration)
    return edges, density.mean(axis=1), {"duration": duration, "per_bin": per_bin, "step": step,
                                          "shapes": len(shapes)}


def dbm_per_mhz(density):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(density) * 1e6 * 1e3)


def mask(freq):
    """Limit of each frequency in dBm/MHz, NaN below 0.96 GHz."""
    freq = np.asarray(freq, float)
    limit = np.full(freq.shape, np.nan)
    for low, high, level in MASK:
        limit[(freq >= low) & (freq < high)] = level
    return limit


def margins(edges, level, width=BIN):
    """Smallest margin in every band, for bins that lie wholly inside one band."""
    found = []
    for low, high, limit in MASK:
        inside = (edges >= low) & (edges + width <= high)
        if not np.any(inside):
            continue
        worst = int(np.argmax(level[inside]))
        found.append({
            "band": (low, high),
            "limit": limit,
            "margin": float(limit - level[inside][worst]),
            "freq": float(edges[inside][worst] + width / 2),
        })
    if not found:
        raise SpectrumError("no bin lies inside the mask")
    return found


def band_name(band):
    low, high = band
    return f"{low / 1e9:g} to {high / 1e9:g} GHz" if math.isfinite(high) else f"above {low / 1e9:g} GHz"


def case_run(bench, corner, run):
    """Run a bench for a case under build/spectrum, or find the run already there."""
    vdd, temp = corner_conditions(corner)
    out = BUILD / corner.replace(":", "_") / f"{bench}_bench"
    if run:
        return run_bench(bench, corner, vdd, temp, out)
    return run_folder(out / "spec" / bench, corner, vdd, temp)


def fit_corner(corner, bench=True):
    """Pulse bench run at the corner's own conditions, fitted and turned into parameters."""
    vdd, _ = corner_conditions(corner)
    folder = case_run("pulse", corner, bench)
    time, volt = pulse.load(folder / "pulse.txt")
    edge = clk_edge(folder, vdd)
    if abs(time[0] + EDGE_BEFORE - edge) > EDGE_BEFORE:
        raise SpectrumError(f"{folder}: pulse.txt does not start 0.2 ns before the clk edge")
    fit = fit_pulse(time, volt)
    fit["params"] = model_pulse(fit, edge)
    fit["folder"] = folder
    fit["edge_offset"] = time[0] + EDGE_BEFORE - edge
    return fit


def print_fit(corner, fit):
    params, measured, fitted = fit["params"], fit["measured"], fit["fitted"]
    say(f"{corner}: pulse from {fit['folder'].relative_to(ROOT)}")
    say(f"{corner}: fit A = {fit['amplitude'] * 1e3:.2f} mV, f0 = {params['pulse_f0'] / 1e9:.3f} GHz, "
        f"tau = {params['pulse_tau'] * 1e12:.1f} ps, delay = {params['pulse_delay'] * 1e12:.1f} ps, "
        f"peak = {params['pulse_peak'] * 1e3:.2f} mV")
    say(f"{corner}: fit residual {fit['residual'] * 100:.2f} % of the pulse energy; "
        f"FWHM {fitted['fwhm_ps']:.1f} ps fitted, {measured['fwhm_ps']:.1f} ps measured; "
        f"peak {fitted['peak_mv']:.1f} mV fitted, {measured['peak_mv']:.1f} mV measured; "
        f"energy {fit['energy_db']:+.2f} dB")
    errors = ", ".join(f"{fit_error_db(fit, freq):+.2f} dB at {freq / 1e9:g} GHz" for freq in CHECKS)
    say(f"{corner}: fitted over bench pulse spectrum {errors}")


def model_corner(corner, fit, count, bench=True):
    """Model bench, merged parameters and a long run of the model for each data pattern."""
    folder = case_run("model", corner, bench)
    try:
        bench_params = model.read_params(folder / "model_params.txt")
    except model.ModelError as error:
        raise SpectrumError(str(error)) from None
    params, replaced = merge_params(bench_params, fit["params"])
    for name, (before, after) in replaced.items():
        say(f"{corner}: {name} {after:.5g} from the pulse bench in place of {before:.5g} from the model bench")
    merged = BUILD / corner.replace(":", "_") / "params.txt"
    model.write_params(params, merged, [f"model bench {corner} with pulse_* fitted to {fit['folder'].name}"])

    # run the model with data low and with random data
    tables = {}
    for data in model.PATTERNS:
        train_folder = BUILD / corner.replace(":", "_") / ("train" if data == "low" else f"train_{data}")
        command = [sys.executable, "-m", "catapulse.model", "run", str(merged),
                   "--pulses", str(count), "--out", str(train_folder), "--data", data]
        say(f"{corner}: {' '.join(command[1:])}")
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise SpectrumError(f"the model at {corner} with data {data} exited with {done.returncode}: "
                                + (done.stderr.strip().splitlines() or ["no message"])[-1])
        tables[data] = read_pulses(train_folder / "pulses.txt", expected=count)
    return tables


def frame_period(table):
    """Period of a steady train with data low, which random data leaves unchanged."""
    return float(np.median(np.diff(np.asarray(table, float)[1:, 1])))


def analyse(corner, table, fit, data="low", period=None):
    began = clock.monotonic()
    folder = BUILD / corner.replace(":", "_")
    corner = corner if data == "low" else f"{corner}, data {data}"
    edges, density, details = psd(table)
    level = dbm_per_mhz(density)
    found = margins(edges, level)
    worst = min(found, key=lambda entry: entry["margin"])
    top = int(np.argmax(level))
    rate = (len(table) - 1) / (table[-1, 1] - table[0, 1])
    np.savetxt(folder / ("psd.txt" if data == "low" else f"psd_{data}.txt"),
               np.column_stack((edges / 1e6, level)), fmt="%.6f",
               header="bin lower edge (MHz), average PSD (dBm/MHz)")
    say(f"{corner}: {len(table)} pulses at {rate / 1e6:.4f} MHz over {details['duration'] * 1e3:.4f} ms, "
        f"{details['per_bin']} samples per 1 MHz bin, {clock.monotonic() - began:.1f} s")
    say(f"{corner}: model A = {np.median(table[:, 2]) * 1e3:.2f} mV, f0 = {np.median(table[:, 3]) / 1e9:.3f} GHz, "
        f"tau = {np.median(table[:, 4]) * 1e12:.1f} ps (medians)")
    say(f"{corner}: peak PSD {level[top]:.2f} dBm/MHz at {(edges[top] + BIN / 2) / 1e9:.4f} GHz")
    # compare the fitted pulse with the bench pulse where each band is closest
    for entry in found:
        error = fit_error_db(fit, entry["freq"])
        say(f"{corner}:   {band_name(entry['band']):>18}  limit {entry['limit']:6.1f}  "
            f"margin {entry['margin']:6.2f} dB at {entry['freq'] / 1e9:.4f} GHz  "
            f"(fit over bench pulse {error:+.2f} dB)")
    say(f"{corner}: smallest margin {worst['margin']:.2f} dB in {band_name(worst['band'])} "
        f"at {worst['freq'] / 1e9:.4f} GHz, {'met' if worst['margin'] >= 0 else 'MISSED'}")

    # check the GNSS bands line by line
    lines = gnss_lines(table, period=period)
    for entry in lines:
        error = fit_error_db(fit, entry["freq"])
        say(f"{corner}:   GNSS {entry['band'][0] / 1e6:.0f} to {entry['band'][1] / 1e6:.0f} MHz  "
            f"line {entry['level']:.2f} dBm at {entry['freq'] / 1e6:.3f} MHz  limit {GNSS_LIMIT} dBm in 1 kHz  "
            f"margin {entry['margin']:.2f} dB, {'met' if entry['margin'] >= 0 else 'MISSED'}  "
            f"(fit over bench pulse {error:+.2f} dB)")
    return {"edges": edges, "level": level, "worst": worst, "rate": rate, "gnss": lines}


def gnss_lines(table, load=LOAD, period=None):
    """Largest spectral line of the steady train in each GNSS band, in dBm.

    Every line of a train without jitter falls inside one 1 kHz bandwidth, so its power
    is the measured figure: 2 |A H(n / T)|^2 / (R T^2) for the line at n / T.
    With random pulse-position data, give the frame period T. Every line then carries at
    most the steady train's power (the odd ones nearly cancel), and the continuous part in
    1 kHz stays about 30 dB (1 kHz times T) below it, so the steady-train figure bounds both.
    """
    table = np.asarray(table, float)
    check_pulses(table)
    if period is None:
        period = frame_period(table)
    amplitude, f0, tau = (float(np.median(table[:, k])) for k in (2, 3, 4))
    found = []
    for low, high in GNSS:
        harmonics = np.arange(math.ceil(low * period), math.floor(high * period) + 1)
        freq = harmonics / period
        power = 2 * np.abs(amplitude * damped_spectrum(freq, f0, tau)) ** 2 / (load * period ** 2)
        level = 10 * np.log10(power / 1e-3)
        top = int(np.argmax(level))
        found.append({"band": (low, high), "freq": float(freq[top]), "level": float(level[top]),
                      "margin": GNSS_LIMIT - float(level[top])})
    return found


def run_label(reuse=False):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise SpectrumError("git rev-parse failed, so the plot cannot name its run")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    commit = head.stdout.strip() + (" with local changes" if dirty else "")
    command = "python3 -m catapulse.spectrum --reuse" if reuse else "make spectrum"
    return f"{command}, {clock.strftime('%Y-%m-%d')}, commit {commit}"


def plot(results, label, count, path=DOC / "spectrum.png"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw the highest bin of every group
    # Bins alternate between one and two lines (and none above 1 MHz), which hides the
    # curves at this size, so each group of bins is drawn as its highest bin.
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner, result in results.items():
        groups = len(result["level"]) // PLOT_GROUP
        level = result["level"][:groups * PLOT_GROUP].reshape(groups, PLOT_GROUP).max(axis=1)
        centre = result["edges"][:groups * PLOT_GROUP].reshape(groups, PLOT_GROUP).mean(axis=1) + BIN / 2
        axis.plot(centre / 1e9, level, linewidth=1,
                  label=f"{corner}, margin {result['worst']['margin']:.1f} dB")

    # draw the mask
    steps = [(LOW, MASK[0][2])]
    for low, high, level in MASK:
        steps += [(low, level), (min(high, HIGH), level)]
    axis.plot([f / 1e9 for f, _ in steps], [level for _, level in steps], color="black",
              linewidth=1.2, label="FCC indoor mask")

    axis.set_xlim(0, HIGH / 1e9)
    axis.set_ylim(-120, -30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("average PSD (dBm/MHz)")
    axis.set_title(f"{count} pulses, highest 1 MHz bin in each {PLOT_GROUP} MHz, 50 ohm load as 0 dBi\n{label}",
                   fontsize=9)
    axis.legend(fontsize=7, loc="lower center", ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    say(f"{path.relative_to(ROOT)} written")


def save_summary(results, label, count, path=BUILD / "summary.json"):
    """What the plot needs besides each case's psd.txt, so that it can be redrawn from this run."""
    summary = {"label": label, "pulses": count,
               "cases": {case: {"margin": result["worst"]["margin"]} for case, result in results.items()}}
    path.write_text(json.dumps(summary, indent=1) + "\n")


def redraw(path=BUILD / "summary.json"):
    """Draw doc/spectrum.png again from the last `make spectrum` run."""
    if not path.exists():
        raise SpectrumError(f"{path} is missing; run 'make spectrum' first")
    summary = json.loads(path.read_text())
    results = {}
    for case, entry in summary["cases"].items():
        table = np.loadtxt(BUILD / case.replace(":", "_") / "psd.txt", ndmin=2)
        results[case] = {"edges": table[:, 0] * 1e6, "level": table[:, 1], "worst": entry}
    plot(results, summary["label"], summary["pulses"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m catapulse.spectrum")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--pulses", type=int, default=PULSES)
    parser.add_argument("--fit-only", action="store_true", help="stop after the pulse fits")
    parser.add_argument("--reuse", action="store_true", help="take the bench runs already in build/spectrum")
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args(argv)
    if args.pulses < 1000 and not args.fit_only:
        print("spectrum: at least 1000 pulses are needed", file=sys.stderr)
        return 2

    results = {}
    patterns = {}
    try:
        label = run_label(args.reuse)
        say(label)
        for corner in args.corners:
            fit = fit_corner(corner, bench=not args.reuse)
            print_fit(corner, fit)
            if args.fit_only:
                continue
            tables = model_corner(corner, fit, args.pulses, bench=not args.reuse)
            results[corner] = analyse(corner, tables["low"], fit)
            period = frame_period(tables["low"])
            for data in model.PATTERNS[1:]:
                patterns[(corner, data)] = analyse(corner, tables[data], fit, data, period)
    except (SpectrumError, FitError, post.PostError, pulse.PulseError, train.TrainError, OSError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    if args.fit_only:
        say("fits only, no spectrum was computed")
        return 0
    save_summary(results, label, args.pulses)
    if not args.no_plot:
        plot(results, label, args.pulses)
    for corner, result in results.items():
        say(f"{corner}: smallest margin {result['worst']['margin']:.2f} dB with data low, "
            + ", ".join(f"{patterns[(corner, data)]['worst']['margin']:.2f} dB with data {data}"
                        for data in model.PATTERNS[1:]))
    cases = list(results.items()) + [(f"{corner}, data {data}", result)
                                     for (corner, data), result in patterns.items()]
    missed = [case for case, result in cases
              if result["worst"]["margin"] < 0 or min(entry["margin"] for entry in result["gnss"]) < 0]
    if missed:
        say(f"the mask is missed at {', '.join(missed)}")
        return 1
    say(f"the mask is met at {', '.join(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Long-train spectrum against the FCC indoor UWB mask."""

import argparse
import functools
import json
import math
import multiprocessing
import numbers
import os
import re
import subprocess
import sys
import time as clock
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from catapulse import model, post, pulse, train
from catapulse.fit import FitError, damped_spectrum, fit_error_db, fit_pulse, model_pulse

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/catapulse.toml"
LIMITS = ROOT / "signoff" / "catapulse.limits.toml"
BUILD = ROOT / "build" / "spectrum"
DOC = ROOT / "doc"

PULSES = 1000
LOAD = 50.0
TAIL = 5e-9
BIN = 1e6
LOW = 960e6
HIGH = 12e9
EDGE_BEFORE = post.PULSE_BEFORE
CHECKS = (1.61e9, 3.1e9, 6e9, 10.6e9)
PLOT_GROUP = 50
PLOT_CASES = 4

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


def case_folder(case):
    return BUILD / case.replace(":", "_")


def read_limits(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpectrumError(f"{limits}: {error}") from None


def corner_conditions(corner, limits=LIMITS):
    """Supply and temperature of a corner, or of a case written CORNER:VDD:TEMP."""
    corners = {entry.get("name"): entry for entry in read_limits(limits).get("corner", [])}
    if ":" in corner:
        try:
            name, vdd, temp = corner.split(":")
            vdd, temp = float(vdd), float(temp)
        except ValueError:
            raise SpectrumError(f"case {corner} is not CORNER:VDD:TEMP") from None
        if name not in corners:
            raise SpectrumError(f"corner {name} of case {corner} is not in {limits}")
        return vdd, temp
    if corner not in corners:
        raise SpectrumError(f"corner {corner} is not in {limits}")
    entry = corners[corner]
    if "vdd" not in entry or "temp" not in entry:
        raise SpectrumError(f"corner {corner} has no vdd or temp in {limits}")
    return float(entry["vdd"]), float(entry["temp"])


def default_cases(limits=LIMITS):
    """Every corner at each supply and temperature that the pulse rows are checked at."""
    content = read_limits(limits)
    names = [entry.get("name") for entry in content.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise SpectrumError(f"{limits} names no corners")

    # collect the at lists of the pulse bench rows
    supplies, temps = set(), set()
    for row in content.get("spec", []):
        if not str(row.get("figure", "")).startswith("pulse."):
            continue
        at = row.get("at", {})
        for values, key in ((supplies, "vdd"), (temps, "temp")):
            given = at.get(key, [])
            values.update(float(value) for value in (given if isinstance(given, list) else [given]))
    if not supplies or not temps:
        raise SpectrumError(f"no pulse row of {limits} gives the vdd and temp it is checked at")

    return [f"{name}:{vdd:g}:{temp:g}" for name in names for vdd in sorted(supplies) for temp in sorted(temps)]


def check_cases(cases):
    """Fail early on a case that cannot run, before any bench starts."""
    if not cases:
        raise SpectrumError("no case to run")
    for case in cases:
        corner_conditions(case)
    folders = [case_folder(case).name for case in cases]
    twice = sorted({case for case, folder in zip(cases, folders) if folders.count(folder) > 1})
    if twice:
        raise SpectrumError(f"cases {', '.join(twice)} share a run folder")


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

    # run on one core without mismatch samples
    # The cases run side by side with one core each, and the spectrum never reads the samples.
    command = ["signoff", "sim", CONFIG, bench, "-j", "1", "--samples", "0", "--corner", corner_name(corner),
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


def gnss_name(band):
    return f"GNSS {band[0] / 1e6:.0f} to {band[1] / 1e6:.0f} MHz"


def case_run(bench, corner, run):
    """Run a bench for a case under build/spectrum, or find the run already there."""
    vdd, temp = corner_conditions(corner)
    out = case_folder(corner) / f"{bench}_bench"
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
    merged = case_folder(corner) / "params.txt"
    model.write_params(params, merged, [f"model bench {corner} with pulse_* fitted to {fit['folder'].name}"])

    # run the model with data low and with random data
    tables = {}
    for data in model.PATTERNS:
        train_folder = case_folder(corner) / ("train" if data == "low" else f"train_{data}")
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
    folder = case_folder(corner)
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
        say(f"{corner}:   {gnss_name(entry['band'])}  "
            f"line {entry['level']:.2f} dBm at {entry['freq'] / 1e6:.3f} MHz  limit {GNSS_LIMIT} dBm in 1 kHz  "
            f"margin {entry['margin']:.2f} dB, {'met' if entry['margin'] >= 0 else 'MISSED'}  "
            f"(fit over bench pulse {error:+.2f} dB)")
    return {"edges": edges, "level": level, "bands": found, "worst": worst, "rate": rate, "gnss": lines}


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


def run_label(command):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise SpectrumError("git rev-parse failed, so the plot cannot name its run")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    commit = head.stdout.strip() + (" with local changes" if dirty else "")
    return f"{command}, {clock.strftime('%Y-%m-%d')}, commit {commit}"


def run_case(case, pulses=PULSES, bench=True, fit_only=False):
    """Fit, model runs and spectra of one case, as a pool worker runs it."""
    began = clock.monotonic()
    fit = fit_corner(case, bench=bench)
    print_fit(case, fit)
    if fit_only:
        return {"seconds": clock.monotonic() - began}

    tables = model_corner(case, fit, pulses, bench=bench)
    result = {"low": analyse(case, tables["low"], fit)}
    period = frame_period(tables["low"])
    for data in model.PATTERNS[1:]:
        result[data] = analyse(case, tables[data], fit, data, period)
    result["seconds"] = clock.monotonic() - began
    return result


def use_build(build):
    global BUILD
    BUILD = Path(build)


def describe(error):
    if isinstance(error, (SpectrumError, FitError, post.PostError, pulse.PulseError, train.TrainError, OSError)):
        return str(error)

    # keep the worker's traceback for an error that no check raises
    remote = f"\n{error.__cause__}" if error.__cause__ is not None else ""
    return f"{type(error).__name__}: {error}{remote}"


def run_cases(cases, task, jobs):
    """Run task(case) for every case in a process pool; give the results and the errors by case."""
    # keep numpy on one thread in every worker
    # OpenBLAS otherwise starts a thread per core in each worker. Spawned workers read
    # these at their own import of numpy, which is why the pool does not fork.
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"

    results, failures = {}, {}
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=min(jobs, len(cases)), mp_context=context,
                             initializer=use_build, initargs=(BUILD,)) as pool:
        futures = {pool.submit(task, case): case for case in cases}
        for number, future in enumerate(as_completed(futures), 1):
            case = futures[future]
            try:
                results[case] = future.result()
            except Exception as error:
                failures[case] = describe(error)
                say(f"{case} failed ({number} of {len(cases)}): {failures[case].splitlines()[0]}")
                continue
            seconds = results[case].get("seconds") if isinstance(results[case], dict) else None
            took = f" in {seconds:.0f} s" if isinstance(seconds, float) else ""
            say(f"{case} done{took} ({number} of {len(cases)})")
    return ({case: results[case] for case in cases if case in results},
            {case: failures[case] for case in cases if case in failures})


def table_bands():
    return [band_name((low, high)) for low, high, _ in MASK] + [gnss_name(band) for band in GNSS]


def number(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    return float(value)


def case_margins(case, result):
    """Margin and frequency of one case, by band and data pattern."""
    if not isinstance(result, dict):
        raise SpectrumError(f"{case}: the result is {type(result).__name__}, not a table of margins")
    found = {}
    for data in model.PATTERNS:
        entry = result.get(data)
        if not isinstance(entry, dict):
            raise SpectrumError(f"{case}: no result with data {data}")
        try:
            for item in entry["bands"]:
                found[(band_name(item["band"]), data)] = (number(item["margin"]), number(item["freq"]))
            for item in entry["gnss"]:
                found[(gnss_name(item["band"]), data)] = (number(item["margin"]), number(item["freq"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpectrumError(f"{case}: garbled result with data {data} ({error})") from None

    missing = [f"{band} with data {data}" for band in table_bands() for data in model.PATTERNS
               if (band, data) not in found]
    if missing:
        raise SpectrumError(f"{case}: no margin in {', '.join(missing)}")
    return found


def worst_cases(cases, results):
    """The case with the smallest margin in each band for each data pattern."""
    if not cases:
        raise SpectrumError("no case to compare")
    missing = [case for case in cases if case not in results]
    if missing:
        raise SpectrumError(f"no result for {', '.join(missing)}")
    found = {case: case_margins(case, results[case]) for case in cases}

    rows = []
    for band in table_bands():
        for data in model.PATTERNS:
            case = min(cases, key=lambda case: found[case][(band, data)][0])
            margin, freq = found[case][(band, data)]
            rows.append({"band": band, "data": data, "case": case, "margin": margin, "freq": freq})
    return rows


def print_worst(rows, count):
    say(f"worst case of {count} in each band")
    say(f"  {'band':<26}{'data':<8}{'case':<22}{'margin (dB)':>11}  {'at (MHz)':>10}")
    for row in rows:
        say(f"  {row['band']:<26}{row['data']:<8}{row['case']:<22}{row['margin']:11.2f}  {row['freq'] / 1e6:10.3f}")
    worst = min(rows, key=lambda row: row["margin"])
    say(f"smallest margin of all {worst['margin']:.2f} dB in {worst['band']} with data {worst['data']} "
        f"at {worst['case']}, {worst['freq'] / 1e6:.3f} MHz")


def plot_cases(margins, count=PLOT_CASES):
    """The cases with the smallest mask margin with data low, smallest first."""
    return sorted(margins, key=margins.get)[:count]


def plot(curves, label, count, total, path=DOC / "spectrum.png"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw the highest bin of every group
    # Bins alternate between one and two lines (and none above 1 MHz), which hides the
    # curves at this size, so each group of bins is drawn as its highest bin.
    figure, axis = plt.subplots(figsize=(7, 3.9))
    for case, result in curves.items():
        groups = len(result["level"]) // PLOT_GROUP
        level = result["level"][:groups * PLOT_GROUP].reshape(groups, PLOT_GROUP).max(axis=1)
        centre = result["edges"][:groups * PLOT_GROUP].reshape(groups, PLOT_GROUP).mean(axis=1) + BIN / 2
        axis.plot(centre / 1e9, level, linewidth=1,
                  label=f"{case}, margin {result['worst']['margin']:.1f} dB")

    # draw the mask
    steps = [(LOW, MASK[0][2])]
    for low, high, level in MASK:
        steps += [(low, level), (min(high, HIGH), level)]
    axis.plot([f / 1e9 for f, _ in steps], [level for _, level in steps], color="black",
              linewidth=1.2, label="FCC indoor mask")

    shown = (f"all {total} cases" if len(curves) == total
             else f"the {len(curves)} of {total} cases with the smallest mask margin")
    axis.set_xlim(0, HIGH / 1e9)
    axis.set_ylim(-120, -30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("average PSD (dBm/MHz)")
    axis.set_title(f"{count} pulses with data low, {shown}\n"
                   f"highest 1 MHz bin in each {PLOT_GROUP} MHz, 50 ohm load as 0 dBi\n{label}", fontsize=9)
    axis.legend(fontsize=7, loc="lower center", ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    say(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} written with {shown}")


def save_summary(results, rows, label, count, path=None):
    """What the plot needs besides each case's psd.txt, so that it can be redrawn from this run."""
    summary = {"label": label, "pulses": count,
               "cases": {case: {"margin": result["low"]["worst"]["margin"]} for case, result in results.items()},
               "worst": rows}
    (path or BUILD / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")


def redraw(path=None, figure=DOC / "spectrum.png"):
    """Draw doc/spectrum.png again from the last `make spectrum` run."""
    path = path or BUILD / "summary.json"
    if not path.exists():
        raise SpectrumError(f"{path} is missing; run 'make spectrum' first")
    summary = json.loads(path.read_text())
    margins = {case: entry["margin"] for case, entry in summary["cases"].items()}
    curves = {}
    for case in plot_cases(margins):
        if not (case_folder(case) / "psd.txt").exists():
            raise SpectrumError(f"{case_folder(case) / 'psd.txt'} is missing; run 'make spectrum' again")
        table = np.loadtxt(case_folder(case) / "psd.txt", ndmin=2)
        curves[case] = {"edges": table[:, 0] * 1e6, "level": table[:, 1], "worst": summary["cases"][case]}
    plot(curves, summary["label"], summary["pulses"], len(margins), figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m catapulse.spectrum")
    parser.add_argument("cases", nargs="*", metavar="CASE",
                        help="CORNER or CORNER:VDD:TEMP (default: every corner at its supply and temperature limits)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="cases run at once")
    parser.add_argument("--pulses", type=int, default=PULSES)
    parser.add_argument("--fit-only", action="store_true", help="stop after the pulse fits")
    parser.add_argument("--reuse", action="store_true", help="take the bench runs already in build/spectrum")
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args(argv)
    if args.pulses < 1000 and not args.fit_only:
        print("spectrum: at least 1000 pulses are needed", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print("spectrum: --jobs must be at least 1", file=sys.stderr)
        return 2

    try:
        cases = args.cases or default_cases()
        check_cases(cases)
        label = run_label("python3 -m catapulse.spectrum " + " ".join(argv) if argv else "make spectrum")
    except (SpectrumError, OSError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    say(label)
    say(f"{len(cases)} cases, {min(args.jobs, len(cases))} at a time: {', '.join(cases)}")

    # run the cases side by side
    task = functools.partial(run_case, pulses=args.pulses, bench=not args.reuse, fit_only=args.fit_only)
    results, failures = run_cases(cases, task, args.jobs)
    if failures:
        for case, error in failures.items():
            print(f"spectrum: {case} failed: {error}", file=sys.stderr)
        print(f"spectrum: {len(failures)} of {len(cases)} cases failed, so no summary or plot was written",
              file=sys.stderr)
        return 1
    if args.fit_only:
        say("fits only, no spectrum was computed")
        return 0

    # find the worst case of every band
    try:
        rows = worst_cases(cases, results)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    save_summary(results, rows, label, args.pulses)
    if not args.no_plot:
        chosen = plot_cases({case: result["low"]["worst"]["margin"] for case, result in results.items()})
        plot({case: results[case]["low"] for case in chosen}, label, args.pulses, len(cases))

    # report every case, then the worst of them
    for case, result in results.items():
        say(f"{case}: smallest margin {result['low']['worst']['margin']:.2f} dB with data low, "
            + ", ".join(f"{result[data]['worst']['margin']:.2f} dB with data {data}"
                        for data in model.PATTERNS[1:]))
    print_worst(rows, len(cases))
    missed = [case if data == "low" else f"{case}, data {data}"
              for case, result in results.items() for data in model.PATTERNS
              if result[data]["worst"]["margin"] < 0 or min(entry["margin"] for entry in result[data]["gnss"]) < 0]
    if missed:
        say(f"the mask or a GNSS limit is missed at {', '.join(missed)}")
        return 1
    say(f"the mask and the GNSS limits are met at all {len(cases)} cases")
    return 0


if __name__ == "__main__":
    sys.exit(main())

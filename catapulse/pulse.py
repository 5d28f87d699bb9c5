"""Single-pulse metrics at the antenna load."""

import math
import sys

import numpy as np
from scipy.signal import hilbert

STEP = 0.5e-12
BEFORE_PEAK = 0.5e-9
AFTER_PEAK = 1.5e-9
EDGE = 100e-12
EDGE_SHARE = 0.05
BAND = (3.1e9, 10.6e9)
MIN_POINTS = 20
FFT_POINTS = 1 << 16


class PulseError(ValueError):
    pass


def read_columns(path, columns, error=None):
    """Rows of a whitespace-separated numeric text file with a fixed column count."""
    error = error or PulseError
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise error(f"{path} line {number} has {len(words)} columns, not {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"{path} line {number} is not numeric: {line.strip()[:40]}") from None
    return np.array(rows, dtype=float).reshape(-1, columns)


def load(path):
    """Time and voltage from a two-column text file, as wrdata writes it."""
    table = read_columns(path, 2)
    return check(table[:, 0], table[:, 1])


def check(time, volt):
    """Reject a waveform that no metric can be trusted on."""
    if len(time) < MIN_POINTS:
        raise PulseError(f"only {len(time)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volt))):
        raise PulseError("the waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0)) + 1
        raise PulseError(f"time does not increase at point {where + 1}")
    return time, volt


def resample(time, volt, step=STEP):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, volt)


def window(time, volt):
    """The stretch of the waveform from 0.5 ns before to 1.5 ns after its peak."""
    peak = time[int(np.argmax(np.abs(volt)))]
    keep = (time >= peak - BEFORE_PEAK) & (time <= peak + AFTER_PEAK)
    return time[keep], volt[keep]


def envelope(volt):
    return np.abs(hilbert(volt))


def fwhm(time, env):
    """Width of the envelope's main lobe at half its maximum, with interpolated crossings."""
    top = int(np.argmax(env))
    half = 0.5 * env[top]
    left = top
    while left > 0 and env[left - 1] >= half:
        left -= 1
    right = top
    while right < len(env) - 1 and env[right + 1] >= half:
        right += 1
    if left == 0 or right == len(env) - 1:
        raise PulseError("the envelope does not fall to half its peak inside the window")
    t_left = np.interp(half, [env[left - 1], env[left]], [time[left - 1], time[left]])
    t_right = np.interp(half, [env[right + 1], env[right]], [time[right + 1], time[right]])
    return t_right - t_left


def inband_share(volt, step=STEP, band=BAND):
    """Share of the pulse energy between the band edges, from a zero-padded FFT."""
    points = max(FFT_POINTS, 1 << math.ceil(math.log2(len(volt))))
    energy = np.abs(np.fft.rfft(volt, n=points)) ** 2
    freq = np.fft.rfftfreq(points, d=step)
    total = energy.sum()
    if total <= 0:
        raise PulseError("the pulse holds no energy")
    inside = (freq >= band[0]) & (freq <= band[1])
    return energy[inside].sum() / total


def metrics(time, volt):
    """FWHM of the Hilbert envelope, peak absolute voltage and in-band share of one pulse."""
    time, volt = check(np.asarray(time, float), np.asarray(volt, float))
    grid, fine = resample(time, volt)
    grid, fine = window(grid, fine)
    peak = float(np.max(np.abs(fine)))
    if peak <= 0:
        raise PulseError("the waveform is flat")

    edge_points = int(round(EDGE / STEP))
    if len(fine) < 4 * edge_points:
        raise PulseError("the pulse window is shorter than 0.4 ns")
    head = np.max(np.abs(fine[:edge_points]))
    tail = np.max(np.abs(fine[-edge_points:]))
    if max(head, tail) > EDGE_SHARE * peak:
        side = "start" if head >= tail else "end"
        raise PulseError(f"truncated pulse: {max(head, tail) / peak:.0%} of the peak at the window's {side}")

    return {
        "fwhm_ps": fwhm(grid, envelope(fine)) * 1e12,
        "peak_mv": peak * 1e3,
        "inband_pct": inband_share(fine) * 100,
    }


def report(figures):
    return "".join(f"{name} = {value:.4g}\n" for name, value in figures.items())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python3 -m catapulse.pulse FILE", file=sys.stderr)
        return 2
    try:
        figures = metrics(*load(argv[0]))
    except PulseError as error:
        print(f"pulse: {argv[0]}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

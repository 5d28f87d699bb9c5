"""Damped-sinusoid fit of a bench pulse."""

import math

import numpy as np
from scipy.optimize import least_squares

from catapulse import pulse


class FitError(RuntimeError):
    pass


def damped(time, amplitude, f0, tau, t0):
    """Damped sinusoid that starts at t0 and is zero before it."""
    delay = np.asarray(time, float) - t0
    after = delay >= 0
    out = np.zeros_like(delay)
    out[after] = amplitude * np.exp(-delay[after] / tau) * np.sin(2 * np.pi * f0 * delay[after])
    return out


def damped_peak(amplitude, f0, tau):
    """Largest |v| of the damped sinusoid, at tan(2 pi f0 t) = 2 pi f0 tau."""
    omega = 2 * np.pi * f0
    top = math.atan(omega * tau) / omega
    return abs(amplitude) * math.exp(-top / tau) * math.sin(omega * top)


def damped_spectrum(freq, f0, tau):
    """Fourier transform of the unit damped sinusoid that starts at zero."""
    omega = 2 * np.pi * f0
    return omega / ((1 / tau + 2j * np.pi * freq) ** 2 + omega ** 2)


def canonical(amplitude, f0):
    """The same waveform with a positive frequency, since A sin(-x) is -A sin(x)."""
    if f0 < 0:
        return -amplitude, -f0
    return amplitude, f0


def first_guess(time, volt):
    """Starting values from the zero crossings and the first two extremes."""
    peak = int(np.argmax(np.abs(volt)))
    sign = np.sign(volt[peak])
    after = volt[peak:] * sign
    zero = np.flatnonzero(after[:-1] * after[1:] < 0)
    if len(zero) < 3:
        raise FitError("the pulse does not ring through three zero crossings")
    half_periods = np.diff(time[peak + zero[:3]])
    f0 = 1 / (2 * np.mean(half_periods))

    # decay from the peak to the next extreme of the same sign
    second = np.max(after[zero[1]:zero[2] + 1])
    ratio = volt[peak] * sign / max(second, 1e-6 * abs(volt[peak]))
    tau = 1 / (f0 * math.log(max(ratio, 1.01)))

    quarter = 0.25 / f0
    t0 = time[peak] - quarter
    amplitude = volt[peak] / math.exp(-quarter / tau)
    return np.array([amplitude, f0, tau, t0])


def fit_pulse(time, volt):
    """Least-squares damped sinusoid on a uniform grid, with its quality figures."""
    time, volt = pulse.check(np.asarray(time, float), np.asarray(volt, float))
    grid, fine = pulse.resample(time, volt)
    guess = first_guess(grid, fine)

    # rescale so that every parameter is of order one
    scale = np.array([abs(guess[0]), guess[1], guess[2], 1e-10])
    origin = np.array([0, 0, 0, guess[3]])

    def residual(x):
        amplitude, f0, tau, t0 = origin + x * scale
        return damped(grid, amplitude, f0, tau, t0) - fine

    # start from three onsets, 50 ps apart
    best = None
    for shift in (-0.5, 0.0, 0.5):
        start = (guess - origin) / scale
        start[3] = shift
        result = least_squares(residual, start, method="lm", x_scale=1.0)
        if best is None or result.cost < best.cost:
            best = result
    amplitude, f0, tau, t0 = origin + best.x * scale

    # take the mirror solution back to a positive frequency
    amplitude, f0 = canonical(amplitude, f0)
    if not best.success or not (f0 > 0 and tau > 0 and np.isfinite([amplitude, f0, tau, t0]).all()):
        raise FitError(f"the fit did not converge (f0 {f0:.4g} Hz, tau {tau:.4g} s)")

    fitted = damped(grid, amplitude, f0, tau, t0)
    measured_figures = pulse.metrics(grid, fine)
    fitted_figures = pulse.metrics(grid, fitted)
    return {
        "amplitude": float(amplitude),
        "f0": float(f0),
        "tau": float(tau),
        "t0": float(t0),
        "residual": float(np.sum((fine - fitted) ** 2) / np.sum(fine ** 2)),
        "energy_db": float(10 * np.log10(np.sum(fitted ** 2) / np.sum(fine ** 2))),
        "grid": grid,
        "volt": fine,
        "measured": measured_figures,
        "fitted": fitted_figures,
    }


def fit_error_db(fit, freq):
    """Energy spectrum of the fitted pulse over that of the bench pulse, in dB."""
    grid, volt = fit["grid"], fit["volt"]
    measured = np.sum(volt * np.exp(-2j * np.pi * freq * (grid - fit["t0"]))) * pulse.STEP
    fitted = fit["amplitude"] * damped_spectrum(freq, fit["f0"], fit["tau"])
    return float(20 * np.log10(abs(fitted) / abs(measured)))


def model_pulse(fit, edge):
    """The model's pulse parameters from a fit, with the delay counted from the rising clk edge."""
    return {
        "pulse_peak": damped_peak(fit["amplitude"], fit["f0"], fit["tau"]),
        "pulse_f0": fit["f0"],
        "pulse_tau": fit["tau"],
        "pulse_delay": fit["t0"] - edge,
    }

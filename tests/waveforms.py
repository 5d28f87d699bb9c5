"""Synthetic pulses with known width and spectrum."""

import math

import numpy as np
from scipy.special import gammainc

STEP = 0.25e-12
SIGMA_TO_FWHM = 2 * math.sqrt(2 * math.log(2))


def grid(span=4e-9, centre=1e-9, step=STEP):
    return np.arange(0, span, step) - centre


def gaussian_burst(time, sigma, carrier, amplitude=0.2, rise_sigma=None):
    """A cosine carrier under a Gaussian envelope, with its own rise width if given."""
    rise = sigma if rise_sigma is None else rise_sigma
    width = np.where(time < 0, rise, sigma)
    env = amplitude * np.exp(-time ** 2 / (2 * width ** 2))
    return env * np.cos(2 * np.pi * carrier * time)


def burst_inband(sigma, carrier, band=(3.1e9, 10.6e9)):
    """In-band share of a Gaussian burst: its energy spectrum is a Gaussian about the carrier."""
    spread = 1 / (2 * math.sqrt(2) * math.pi * sigma)
    cdf = lambda f: 0.5 * (1 + math.erf((f - carrier) / (spread * math.sqrt(2))))
    return cdf(band[1]) - cdf(band[0])


def gaussian_derivative(time, tau, order, amplitude=0.2):
    """The order-th time derivative of exp(-t^2 / 2 tau^2), scaled to the given peak."""
    x = time / tau
    hermite = np.polynomial.hermite_e.HermiteE.basis(order)(x)
    shape = (-1) ** order * hermite * np.exp(-x ** 2 / 2)
    return amplitude * shape / np.max(np.abs(shape))


def derivative_inband(tau, order, band=(3.1e9, 10.6e9)):
    """In-band share from the energy spectrum f^(2n) exp(-4 pi^2 tau^2 f^2), integrated in closed form."""
    a = 4 * math.pi ** 2 * tau ** 2
    shape = order + 0.5
    return gammainc(shape, a * band[1] ** 2) - gammainc(shape, a * band[0] ** 2)


def write(path, time, volt):
    np.savetxt(path, np.column_stack((time, volt)), fmt="%.9e")
    return path


def carrier_burst(time, centre, amplitude, sigma=60e-12, carrier=6.5e9):
    """A pulse at the load: a 6.5 GHz carrier under a Gaussian envelope about its centre."""
    x = time - centre
    return amplitude * np.exp(-x ** 2 / (2 * sigma ** 2)) * np.cos(2 * np.pi * carrier * x)


def train_grid(end, centres, edges, points=20001):
    """A time grid for a run: even points, 2 ps through each pulse and fine points about each edge."""
    pieces = [np.linspace(0, end, points)]
    for centre in centres:
        pieces.append(np.arange(centre - 1e-9, centre + 1e-9, 2e-12))
    for edge in edges:
        pieces.append(edge + np.linspace(-2e-9, 2e-9, 41))
    time = np.unique(np.concatenate(pieces))
    return time[(time >= 0) & (time <= end)]

"""Single-pulse metrics against pulses of known width and spectrum."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import waveforms
from catapulse import pulse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "catapulse.pulse", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# Gaussian bursts, narrow-band enough for the envelope to be the Gaussian
@pytest.mark.parametrize("sigma", [60e-12, 90e-12, 120e-12])
def test_burst_width_and_band(sigma):
    time = waveforms.grid()
    volt = waveforms.gaussian_burst(time, sigma, 6.5e9)
    figures = pulse.metrics(time, volt)
    assert figures["fwhm_ps"] == pytest.approx(waveforms.SIGMA_TO_FWHM * sigma * 1e12, rel=0.01)
    assert figures["inband_pct"] == pytest.approx(100 * waveforms.burst_inband(sigma, 6.5e9), abs=0.3)
    assert figures["peak_mv"] == pytest.approx(200, rel=0.002)


def test_width_doubles_with_time_scale():
    time = waveforms.grid()
    narrow = pulse.metrics(time, waveforms.gaussian_burst(time, 60e-12, 6.5e9))
    wide = pulse.metrics(time, waveforms.gaussian_burst(time, 120e-12, 6.5e9))
    assert wide["fwhm_ps"] / narrow["fwhm_ps"] == pytest.approx(2.0, rel=0.01)


# An asymmetric envelope catches a width taken from one edge twice
@pytest.mark.parametrize("rise, fall", [(25e-12, 90e-12), (90e-12, 25e-12)])
def test_asymmetric_envelope(rise, fall):
    time = waveforms.grid()
    volt = waveforms.gaussian_burst(time, fall, 6.5e9, rise_sigma=rise)
    figures = pulse.metrics(time, volt)
    expected = 0.5 * waveforms.SIGMA_TO_FWHM * (rise + fall) * 1e12
    assert figures["fwhm_ps"] == pytest.approx(expected, rel=0.03)


# Gaussian derivatives: in-band share from the closed-form spectrum
@pytest.mark.parametrize("order, tau", [(1, 30e-12), (2, 40e-12), (5, 50e-12), (7, 45e-12)])
def test_derivative_band(order, tau):
    time = waveforms.grid()
    volt = waveforms.gaussian_derivative(time, tau, order)
    figures = pulse.metrics(time, volt)
    assert figures["inband_pct"] == pytest.approx(100 * waveforms.derivative_inband(tau, order), abs=0.3)


def test_band_moves_out_with_carrier():
    time = waveforms.grid()
    inside = pulse.metrics(time, waveforms.gaussian_burst(time, 80e-12, 6.5e9))
    above = pulse.metrics(time, waveforms.gaussian_burst(time, 80e-12, 12e9))
    assert inside["inband_pct"] > 95
    assert above["inband_pct"] == pytest.approx(100 * waveforms.burst_inband(80e-12, 12e9), abs=0.5)
    assert above["inband_pct"] < 25


# Peak is absolute: the larger lobe wins in either sign and either order
@pytest.mark.parametrize("first, second", [(0.15, -0.25), (-0.25, 0.15), (0.25, -0.15), (-0.15, 0.25)])
def test_peak_picks_larger_lobe(first, second):
    time = waveforms.grid()
    envelope = lambda centre: np.exp(-(time - centre) ** 2 / (2 * (30e-12) ** 2))
    volt = first * envelope(0) + second * envelope(100e-12)
    figures = pulse.metrics(time, volt)
    assert figures["peak_mv"] == pytest.approx(1000 * max(abs(first), abs(second)), rel=0.01)


def test_sign_does_not_change_figures():
    time = waveforms.grid()
    volt = waveforms.gaussian_derivative(time, 45e-12, 3)
    plus, minus = pulse.metrics(time, volt), pulse.metrics(time, -volt)
    for name in plus:
        assert plus[name] == pytest.approx(minus[name], rel=1e-9)


def test_uneven_steps_resample_alike():
    time = waveforms.grid()
    volt = waveforms.gaussian_burst(time, 60e-12, 6.5e9)
    rng = np.random.default_rng(7)
    keep = np.sort(np.concatenate(([0, len(time) - 1], rng.choice(len(time), len(time) // 3, replace=False))))
    sparse = pulse.metrics(np.unique(time[keep]), volt[np.unique(keep)])
    dense = pulse.metrics(time, volt)
    assert sparse["fwhm_ps"] == pytest.approx(dense["fwhm_ps"], rel=0.01)
    assert sparse["inband_pct"] == pytest.approx(dense["inband_pct"], abs=0.5)


# Command line on a good file
def test_cli_prints_figures(tmp_path):
    time = waveforms.grid()
    path = waveforms.write(tmp_path / "burst.txt", time, waveforms.gaussian_burst(time, 60e-12, 6.5e9))
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert set(figures) == {"fwhm_ps", "peak_mv", "inband_pct"}
    assert figures["fwhm_ps"] == pytest.approx(141.3, rel=0.01)


# Inputs that must fail, each with a one-line reason
def bad_inputs(tmp_path):
    time = waveforms.grid()
    burst = waveforms.gaussian_burst(time, 60e-12, 6.5e9)
    cut = time < 0.02e-9
    repeated = time.copy()
    repeated[500] = repeated[499]
    backwards = time.copy()
    backwards[800:900] = backwards[800:900][::-1]
    holes = burst.copy()
    holes[1200] = np.nan
    cases = {
        "truncated at the peak": waveforms.write(tmp_path / "cut.txt", time[cut], burst[cut]),
        "truncated at the start": waveforms.write(tmp_path / "late.txt", time[time > -0.05e-9], burst[time > -0.05e-9]),
        "repeated time": waveforms.write(tmp_path / "repeat.txt", repeated, burst),
        "time runs backwards": waveforms.write(tmp_path / "back.txt", backwards, burst),
        "NaN": waveforms.write(tmp_path / "nan.txt", time, holes),
        "too few points": waveforms.write(tmp_path / "few.txt", time[:10], burst[:10]),
        "flat": waveforms.write(tmp_path / "flat.txt", time, np.zeros_like(time)),
        "three columns": tmp_path / "three.txt",
        "garbled": CASES / "garbled.txt",
        "missing": tmp_path / "absent.txt",
        "empty": tmp_path / "empty.txt",
    }
    np.savetxt(cases["three columns"], np.column_stack((time, burst, burst)))
    cases["empty"].write_text("")
    return cases


@pytest.mark.parametrize("name", ["truncated at the peak", "truncated at the start", "repeated time",
                                  "time runs backwards", "NaN", "too few points", "flat", "three columns",
                                  "garbled", "missing", "empty"])
def test_bad_input_fails(tmp_path, name):
    path = bad_inputs(tmp_path)[name]
    result = run_cli(path)
    assert result.returncode != 0
    assert result.stdout == ""
    reason = result.stderr.strip().splitlines()
    assert len(reason) == 1 and reason[0].startswith("pulse: ")


def test_truncation_reason_names_it(tmp_path):
    path = bad_inputs(tmp_path)["truncated at the peak"]
    assert "truncated" in run_cli(path).stderr

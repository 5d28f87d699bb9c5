"""Long-train spectrum on trains of known power and lines."""

import json
import math

import numpy as np
import pytest

from catapulse import model, spectrum
from catapulse.fit import FitError, canonical, damped, damped_peak, damped_spectrum, fit_pulse

AMPLITUDE = -0.23
F0 = 6.24e9
TAU = 177e-12


def periodic_train(count, rate, amplitude=AMPLITUDE, f0=F0, tau=TAU, jitter=0.0, seed=1):
    rng = np.random.default_rng(seed)
    start = 2e-6 + np.arange(count) / rate + jitter * rng.standard_normal(count)
    return np.column_stack((np.arange(count), start, np.full(count, amplitude),
                            np.full(count, f0), np.full(count, tau)))


def write_pulses(path, table):
    path.write_text("".join(f"{int(row[0])} {row[1]:.15e} {row[2]:.9g} {row[3]:.9g} {row[4]:.9g}\n"
                            for row in table))


def train_energy(table, step=0.05e-12, span=5e-9):
    """Energy of the train in V^2 s, integrated numerically pulse by pulse."""
    local = np.arange(0, span, step)
    total = 0.0
    for _, _, amplitude, f0, tau in table:
        volt = damped(local, amplitude, f0, tau, 0.0)
        total += np.trapezoid(volt ** 2, local)
    return total


# Fit of a damped sinusoid sampled on an uneven grid, as ngspice writes it
def test_fit_recovers_parameters():
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(0.5e-12, 3e-12, 1800))
    volt = damped(time, AMPLITUDE, F0, TAU, 0.5e-9)
    fit = fit_pulse(time, volt)
    print(f"fit: A {fit['amplitude']:.5f} V, f0 {fit['f0']:.5g} Hz, tau {fit['tau']:.4g} s")
    assert fit["amplitude"] == pytest.approx(AMPLITUDE, rel=5e-3)
    assert fit["f0"] == pytest.approx(F0, rel=1e-3)
    assert fit["tau"] == pytest.approx(TAU, rel=5e-3)
    assert fit["t0"] == pytest.approx(0.5e-9, abs=1e-12)
    assert fit["residual"] < 1e-4


# The least-squares fit can land on the mirror solution, a negative frequency with the amplitude's sign kept
def test_canonical_takes_the_mirror_solution_back():
    time = np.linspace(0, 2e-9, 2001)
    amplitude, f0 = canonical(-AMPLITUDE, -F0)
    assert (amplitude, f0) == (AMPLITUDE, F0)
    assert np.allclose(damped(time, amplitude, f0, TAU, 0.1e-9), damped(time, -AMPLITUDE, -F0, TAU, 0.1e-9))
    assert canonical(-AMPLITUDE, F0) == (-AMPLITUDE, F0)
    assert canonical(AMPLITUDE, F0) == (AMPLITUDE, F0)


def test_fit_rejects_a_flat_pulse():
    time = np.linspace(0, 3e-9, 500)
    with pytest.raises(FitError):
        fit_pulse(time, 1e-3 * np.exp(-time / 1e-9))


def test_peak_in_closed_form():
    time = np.arange(0, 2e-9, 0.01e-12)
    numeric = np.max(np.abs(damped(time, AMPLITUDE, F0, TAU, 0.0)))
    assert damped_peak(AMPLITUDE, F0, TAU) == pytest.approx(numeric, rel=1e-6)


@pytest.mark.parametrize("freq", [1e9, 3.1e9, 6.24e9, 10.6e9])
def test_transform_in_closed_form(freq):
    time = np.arange(0, 6e-9, 0.02e-12)
    volt = damped(time, 1.0, F0, TAU, 0.0)
    numeric = np.trapezoid(volt * np.exp(-2j * np.pi * freq * time), time)
    assert damped_spectrum(freq, F0, TAU) == pytest.approx(numeric, rel=1e-4)


# Parseval: the PSD over all frequencies holds the train's mean power
def test_total_power_matches_time_domain():
    table = periodic_train(30, 0.95e6, jitter=2e-9)
    table[::2, 2] *= 0.8
    table[1::3, 3] *= 1.05
    table[::2, 4] *= 1.1
    edges, density, details = spectrum.psd(table, low=0, high=40e9)
    from_psd = np.sum(density) * spectrum.BIN
    from_time = train_energy(table) / (spectrum.LOAD * details["duration"])
    print(f"power: {from_psd:.6g} W from the PSD, {from_time:.6g} W in time, {details['shapes']} shapes")
    assert details["shapes"] == 4
    assert from_psd == pytest.approx(from_time, rel=0.01)


# A line alone in its bin carries the Fourier series power of the periodic train
def test_single_line_power_and_place():
    rate = 2.3e6
    table = periodic_train(400, rate)
    harmonic = next(k for k in range(2600, 2700) if 0.4 <= (k * rate / 1e6) % 1 <= 0.6)
    line = harmonic * rate
    edges, density, _ = spectrum.psd(table, low=line - 5e6, high=line + 5e6)
    level = spectrum.dbm_per_mhz(density)
    home = int(np.flatnonzero((edges <= line) & (edges + spectrum.BIN > line))[0])
    coefficient = rate * AMPLITUDE * damped_spectrum(line, F0, TAU)
    expected = 10 * np.log10(2 * abs(coefficient) ** 2 / spectrum.LOAD * 1e3)
    print(f"line: {line / 1e9:.6f} GHz, {level[home]:.3f} dBm/MHz, expected {expected:.3f}")
    assert int(np.argmax(level)) == home
    assert level[home] == pytest.approx(expected, abs=0.1)
    empty = [k for k in range(len(edges)) if not np.any(
        (np.arange(harmonic - 5, harmonic + 6) * rate >= edges[k])
        & (np.arange(harmonic - 5, harmonic + 6) * rate < edges[k] + spectrum.BIN))]
    assert empty
    assert np.all(level[empty] < expected - 20)


# A train near 0.95 MHz with bins of one and two lines
def test_bins_hold_one_or_two_lines():
    rate = 0.95e6
    table = periodic_train(300, rate)
    edges, density, _ = spectrum.psd(table, low=5.9e9, high=5.95e9)
    level = spectrum.dbm_per_mhz(density)
    lines = np.array([np.sum((np.arange(6000, 6300) * rate >= low)
                             & (np.arange(6000, 6300) * rate < low + spectrum.BIN)) for low in edges])
    assert set(lines) == {1, 2}
    two, one = level[lines == 2].mean(), level[lines == 1].mean()
    print(f"bins: {one:.2f} dBm/MHz with one line, {two:.2f} with two")
    assert two - one == pytest.approx(10 * math.log10(2), abs=0.3)


def test_mask_levels():
    freq = np.array([0.5e9, 0.96e9, 1.6e9, 1.61e9, 1.99e9, 3.0999e9, 3.1e9, 10.599e9, 10.6e9, 12e9])
    limit = spectrum.mask(freq)
    assert np.isnan(limit[0])
    assert list(limit[1:]) == [-75.3, -75.3, -53.3, -51.3, -51.3, -41.3, -41.3, -51.3, -51.3]


def test_margins_per_band():
    edges = np.arange(960, 12000) * 1e6
    level = np.full(edges.shape, -90.0)
    level[edges == 1609e6] = -76.3
    level[edges == 6000e6] = -40.0
    found = {entry["band"][0]: entry for entry in spectrum.margins(edges, level)}
    assert found[0.96e9]["margin"] == pytest.approx(1.0)
    assert found[0.96e9]["freq"] == pytest.approx(1609.5e6)
    assert found[3.1e9]["margin"] == pytest.approx(-1.3)
    assert found[10.6e9]["margin"] == pytest.approx(38.7)


def test_params_merge(tmp_path):
    params = model.read_params(model.ROOT / "tests" / "cases" / "model_ideal.txt")
    fitted = {"pulse_peak": 0.18, "pulse_f0": 6.2e9, "pulse_tau": 1.8e-10, "pulse_delay": 3e-10}
    merged, replaced = spectrum.merge_params(params, fitted)
    assert replaced["pulse_f0"] == (6.5e9, 6.2e9)
    model.write_params(merged, tmp_path / "merged.txt", ["merged"])
    assert model.read_params(tmp_path / "merged.txt") == pytest.approx(merged)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.merge_params(params, {"pulse_f0": 6e9})


def test_pulses_file(tmp_path):
    table = periodic_train(20, 0.95e6)
    path = tmp_path / "pulses.txt"
    write_pulses(path, table)
    assert np.allclose(spectrum.read_pulses(path, expected=20), table, rtol=1e-12)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_pulses(path, expected=1000)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_pulses(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", ["3 4.2e-6 -0.2 6e9\n", "3 4.2e-6 -0.2 6e9 x\n",
                                  "3 1e-6 -0.2 6e9 1.7e-10\n", "3 4.2e-6 -0.2 -6e9 1.7e-10\n"])
def test_pulses_reject_garbled(tmp_path, line):
    path = tmp_path / "pulses.txt"
    write_pulses(path, periodic_train(3, 0.95e6))
    path.write_text(path.read_text() + line)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_pulses(path)


def test_run_folder(tmp_path):
    (tmp_path / "tt_temp_-40.0_vdd_1.08").mkdir()
    (tmp_path / "tt_temp_27.0_vdd_1.2").mkdir()
    assert spectrum.run_folder(tmp_path, "tt", 1.2, 27.0).name == "tt_temp_27.0_vdd_1.2"
    (tmp_path / "tt").mkdir()
    assert spectrum.run_folder(tmp_path, "tt", 1.2, 27.0).name == "tt"
    with pytest.raises(spectrum.SpectrumError):
        spectrum.run_folder(tmp_path, "slow_mixed", 1.08, 85.0)


def test_corner_conditions():
    assert spectrum.corner_conditions("tt") == (1.2, 27.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.corner_conditions("no_such_corner")


# A train from a pulses file, through the figures a corner prints
def test_analyse_train_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spectrum, "BUILD", tmp_path)
    (tmp_path / "tt").mkdir()
    time = np.arange(0, 3.2e-9, 1e-12)
    fit = fit_pulse(time, damped(time, AMPLITUDE, F0, TAU, 0.5e-9))
    write_pulses(tmp_path / "pulses.txt", periodic_train(1000, 0.95e6, jitter=1e-9))
    table = spectrum.read_pulses(tmp_path / "pulses.txt", expected=1000)
    result = spectrum.analyse("tt", table, fit)
    printed = capsys.readouterr().out
    assert result["rate"] == pytest.approx(0.95e6, rel=1e-4)
    assert "smallest margin" in printed and "+0.00 dB" in printed
    assert (tmp_path / "tt" / "psd.txt").exists()
    assert 5.5e9 < result["edges"][np.argmax(result["level"])] < 7e9
    assert result["worst"]["margin"] > 0


def test_missing_runs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spectrum, "BUILD", tmp_path)
    assert spectrum.main(["--reuse", "--fit-only", "tt", "fast_hot:1.32:-40", "-j", "2"]) == 1
    printed = capsys.readouterr().err
    assert "tt failed: no run of tt" in printed
    assert "fast_hot:1.32:-40 failed: no run of fast_hot" in printed
    assert "2 of 2 cases failed" in printed
    assert not (tmp_path / "summary.json").exists()
    assert spectrum.main(["--reuse", "no_such_corner"]) == 1
    assert spectrum.main(["--reuse", "tt", "tt:1.2:27", "tt"]) == 1
    assert spectrum.main(["--pulses", "10", "tt"]) == 2
    assert spectrum.main(["--jobs", "0", "tt"]) == 2


def test_gnss_line_matches_psd_power():
    rate = 0.95e6
    table = periodic_train(400, rate)
    lines = spectrum.gnss_lines(table)
    assert [entry["band"] for entry in lines] == list(spectrum.GNSS)
    top = lines[1]
    assert top["margin"] == pytest.approx(spectrum.GNSS_LIMIT - top["level"])

    # the 1 MHz bin that holds the line carries its power and its neighbour's, if any
    edges, density, _ = spectrum.psd(table, low=1559e6, high=1611e6)
    k = int(np.searchsorted(edges, top["freq"], side="right")) - 1
    harmonics = np.arange(np.ceil(edges[k] / rate), np.ceil((edges[k] + 1e6) / rate))
    power = 2 * np.abs(AMPLITUDE * damped_spectrum(harmonics * rate, F0, TAU)) ** 2 * rate ** 2 / 50
    assert 10 * np.log10(power.max() / 1e-3) == pytest.approx(top["level"], abs=0.01)
    assert density[k] * 1e6 == pytest.approx(power.sum(), rel=0.05)


def test_case_conditions():
    assert spectrum.corner_conditions("slow_cold:1.32:85") == (1.32, 85.0)
    assert spectrum.corner_conditions("tt") == (1.2, 27.0)
    assert spectrum.corner_name("fast_hot:1.32:-40") == "fast_hot"
    with pytest.raises(spectrum.SpectrumError):
        spectrum.corner_conditions("slow_cold:1.32")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.corner_conditions("no_such_corner")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.corner_conditions("no_such_corner:1.32:85")


def test_default_cases_from_limits():
    cases = spectrum.default_cases()
    print(f"default cases: {len(cases)}, {cases[0]} to {cases[-1]}")
    corners = ("tt", "slow_cold", "fast_hot", "slow_mixed", "fast_mixed")
    assert len(cases) == 20
    assert set(cases) == {f"{corner}:{vdd}:{temp}" for corner in corners
                          for vdd in ("1.08", "1.32") for temp in ("-40", "85")}
    assert cases[:4] == ["tt:1.08:-40", "tt:1.08:85", "tt:1.32:-40", "tt:1.32:85"]
    assert spectrum.corner_conditions(cases[-1]) == (1.32, 85.0)
    spectrum.check_cases(cases)


def test_default_cases_follow_the_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(
        '[[corner]]\nname = "a"\nvdd = 1.2\ntemp = 27\n\n[[corner]]\nname = "b"\nvdd = 1.2\ntemp = 27\n\n'
        '[[spec]]\nname = "peak"\nfigure = "pulse.peak_mv"\nat = {vdd = [1.3, 1.1], temp = 0}\n\n'
        '[[spec]]\nname = "rate"\nfigure = "osc.rate_mhz"\nat = {vdd = [0.9], temp = [125]}\n')
    assert spectrum.default_cases(limits) == ["a:1.1:0", "a:1.3:0", "b:1.1:0", "b:1.3:0"]

    # no pulse row, no corners, or a file that does not parse
    limits.write_text('[[corner]]\nname = "a"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(spectrum.SpectrumError, match="no pulse row"):
        spectrum.default_cases(limits)
    limits.write_text('[[spec]]\nname = "peak"\nfigure = "pulse.peak_mv"\nat = {vdd = [1.1], temp = [0]}\n')
    with pytest.raises(spectrum.SpectrumError, match="no corners"):
        spectrum.default_cases(limits)
    limits.write_text('[[corner]\nname = "a"\n')
    with pytest.raises(spectrum.SpectrumError):
        spectrum.default_cases(limits)


def test_cases_checked_before_running():
    with pytest.raises(spectrum.SpectrumError, match="share a run folder"):
        spectrum.check_cases(["tt", "fast_hot:1.32:85", "fast_hot:1.32:85"])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.check_cases(["tt", "slow_cold:1.32"])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.check_cases([])


def case_result(margin=20.0, gnss=3.0):
    """A case's result with the given smallest margins, the same for both data patterns."""
    bands = [{"band": (low, high), "limit": limit, "margin": margin + 10 * number,
              "freq": min(high, 12e9) - 0.5e6} for number, (low, high, limit) in enumerate(spectrum.MASK)]
    lines = [{"band": band, "freq": band[1] - 1e6, "level": spectrum.GNSS_LIMIT - gnss - number,
              "margin": gnss + number} for number, band in enumerate(spectrum.GNSS)]
    entry = {"bands": bands, "worst": bands[0], "gnss": lines}
    return {data: {key: (list(value) if isinstance(value, list) else value) for key, value in entry.items()}
            for data in model.PATTERNS}


def worst_row(rows, band, data="low"):
    return next(row for row in rows if row["band"] == band and row["data"] == data)


@pytest.mark.parametrize("order", [("tt:1.08:85", "fast_hot:1.32:-40"), ("fast_hot:1.32:-40", "tt:1.08:85")])
def test_worst_case_either_order(order):
    first, second = order
    low_band = spectrum.band_name(spectrum.MASK[0][:2])
    top_line = spectrum.gnss_name(spectrum.GNSS[1])

    # the second case is worse in the mask, the first at the GNSS lines
    results = {first: case_result(margin=12.5, gnss=0.4), second: case_result(margin=9.25, gnss=1.5)}
    rows = spectrum.worst_cases(list(order), results)
    assert len(rows) == (len(spectrum.MASK) + len(spectrum.GNSS)) * len(model.PATTERNS)
    for data in model.PATTERNS:
        assert worst_row(rows, low_band, data)["case"] == second
        assert worst_row(rows, low_band, data)["margin"] == pytest.approx(9.25)
        assert worst_row(rows, low_band, data)["freq"] == pytest.approx(1609.5e6)
        assert worst_row(rows, top_line, data)["case"] == first
        assert worst_row(rows, top_line, data)["margin"] == pytest.approx(1.4)

    # one pattern alone can set the worst case
    results[first]["random"]["bands"][3] = {**results[first]["random"]["bands"][3], "margin": 1.0}
    rows = spectrum.worst_cases(list(order), results)
    wide_band = spectrum.band_name(spectrum.MASK[3][:2])
    assert worst_row(rows, wide_band, "random")["case"] == first
    assert worst_row(rows, wide_band, "low")["case"] == second
    worst = min(rows, key=lambda row: row["margin"])
    assert (worst["case"], worst["band"], worst["margin"]) == (first, spectrum.gnss_name(spectrum.GNSS[0]), 0.4)


def test_worst_case_printed(capsys):
    results = {"tt": case_result(margin=8.0), "slow_mixed": case_result(margin=-1.5, gnss=2.0)}
    rows = spectrum.worst_cases(["tt", "slow_mixed"], results)
    spectrum.print_worst(rows, 2)
    printed = capsys.readouterr().out
    assert "worst case of 2 in each band" in printed
    assert "smallest margin of all -1.50 dB in 0.96 to 1.61 GHz with data low at slow_mixed" in printed


def drop_band(result):
    result["low"]["bands"] = result["low"]["bands"][1:]


def drop_line(result):
    result["random"]["gnss"] = result["random"]["gnss"][:1]


def set_margin(value):
    def change(result):
        result["random"]["bands"][2] = {**result["random"]["bands"][2], "margin": value}
    return change


def drop_freq(result):
    result["low"]["gnss"][0] = {key: value for key, value in result["low"]["gnss"][0].items() if key != "freq"}


@pytest.mark.parametrize("garble", [drop_band, drop_line, set_margin(None), set_margin(float("nan")),
                                    set_margin("12.0"), set_margin(True), drop_freq,
                                    lambda result: result.pop("random"),
                                    lambda result: result["low"].pop("gnss")])
def test_worst_case_rejects_garbled(garble):
    results = {"tt": case_result(), "fast_mixed": case_result(margin=15.0)}
    garble(results["fast_mixed"])
    with pytest.raises(spectrum.SpectrumError, match="fast_mixed"):
        spectrum.worst_cases(["tt", "fast_mixed"], results)


def test_worst_case_needs_every_case():
    with pytest.raises(spectrum.SpectrumError, match="no result for slow_cold:1.08:-40"):
        spectrum.worst_cases(["tt", "slow_cold:1.08:-40"], {"tt": case_result()})
    with pytest.raises(spectrum.SpectrumError, match="tt"):
        spectrum.worst_cases(["tt"], {"tt": None})
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst_cases([], {})


# A failing case leaves the others to finish in the pool
def test_pool_keeps_going_after_a_failure(capsys):
    results, failures = spectrum.run_cases(["tt", "no_such_corner", "slow_cold:1.32:85"],
                                           spectrum.corner_conditions, 2)
    printed = capsys.readouterr().out
    assert results == {"tt": (1.2, 27.0), "slow_cold:1.32:85": (1.32, 85.0)}
    assert list(failures) == ["no_such_corner"]
    assert "corner no_such_corner is not in" in failures["no_such_corner"]
    assert "no_such_corner failed" in printed and "tt done" in printed


def test_plot_shows_the_worst_cases(tmp_path, monkeypatch):
    monkeypatch.setattr(spectrum, "BUILD", tmp_path)
    cases = spectrum.default_cases()
    margins = {case: 20.0 - number % 7 - 0.1 * number for number, case in enumerate(cases)}
    chosen = spectrum.plot_cases(margins)
    assert chosen == sorted(cases, key=margins.get)[:spectrum.PLOT_CASES]
    assert spectrum.plot_cases({"tt": 3.0, "fast_hot": 2.0}) == ["fast_hot", "tt"]

    # redraw from a summary of 20 cases
    edges = np.arange(960, 12000) * 1e6
    for case, margin in margins.items():
        spectrum.case_folder(case).mkdir()
        np.savetxt(spectrum.case_folder(case) / "psd.txt",
                   np.column_stack((edges / 1e6, np.full(edges.shape, -80.0 - margin))), fmt="%.6f")
    (tmp_path / "summary.json").write_text(json.dumps(
        {"label": "test", "pulses": 1000, "cases": {case: {"margin": margin} for case, margin in margins.items()}}))
    spectrum.redraw(figure=tmp_path / "spectrum.png")
    assert (tmp_path / "spectrum.png").stat().st_size > 0
    with pytest.raises(spectrum.SpectrumError):
        spectrum.redraw(tmp_path / "absent.json", figure=tmp_path / "absent.png")

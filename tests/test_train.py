"""Pulse-train figures on synthetic transmitter runs."""

import numpy as np
import pytest

from catapulse import post, train
from waveforms import carrier_burst as burst, train_grid

VDD = 1.2
PERIOD = 1.05e-6
ENABLE = 0.2e-6
FIRST_EDGE = 0.9e-6
DELAY = 0.3e-9




def run(end=8.5e-6, at_rise=0.2, at_fall=0.0, spurs=(), skip=(), idle=2e-6, charge=1e-12, peaks=None):
    """A run with clk, a pulse after each rising edge and optional extras.

    peaks maps the index of a rising edge to the amplitude of its own pulse.
    """
    peaks = peaks or {}
    rises = np.arange(FIRST_EDGE, end - 10e-9, PERIOD)
    falls = rises + 0.5 * PERIOD
    kept = [k for k in range(len(rises)) if k not in skip]
    centres = [rises[k] + DELAY for k in kept]
    time = train_grid(end, list(centres) + [f + DELAY for f in falls] + [s[0] for s in spurs],
                      np.concatenate((rises, falls, [ENABLE])))

    load = np.zeros_like(time)
    for k, centre in zip(kept, centres):
        load += burst(time, centre, peaks.get(k, at_rise))
    if at_fall:
        for f in falls:
            if f + DELAY < end:
                load += burst(time, f + DELAY, at_fall)
    for centre, amplitude in spurs:
        load += burst(time, centre, amplitude)

    clk = np.zeros_like(time)
    for r, f in zip(rises, falls):
        clk += VDD * ((time >= r) & (time < f))
    pd = np.where(time < ENABLE, VDD, 0.0)
    supply = np.full_like(time, VDD)
    current = np.full_like(time, idle)
    for centre in centres:
        current += charge / 100e-12 * (np.abs(time - centre) < 50e-12)
    return time, load, clk, pd, supply, current


def figures(*args, **kwargs):
    result, notes = train.figures(*run(*args, **kwargs), VDD)
    return result


def figures_and_notes(*args, **kwargs):
    return train.figures(*run(*args, **kwargs), VDD)


def test_clean_train():
    result = figures()
    assert result["valid_pulses"] == 8
    assert result["clean_periods"] == 7
    assert result["first_pulse_us"] == pytest.approx((FIRST_EDGE + DELAY - ENABLE) * 1e6, abs=1e-4)
    assert result["rate_mhz"] == pytest.approx(1 / PERIOD * 1e-6, rel=1e-4)


def test_power_counts_idle_and_charge():
    result = figures(idle=2e-6, charge=2e-12)
    expected = VDD * (2e-6 + 2e-12 / PERIOD)
    assert result["power_uw"] == pytest.approx(expected * 1e6, rel=0.02)
    doubled = figures(idle=4e-6, charge=2e-12)
    assert doubled["power_uw"] - result["power_uw"] == pytest.approx(VDD * 2e-6 * 1e6, rel=0.01)


def test_pulse_at_every_falling_edge_gives_zero():
    assert figures(at_fall=0.12)["clean_periods"] == 0


def test_small_spur_at_falling_edges_gives_zero():
    assert figures(at_fall=0.06)["clean_periods"] == 0


def test_spur_in_one_period_gives_zero():
    assert figures(spurs=[(4.0e-6, 0.05)])["clean_periods"] == 0


def test_spur_before_first_pulse_gives_zero():
    assert figures(spurs=[(0.5e-6, 0.05)])["clean_periods"] == 0


def test_spur_below_threshold_is_ignored():
    assert figures(spurs=[(4.0e-6, 0.02)])["clean_periods"] == 7


def test_missing_pulse_gives_zero():
    assert figures(skip=(3,))["clean_periods"] == 0


def test_weak_pulses_are_not_valid():
    result = figures(at_rise=0.08)
    assert result["valid_pulses"] == 0
    assert result["clean_periods"] == 0
    assert "first_pulse_us" not in result and "power_uw" not in result


def test_pulses_only_at_falling_edges_give_zero():
    result = figures(at_rise=0.0, at_fall=0.2)
    assert result["valid_pulses"] >= 6
    assert result["clean_periods"] == 0


def test_first_pulse_is_the_earliest_valid():
    late = figures(skip=(0,))
    assert late["first_pulse_us"] == pytest.approx((FIRST_EDGE + PERIOD + DELAY - ENABLE) * 1e6, abs=1e-4)


def test_first_ratio_known_answers():
    assert figures()["first_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures(peaks={0: 0.3})["first_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert figures(peaks={0: 0.16})["first_ratio"] == pytest.approx(0.8, rel=1e-3)


def test_first_ratio_takes_median_of_later_pulses():
    result = figures(peaks={0: 0.3, 4: 0.6})
    assert result["first_ratio"] == pytest.approx(1.5, rel=1e-3)


def test_first_ratio_ignores_spurs_below_valid():
    spurs = [(0.5e-6, 0.09), (4.0e-6, 0.06), (6.0e-6, 0.09)]
    result = figures(peaks={0: 0.3}, spurs=spurs)
    assert result["valid_pulses"] == 8
    assert result["first_ratio"] == pytest.approx(1.5, rel=1e-3)


def test_first_ratio_ignores_pulse_before_enable():
    result = figures(peaks={0: 0.3}, spurs=[(0.1e-6, 0.6)])
    assert result["first_ratio"] == pytest.approx(1.5, rel=1e-3)


def test_first_ratio_starts_at_first_valid_pulse():
    result = figures(peaks={0: 0.08, 1: 0.3})
    assert result["first_ratio"] == pytest.approx(1.5, rel=1e-3)


def test_first_ratio_needs_two_valid_pulses():
    for kwargs in ({"skip": range(1, 8)}, {"at_rise": 0.08}, {"at_rise": 0.08, "peaks": {2: 0.2}}):
        result, notes = figures_and_notes(**kwargs)
        assert "first_ratio" not in result
        assert any(note.startswith("first_ratio:") for note in notes)


def test_events_keep_peak_of_larger_lobe_both_orders():
    time = np.arange(0, 4e-9, 1e-12)
    for first, second in ((0.12, -0.3), (-0.3, 0.12)):
        load = burst(time, 1.0e-9, first, sigma=30e-12) + burst(time, 1.2e-9, second, sigma=30e-12)
        found = train.events(time, load)
        assert len(found) == 1
        assert found[0].peak == pytest.approx(0.3, rel=0.02)


def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    signal = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert train.crossings(time, signal, 0.5, rising=True) == pytest.approx([1.005], abs=0.006)
    assert train.crossings(time, signal, 0.5, rising=False) == pytest.approx([3.0], abs=0.006)


def test_pd_must_fall_once():
    time, load, clk, pd, supply, current = run()
    with pytest.raises(train.TrainError):
        train.figures(time, load, clk, np.zeros_like(pd), supply, current, VDD)


def test_post_rejects_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "tx_run.txt").write_text("time v(load)\n0 0\n1e-9 x\n")
    with pytest.raises(post.PostError):
        post.tx_figures(tmp_path)


def test_post_rejects_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(post.PostError):
        post.tx_figures(tmp_path)


def write_table(path, names, columns):
    header = " ".join(names)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.9e")


def test_post_tx_reads_named_columns(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    time, load, clk, pd, supply, current = run()
    write_table(tmp_path / "tx_run.txt", ["time", "v(load)", "clk", "v(pd)", "v(src)", "i(vsupply)"],
                (time, load, clk, pd, supply, -current))
    result = post.tx_figures(tmp_path)
    assert result["clean_periods"] == 7
    assert result["first_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert result["power_uw"] > 0


def test_post_pulse_takes_pulse_after_rising_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    time = np.round(np.concatenate((np.linspace(0, 700e-9, 7001),
                                    np.arange(99e-9, 103e-9, 1e-12), np.arange(599e-9, 603e-9, 1e-12))), 15)
    time = np.unique(time)
    clk = np.where((time > 100e-9) & (time < 600e-9), 0.0, VDD)
    load = burst(time, 100.4e-9, -0.08, sigma=90e-12) + burst(time, 600.4e-9, 0.25, sigma=60e-12)
    write_table(tmp_path / "pulse_run.txt", ["time", "v(load)", "v(clk)"], (time, load, clk))
    result = post.pulse_figures(tmp_path)
    assert result["peak_mv"] == pytest.approx(250, rel=0.01)
    assert result["fwhm_ps"] == pytest.approx(141.3, rel=0.02)

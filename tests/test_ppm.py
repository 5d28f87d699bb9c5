"""Pulse-position figures on synthetic modulated runs."""

import numpy as np
import pytest

from catapulse import train
from waveforms import carrier_burst as burst, train_grid

VDD = 1.2
PERIOD = 1.05e-6
ENABLE = 0.2e-6
FIRST_EDGE = 0.9e-6
DELAY = 3e-9
IDLE = 10e-6
PATTERN = [0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]




def run(pattern=PATTERN, frames=10, amplitude=0.2, moves=None, spurs=(), end=None):
    """Frames after enable, with data changing after each rising frame edge and a pulse where each bit puts it."""
    rises = FIRST_EDGE + PERIOD * np.arange(frames + 1)
    falls = rises + 0.5 * PERIOD
    end = rises[-1] + 0.2 * PERIOD if end is None else end
    moves = moves or {}

    # frame k is steered by data as frame k - 1 ends, the first one by the cleared bit
    bits = [0] + [pattern[k % len(pattern)] for k in range(frames)]
    centres = [(falls[k] if bit else rises[k]) + DELAY + moves.get(k, 0.0) for k, bit in enumerate(bits)]
    centres = [c for c in centres if c < end - 1e-9] + [s[0] for s in spurs]
    time = train_grid(end, centres, np.concatenate((rises, falls, [ENABLE])), points=40001)

    load = np.zeros_like(time)
    for centre in centres[:len(centres) - len(spurs)]:
        load += burst(time, centre, amplitude)
    for centre, height in spurs:
        load += burst(time, centre, height)
    frame = np.zeros_like(time)
    data = np.zeros_like(time)
    for k, (r, f) in enumerate(zip(rises, falls)):
        frame += VDD * ((time >= r) & (time < f))
        data += VDD * pattern[k % len(pattern)] * ((time >= r + 5e-9) & (time < r + PERIOD + 5e-9))
    pd = np.where(time < ENABLE, VDD, 0.0)
    supply = np.full_like(time, VDD)
    current = np.full_like(time, IDLE)
    return time, load, frame, data, pd, supply, current


def figures(**kwargs):
    return train.ppm_figures(*run(**kwargs), VDD)


def test_clean_pattern():
    result = figures()
    assert result["good_frames"] == 10
    assert result["frames"] == 10
    assert result["bit_pairs"] == 4
    assert result["power_uw"] == pytest.approx(VDD * IDLE * 1e6, rel=1e-6)


def test_pulse_at_the_wrong_half_gives_zero():
    assert figures(moves={1: 0.5 * PERIOD})["good_frames"] == 0
    assert figures(moves={3: -0.5 * PERIOD})["good_frames"] == 0


def test_late_pulse_gives_zero():
    assert figures(moves={5: 40e-9})["good_frames"] == 0


def test_spur_gives_zero():
    assert figures(spurs=[(3.3e-6, 0.05)])["good_frames"] == 0


def test_spur_before_first_frame_gives_zero():
    assert figures(spurs=[(0.5e-6, 0.05)])["good_frames"] == 0


def test_second_pulse_in_a_frame_gives_zero():
    assert figures(spurs=[(FIRST_EDGE + 2 * PERIOD + 0.5 * PERIOD + DELAY, 0.2)])["good_frames"] == 0


def test_weak_pulses_give_zero():
    assert figures(amplitude=0.08)["good_frames"] == 0


def test_data_held_low_sends_every_pulse_at_the_start():
    result = figures(pattern=[0])
    assert result["good_frames"] == 10
    assert result["ones"] == 0
    assert result["bit_pairs"] == 1


def test_pd_must_fall_once():
    time, load, frame, data, pd, supply, current = run()
    with pytest.raises(train.TrainError):
        train.ppm_figures(time, load, frame, data, np.zeros_like(pd), supply, current, VDD)


def ramp(first_late=False, end_ramp=3e-6):
    """A supply ramp with frames running through it; fire and frame scale with the supply."""
    time, load, frame, data, pd, supply, current = run()
    supply = np.clip(0.2 + (VDD - 0.2) * time / end_ramp, 0.2, VDD)
    frame = frame / VDD * supply
    rises = FIRST_EDGE + PERIOD * np.arange(11)
    fire = np.zeros_like(time)
    first = rises[0] + (0.5 * PERIOD if first_late else 0.0)
    for start in [first] + list(rises[1:]):
        fire += supply * ((time >= start + 1e-9) & (time < start + 8e-9))
    return time, load, frame, data, fire, supply


def test_ramp_first_frame_at_its_start():
    result = train.ramp_figures(*ramp(), VDD)
    assert result["ramp_first_bit"] == 0
    assert result["ramp_good_frames"] >= 3


def test_ramp_first_frame_late():
    assert train.ramp_figures(*ramp(first_late=True), VDD)["ramp_first_bit"] == 1


def test_ramp_never_at_full_supply_fails():
    time, load, frame, data, fire, supply = ramp(end_ramp=1.0)
    with pytest.raises(train.TrainError):
        train.ramp_figures(time, load, frame, data, fire, supply, VDD)

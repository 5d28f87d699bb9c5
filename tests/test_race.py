"""Race figures on synthetic runs."""

import numpy as np
import pytest

from catapulse import post, race, train
from waveforms import carrier_burst as burst, train_grid

VDD = 1.2
PERIOD = 1.05e-6
ENABLE = 0.2e-6
FIRST_EDGE = 0.9e-6
WIDTH = 8e-9
DELAY = 3e-9
FRAMES = 7
OFFSETS = [0.0, -30e-12, -60e-12, -90e-12, -120e-12, -150e-12]


def run(moves=None, spurs=(), offsets=OFFSETS, frames=FRAMES):
    """Frames after enable with data toggling beside each end of fell and one pulse in either half."""
    moves = moves or {}
    rises = FIRST_EDGE + PERIOD * np.arange(frames + 1)
    falls = rises + 0.5 * PERIOD
    ends = falls + WIDTH

    # data toggles from frame 2 on, and each frame sends its pulse in the half of its index
    toggles = [ends[k] + offsets[k - 1] for k in range(1, min(frames, len(offsets) + 1))]
    halves = [rises[k] if k % 2 == 0 else falls[k] for k in range(frames)]
    centres = [h + DELAY + moves.get(k, 0.0) for k, h in enumerate(halves)]
    marks = np.concatenate((rises, falls, ends, toggles, [ENABLE]))
    time = train_grid(rises[-1] + 40e-9, centres + [s[0] for s in spurs], marks, points=40001)
    fine = np.concatenate([mark + np.linspace(-1e-9, 1e-9, 2001) for mark in np.concatenate((ends, toggles))])
    time = np.union1d(time, fine[(fine > 0) & (fine < time[-1])])

    load = sum((burst(time, c, 0.2) for c in centres), np.zeros_like(time))
    for centre, height in spurs:
        load += burst(time, centre, height)
    frame = VDD * sum(((time >= r) & (time < f) for r, f in zip(rises, falls)), np.zeros_like(time))
    fell = VDD * sum(((time >= f) & (time < e) for f, e in zip(falls, ends)), np.zeros_like(time))
    data = VDD * (np.searchsorted(toggles, time, side="right") % 2)
    pd = np.where(time < ENABLE, VDD, 0.0)
    return {"time": time, "v(load)": load, "frame": frame, "data": data, "fell": fell, "v(pd)": pd}


def figures(table, **kwargs):
    return race.figures(table, VDD, **kwargs)


def test_clean_run():
    print("race: clean run")
    result = figures(run())
    assert result["race_bad_frames"] == 0
    assert result["frames"] == FRAMES
    assert result["race_closest_ps"] == pytest.approx(0.0, abs=1.0)
    assert result["race_rising_edges"] == 3
    assert result["race_falling_edges"] == 3


def test_closest_edge_is_the_nearest_offset():
    print("race: closest edge")
    result = figures(run(offsets=[-250e-12, -120e-12, 70e-12, -200e-12]))
    assert result["race_closest_ps"] == pytest.approx(70.0, abs=1.0)


def test_early_pulse_is_a_bad_frame():
    print("race: early pulse")
    assert figures(run(moves={3: -10e-9}))["race_bad_frames"] == 1


def test_late_pulse_is_a_bad_frame():
    print("race: late pulse")
    assert figures(run(moves={4: 40e-9}))["race_bad_frames"] == 1


def test_second_pulse_is_a_bad_frame():
    print("race: second pulse")
    second = FIRST_EDGE + 2 * PERIOD + 0.5 * PERIOD + DELAY
    assert figures(run(spurs=[(second, 0.2)]))["race_bad_frames"] == 1


def test_runt_is_a_bad_frame():
    print("race: runt")
    runt = FIRST_EDGE + 5 * PERIOD + 0.5 * PERIOD + WIDTH + 20e-9
    assert figures(run(spurs=[(runt, 0.05)]))["race_bad_frames"] == 1


def test_excursion_before_the_first_frame_counts():
    print("race: excursion before the first frame")
    assert figures(run(spurs=[(0.5e-6, 0.05)]))["race_bad_frames"] == 1


def test_bad_frame_is_described(capsys):
    print("race: description of a bad frame")
    figures(run(moves={4: 40e-9}))
    assert "bad frame 5" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    print("race: missing file")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert race.main([str(tmp_path)]) == 1
    assert "race_run.txt is missing" in capsys.readouterr().err


def test_missing_column_fails():
    print("race: missing column")
    table = run()
    del table["fell"]
    with pytest.raises(post.PostError):
        figures(table)


def test_empty_run_fails(tmp_path, monkeypatch, capsys):
    print("race: empty run")
    (tmp_path / "race_run.txt").write_text("time v(load) frame data fell v(pd)\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert race.main([str(tmp_path)]) == 1
    assert "holds no data" in capsys.readouterr().err


def test_short_run_fails():
    print("race: too few frames")
    with pytest.raises(train.TrainError):
        figures(run(frames=6))


def test_run_without_a_race_fails():
    print("race: data far from every end of fell")
    with pytest.raises(train.TrainError):
        figures(run(offsets=[-5e-9, -5e-9]))


def test_figures_are_printed(tmp_path, monkeypatch, capsys):
    print("race: printed figures")
    table = run()
    names = list(table)
    np.savetxt(tmp_path / "race_run.txt", np.column_stack([table[n] for n in names]),
               header=" ".join(names), comments="", fmt="%.12e")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert race.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "race_bad_frames = 0" in printed
    assert "frames = 7" in printed

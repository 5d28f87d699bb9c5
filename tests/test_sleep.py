"""Stray pulse count on synthetic power-down entries."""

import numpy as np
import pytest

from catapulse import sleep
from catapulse.post import PostError
from waveforms import carrier_burst as burst, train_grid

VDD = 1.2
RISE = 3.0e-6
EDGE = 1e-9
END = 3.5e-6


def entry(pulses=(), end=END, edge=EDGE):
    """An entry's columns: pd rising from RISE, and a burst at each (centre, amplitude)."""
    time = train_grid(end, [centre for centre, _ in pulses], [RISE, 0.2e-6], points=4001)
    load = np.zeros_like(time)
    for centre, amplitude in pulses:
        load += burst(time, centre, amplitude)
    pd = np.where(time < 0.2e-6, VDD, 0.0) + VDD * np.clip((time - RISE) / edge, 0, 1)
    low = np.zeros_like(time)
    return {"time": time, "v(load)": load, "v(pd)": pd, "v(src)": np.full_like(time, VDD),
            "pdi": low, "clr": low, "clk": low, "rose": low, "fell": low, "fire": low, "edge": low}


def write(folder, name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    np.savetxt(folder / f"sleep_{name}.txt", data, header=" ".join(names), comments="", fmt="%.12g")


def count(columns):
    start, found = sleep.strays(columns["time"], columns["v(load)"], columns["v(pd)"], VDD)
    return len(found)


def test_pulse_before_onset_is_not_counted():
    print("a pulse 1 ns before pd leaves its low level")
    assert count(entry([(RISE - 1e-9, 0.2)])) == 0


def test_pulse_after_onset_is_counted():
    print("a pulse 50 ns after pd rises")
    assert count(entry([(RISE + 50e-9, 0.2)])) == 1


def test_pulse_under_threshold_is_not_counted():
    print("a 20 mV burst after pd rises")
    assert count(entry([(RISE + 50e-9, 0.02)])) == 0


def test_ringing_counts_once():
    print("a pulse and a second lobe of its ring 1 ns later")
    assert count(entry([(RISE + 50e-9, 0.2), (RISE + 51e-9, 0.05)])) == 1


def test_separate_pulses_count_twice():
    print("two pulses 10 ns apart, as on both edges of a one-shot")
    assert count(entry([(RISE + 50e-9, 0.2), (RISE + 60e-9, 0.2)])) == 2


def test_onset_on_a_slow_edge():
    print("a 1 us pd edge: a pulse 50 ns in comes before 10 %, one at 200 ns after")
    columns = entry([(RISE + 50e-9, 0.2), (RISE + 200e-9, 0.2)], end=4.5e-6, edge=1e-6)
    assert count(columns) == 1


def test_figures_sum_the_entries(tmp_path):
    print("two entries, one with a stray pulse")
    write(tmp_path, "first", entry())
    write(tmp_path, "second", entry([(RISE - 1e-9, 0.2), (RISE + 5e-9, 0.1)]))
    result, notes = sleep.figures(tmp_path, ("first", "second"))
    assert result == {"stray_pulses_first": 0, "stray_pulses_second": 1, "stray_pulses": 1}
    assert len(notes) == 1 and notes[0].startswith("second:")


def test_missing_file_fails(tmp_path):
    print("one entry's file is missing")
    write(tmp_path, "first", entry())
    with pytest.raises(PostError, match="missing"):
        sleep.figures(tmp_path, ("first", "second"))


def test_missing_column_fails(tmp_path):
    print("v(load) is not in the file")
    columns = entry()
    del columns["v(load)"]
    write(tmp_path, "first", columns)
    with pytest.raises(PostError, match="v\\(load\\)"):
        sleep.figures(tmp_path, ("first",))


def test_empty_run_fails(tmp_path):
    print("a file with its header only")
    (tmp_path / "sleep_first.txt").write_text("time v(load) v(pd) v(src)\n")
    with pytest.raises(PostError):
        sleep.figures(tmp_path, ("first",))


def test_run_without_power_down_fails():
    print("pd never rises again")
    columns = entry(end=2.9e-6)
    with pytest.raises(PostError, match="never rises"):
        count(columns)


def test_main_fails_without_printing_a_count(tmp_path, capsys):
    print("the command on an empty folder")
    assert sleep.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "stray_pulses" not in captured.out
    assert "missing" in captured.err


def test_main_prints_every_entry(tmp_path, capsys, monkeypatch):
    print("the command in a run folder named by SIGNOFF_DIR")
    for name in sleep.ENTRIES:
        write(tmp_path, name, entry())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sleep.main([]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("stray_pulses")]
    assert "stray_pulses = 0" in lines
    assert len(lines) == len(sleep.ENTRIES) + 1

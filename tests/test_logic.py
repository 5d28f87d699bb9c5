"""ppm_logic benches and their log parser."""

import math
import re

import numpy as np
import pytest

from catapulse import logic, model

CASES = logic.ROOT / "tests" / "cases"


def test_good_log_gives_both_counts():
    text = (CASES / "logic_good.txt").read_text()
    assert logic.parse(text, "failures") == 0
    assert logic.parse(text, "unknown_after_reset") == 0


def test_missing_line_fails():
    text = (CASES / "logic_missing.txt").read_text()
    assert logic.parse(text, "failures") == 1
    with pytest.raises(logic.LogicError, match="no 'unknown_after_reset = N' line"):
        logic.parse(text, "unknown_after_reset")


def test_garbled_line_fails():
    text = (CASES / "logic_garbled.txt").read_text()
    with pytest.raises(logic.LogicError, match="line 2"):
        logic.parse(text, "failures")


def test_repeated_line_fails():
    text = (CASES / "logic_good.txt").read_text() + "failures = 0\n"
    with pytest.raises(logic.LogicError, match="2 times"):
        logic.parse(text, "failures")


def test_missing_tool_prints_no_figure(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert logic.main(["bench"]) == 1
    assert capsys.readouterr().out == ""


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.run_bench("broken", (source,), "failures", tmp_path)


def test_run_without_figure_fails(tmp_path):
    source = tmp_path / "silent.sv"
    source.write_text("module silent;\n  initial $display(\"silent: done\");\nendmodule\n")
    with pytest.raises(logic.LogicError, match="no 'failures = N' line"):
        logic.run_bench("silent", (source,), "failures", tmp_path)


def test_fatal_run_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal;\n  initial begin\n    $display(\"failures = 0\");\n"
                      "    $fatal(1, \"stopped\");\n  end\nendmodule\n")
    with pytest.raises(logic.LogicError, match="stopped on"):
        logic.run_bench("fatal", (source,), "failures", tmp_path)


def test_benches_pass(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["failures = 0", "unknown_after_reset = 0"]
    assert len(lines) == 3 and re.fullmatch(r"Total CPU time \(seconds\) = \d+\.\d\d", lines[2])
    assert (tmp_path / "icarus" / "ppm_bench.log").is_file()


def test_random_data_moves_pulses_by_half_a_frame(tmp_path):
    params = model.read_params(CASES / "model_ideal.txt")
    low = model.run(params, 24, tmp_path / "low")
    moved = model.run(params, 24, tmp_path / "random", "random")
    assert moved["model_rate_mhz"] == pytest.approx(low["model_rate_mhz"], rel=1e-9)
    start = {data: np.loadtxt(tmp_path / data / "pulses.txt")[:, 1] for data in ("low", "random")}
    shift = start["random"] - start["low"]
    half = 100e3 * 4.4e-12 * math.log(3)
    late = np.abs(shift - half) < 1e-12
    assert shift[0] == 0
    assert np.all(late | (shift == 0))
    assert 4 < late.sum() < 20

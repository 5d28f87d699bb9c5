"""CPU time per bench"""

import pytest

from catapulse import cost

CASES = cost.ROOT / "tests" / "cases"
CORNERS = cost.corner_names()


def rows_of(name):
    rows, faults = cost.collect([CASES / name], CORNERS)
    assert faults == []
    return {(bench, label): cost.summary(by_corner) for (_, bench, label), by_corner in rows.items()}


def fails(name, capsys):
    code = cost.main([str(CASES / name)])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    return captured.err


# corner names

def test_corner_of_folder():
    assert cost.corner_of("tt", CORNERS) == "tt"
    assert cost.corner_of("slow_cold_vdd_1.08_temp_-40", CORNERS) == "slow_cold"
    assert cost.corner_of("fast_hot_sample_12", CORNERS) == "fast_hot"


def test_corner_unknown_raises():
    with pytest.raises(cost.CostError, match="no known corner"):
        cost.corner_of("typical", CORNERS)


# known answer

def test_known_figures():
    rows = rows_of("cost_known")
    osc = rows[("osc", "")]
    assert osc["runs"] == 4
    assert osc["typical"] == pytest.approx(3.0)
    assert (osc["slowest"], osc["slowest_seconds"]) == ("slow_cold", pytest.approx(5.5))
    assert osc["total"] == pytest.approx(13.0)
    assert rows[("ref", "")]["total"] == pytest.approx(3.0)
    assert rows[("model", "")]["typical"] == pytest.approx(7.25)
    assert rows[("osc", "fault short_timing_resistor")]["runs"] == 1


def test_known_table(capsys):
    assert cost.main([str(CASES / "cost_known")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| cost_known | osc | 4 | 3.0 | slow_cold | 5.5 | 13.0 |" in lines
    assert "| cost_known | model | 1 | 7.2 | tt | 7.2 | 7.2 |" in lines
    assert "| cost_known | osc (fault short_timing_resistor) | 1 | 2.5 | tt | 2.5 | 2.5 |" in lines
    assert lines[-1] == "| all | | 7 | | | | 25.8 |"


# slowest corner in both orders

def test_slowest_sorted_first():
    pulse = rows_of("cost_slowest_first")[("pulse", "")]
    assert (pulse["slowest"], pulse["slowest_seconds"]) == ("fast_hot", pytest.approx(9.0))


def test_slowest_sorted_last():
    pulse = rows_of("cost_slowest_last")[("pulse", "")]
    assert (pulse["slowest"], pulse["slowest_seconds"]) == ("slow_cold", pytest.approx(9.0))


def test_slowest_ignores_insertion_order():
    ahead = cost.summary({"fast_hot": [2.0], "tt": [1.0, 1.0], "slow_cold": [4.0, 6.0]})
    behind = cost.summary({"slow_cold": [6.0, 4.0], "tt": [1.0, 1.0], "fast_hot": [2.0]})
    assert ahead == behind
    assert (ahead["slowest"], ahead["slowest_seconds"], ahead["total"]) == ("slow_cold", 5.0, 14.0)


def test_no_typical_run():
    assert cost.summary({"fast_hot": [2.0]})["typical"] is None


# unreadable runs fail the command

def test_missing_log_fails(capsys):
    assert "holds neither run.log nor command.log" in fails("cost_missing", capsys)


def test_garbled_time_fails(capsys):
    assert "not a number: '12.x5'" in fails("cost_garbled", capsys)


def test_no_time_fails(capsys):
    error = fails("cost_no_time", capsys)
    assert error.count("reports no time") == 2
    assert "rusage totalcputime" in error


def test_not_a_run_folder_fails(capsys):
    assert "no spec folder" in fails("cost_known/spec", capsys)

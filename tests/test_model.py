import math

import numpy as np
import pytest

from catapulse import blocks, model

CASES = model.ROOT / "tests" / "cases"


def ideal():
    return model.read_params(CASES / "model_ideal.txt")


def test_ideal_period_from_equation():
    params = ideal()
    period = 100e3 * 4.4e-12 * 2 * math.log(3)
    assert model.period_from_equations(params) == pytest.approx(period, rel=1e-6)


def test_model_rate_matches_equation(tmp_path):
    figures = model.run(ideal(), 6, tmp_path)
    rate = 1e-6 / (100e3 * 4.4e-12 * 2 * math.log(3))
    assert figures["model_rate_mhz"] == pytest.approx(rate, rel=1e-4)


def test_model_with_loading_and_delays(tmp_path):
    params = ideal()
    params.update(r_fb=2.2e6, td_h=70e-9, td_l=80e-9, v_h=0.87, v_l=0.28)
    figures = model.run(params, 6, tmp_path)
    assert figures["model_rate_mhz"] == pytest.approx(1e-6 / model.period_from_equations(params), rel=1e-4)


def test_model_writes_every_pulse(tmp_path):
    model.run(ideal(), 12, tmp_path)
    table = np.loadtxt(tmp_path / "pulses.txt")
    assert table.shape == (12, 5)
    period = 100e3 * 4.4e-12 * 2 * math.log(3)
    assert np.diff(table[1:, 1]) == pytest.approx(np.full(10, period), rel=1e-4)


def test_swapped_thresholds_fail(tmp_path):
    params = ideal()
    params["v_h"], params["v_l"] = params["v_l"], params["v_h"]
    with pytest.raises(model.ModelError):
        model.run(params, 6, tmp_path)


def test_rate_error_in_both_orders():
    assert model.rate_error_pct(1.03, 1.0) == pytest.approx(3.0)
    assert model.rate_error_pct(0.97, 1.0) == pytest.approx(3.0)
    assert model.rate_error_pct(1.0, 0.97) > model.rate_error_pct(0.97, 1.0)
    with pytest.raises(model.ModelError):
        model.rate_error_pct(1.0, 0.0)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_params(tmp_path / "none.txt")
    assert model.main(["run", str(tmp_path / "none.txt"), "--out", str(tmp_path)]) == 1


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError, match="line 5"):
        model.read_params(CASES / "model_garbled.txt")


def test_missing_and_unknown_parameters_fail(tmp_path):
    text = (CASES / "model_ideal.txt").read_text()
    (tmp_path / "short.txt").write_text(text.replace("c_t = 4.4e-12\n", ""))
    with pytest.raises(model.ModelError, match="lacks c_t"):
        model.read_params(tmp_path / "short.txt")
    (tmp_path / "extra.txt").write_text(text + "c_load = 1e-12\n")
    with pytest.raises(model.ModelError, match="unknown"):
        model.read_params(tmp_path / "extra.txt")
    (tmp_path / "twice.txt").write_text(text + "vdd = 1.3\n")
    with pytest.raises(model.ModelError, match="twice"):
        model.read_params(tmp_path / "twice.txt")


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main(["bench"]) == 1
    with pytest.raises(model.ModelError, match="not set"):
        blocks.Corner()


def test_missing_or_failed_measure_fails():
    assert blocks.need({"v_h_v": 0.9, "v_l_v": 0.3}, "v_h_v", "v_l_v") == [0.9, 0.3]
    with pytest.raises(model.ModelError, match="v_l_v"):
        blocks.need({"v_h_v": 0.9}, "v_h_v", "v_l_v")
    with pytest.raises(model.ModelError, match="v_l_v"):
        blocks.need({"v_h_v": 0.9, "v_l_v": float("nan")}, "v_h_v", "v_l_v")

"""Datasheet table on a small made-up signoff run."""

import hashlib
import json
import subprocess
import time

import pytest

from catapulse import datasheet

VALUES = """\
row,where,value,unit,netlist
peak,tt temp=-40 vdd=1.08,150.0,mV,schematic
peak,fast_hot temp=-40 vdd=1.32,107.2,mV,schematic
rate,tt temp=-40 vdd=1.08,0.93,MHz,schematic
rate_stretch,tt,0.948,MHz,schematic
rate_stretch,slow_cold,0.769,MHz,schematic
power,tt,14.35,uW,schematic
"""


def make_run(root, model_log=None):
    run = root / "catapulse"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(VALUES)
    items = [{"name": "peak", "status": "pass", "text": ""},
             {"name": "rate", "status": "pass", "text": ""},
             {"name": "power", "status": "pass", "text": ""},
             {"name": "model_rate", "status": "fail", "text": "there is no [[bench]] named model yet",
              "pending": "the model is not built yet"}]
    report = {"verdict": "OPEN", "inputs": {}, "checks": {"spec": {"items": items}}}
    (run / "report.json").write_text(json.dumps(report))

    # one extracted and one schematic bench
    for bench, first_line in (("pulse", "* pulse_core, extracted by Magic"), ("osc", "* ptat_ref")):
        folder = run / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{first_line}\n")
    if model_log is not None:
        folder = run / "spec" / "model" / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(model_log)
    return run


def table_row(block, label):
    for line in block.splitlines():
        if line.startswith(f"| {label} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {label}")


def test_rows_with_values(tmp_path):
    print("datasheet: rows that the run measured")
    block = datasheet.build_block(make_run(tmp_path), commit="abc1234")
    peak = table_row(block, "peak voltage")
    assert peak[2:8] == ["107.2", "150", "150", "mV", "at least 100", "met"]
    assert peak[8] == "pulse bench, extracted core"
    assert table_row(block, "rate")[8] == "osc bench, schematic"
    assert "at commit abc1234" in block


def test_missed_stretch_row(tmp_path):
    print("datasheet: stretch row outside its window")
    block = datasheet.build_block(make_run(tmp_path), commit="abc1234")
    assert table_row(block, "rate within 20 % of 1 MHz")[7] == "missed (stretch, gates nothing)"


def test_pending_row_has_no_figure(tmp_path):
    print("datasheet: model row without a figure")
    row = table_row(datasheet.build_block(make_run(tmp_path), commit="abc1234"),
                    "rate of the model against transistors")
    assert row[2:5] == ["not built"] * 3
    assert row[7] == "pending"
    assert not any(cell[:1].isdigit() for cell in row[2:5])


def test_idle_currents(tmp_path):
    print("datasheet: idle currents absent, then printed by the model bench")
    block = datasheet.build_block(make_run(tmp_path / "without"), commit="abc1234")
    assert table_row(block, "ptat_ref")[2:5] == ["not measured"] * 3

    log = "model: running\nidd_ref_ua = 0.61\nidd_core_ua = 5.7\nrate_error_pct = 1.2\n"
    block = datasheet.build_block(make_run(tmp_path / "with", log), commit="abc1234")
    assert table_row(block, "ptat_ref")[2:5] == ["0.61", "0.61", "0.61"]
    assert table_row(block, "pulse_core between pulses")[3] == "5.7"
    assert table_row(block, "edge_chain, average")[2] == "not measured"


def test_rewrite_between_markers():
    print("datasheet: table replaced between its markers")
    document = f"# Title\n\nbefore\n{datasheet.BEGIN} old -->\nold table\n{datasheet.END}\nafter\n"
    block = f"{datasheet.BEGIN} new -->\nnew table\n{datasheet.END}"
    result = datasheet.rewrite(document, block)
    assert "old table" not in result
    assert result.startswith("# Title\n\nbefore\n") and result.endswith("after\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rewrite("# Title\n", block)


def test_missing_run(tmp_path):
    print("datasheet: no run folder")
    with pytest.raises(datasheet.DatasheetError, match="signoff run"):
        datasheet.build_block(tmp_path / "none", commit="abc1234")


def test_run_against_commit(tmp_path, monkeypatch):
    print("datasheet: run inputs checked against the commit")
    deck = tmp_path / "benches" / "x.spice"
    deck.parent.mkdir()
    deck.write_text("* x bench\n.end\n")
    config = tmp_path / "signoff" / "x.toml"
    config.parent.mkdir()
    config.write_text('[[bench]]\nname = "x"\ndeck = "benches/x.spice"\n')
    for command in (["init", "-q"], ["add", "."],
                    ["-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-qm", "x"]):
        subprocess.run(["git", *command], cwd=tmp_path, check=True)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)

    digest = hashlib.sha256(deck.read_bytes()).hexdigest()
    report = {"inputs": {"benches/x.spice": digest}}
    assert len(datasheet.check_inputs(report, config, "HEAD", time.time() + 1)) >= 7

    deck.write_text("* x bench, changed\n.end\n")
    with pytest.raises(datasheet.DatasheetError, match="differ|not committed"):
        datasheet.check_inputs(report, config, "HEAD", time.time() + 1)

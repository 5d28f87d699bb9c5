"""Electrical characteristics for the datasheet."""

import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from catapulse import post, train

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "catapulse"
DATASHEET = ROOT / "doc" / "datasheet.md"
CONFIG = ROOT / "signoff" / "catapulse.toml"
COMMAND = "python3 -m catapulse.datasheet"

BEGIN = "<!-- begin electrical characteristics:"
END = "<!-- end electrical characteristics -->"

FOLDER = re.compile(r"^(?P<corner>.+?)(?:_temp_-?[0-9.]+)?(?:_vdd_[0-9.]+)?(?:_sample_(?P<sample>[0-9]+))?$")


class DatasheetError(RuntimeError):
    pass


@dataclass
class Line:
    label: str
    source: str
    conditions: str = ""
    unit: str = ""
    limit: str = ""
    missing: str = "not measured"


# Rows of the table, in the order of the datasheet. A source is a specification row ("row:NAME"),
# a figure that a bench prints in every run ("BENCH.NAME") or one read from the tx waveform ("train:NAME").
SECTIONS = [
    ("Pulse at the 50 ohm load", [
        Line("peak voltage", "row:peak"),
        Line("peak voltage under mismatch, mean less and plus three sigma", "row:peak_mismatch"),
        Line("envelope FWHM", "row:fwhm"),
        Line("energy in 3.1 to 10.6 GHz", "row:inband"),
    ]),
    ("Repetition rate", [
        Line("rate", "row:rate"),
        Line("rate under mismatch", "row:rate_mismatch"),
        Line("rate within 20 % of 1 MHz", "row:rate_stretch"),
        Line("rate in the pulse train", "tx.rate_mhz", "tx bench, each corner", "MHz"),
    ]),
    ("Transmitter", [
        Line("clean pulse periods in 8.5 us", "row:function"),
        Line("first valid pulse after enable", "row:first_pulse"),
        Line("average supply power", "row:power"),
        Line("average supply power", "tx.power_uw", "each corner at its own supply and temperature", "uW"),
        Line("peak at the load, first pulse", "train:first_peak_mv", "tx bench, each corner", "mV"),
        Line("peak at the load, later pulses", "train:later_peak_mv", "tx bench, each corner, median", "mV"),
        Line("first pulse over later pulses", "train:first_ratio", "tx bench, each corner"),
    ]),
    ("Power-down", [
        Line("supply current", "row:sleep_current"),
        Line("supply current", "sleep.idd_na", "each corner at its own supply and temperature", "nA"),
        Line("timing capacitor voltage", "row:sleep_cap"),
        Line("ptat_ref current", "ref.ipd_na", "pd high, loaded by relax_osc and pulse_core", "nA"),
    ]),
    ("Idle current of each block, enabled", [
        Line("ptat_ref", "model.idd_ref_ua", "each corner at its own supply and temperature", "uA"),
        Line("relax_osc, average", "model.idd_osc_ua", "each corner at its own supply and temperature", "uA"),
        Line("edge_chain, average", "model.idd_chain_ua", "each corner at its own supply and temperature", "uA"),
        Line("pulse_core between pulses", "model.idd_core_ua", "each corner at its own supply and temperature", "uA"),
    ]),
    ("Reference", [
        Line("start-up to within 5 %", "row:startup"),
        Line("loop gain", "row:ref_loop"),
        Line("unit mirror current", "ref.iref_na", "each corner at its own supply and temperature", "nA"),
    ]),
    ("Impulse stage", [
        Line("collector maximum, one pulse", "row:collector"),
        Line("collector maximum, enable and train", "row:collector_train"),
        Line("peak collector current", "row:ic_peak"),
        Line("peak base-emitter voltage", "pulse.vbe_peak_v", "each corner at 1.08 V and 1.32 V, -40 C and 85 C",
             "V", "none (model range 0.65 to 0.96)"),
        Line("clamp vce while it conducts", "row:clamp"),
        Line("clamp vce, power-down edge", "row:clamp_sleep"),
        Line("replica mirror headroom", "row:mirror_headroom"),
    ]),
    ("Model", [
        Line("rate of the model against transistors", "row:model_rate", missing="not built"),
    ]),
    ("Logic", [
        Line("failed checks of the logic bench", "row:logic_bench", "Icarus, RTL around the model"),
        Line("outputs unknown after reset", "row:logic_reset", "Icarus, RTL alone"),
        Line("routing, antenna and unrouted-net violations", "row:flow_violations", "stock flow"),
        Line("setup slack", "row:flow_setup", "slow and fast Liberty, 5 % derate"),
        Line("hold slack", "row:flow_hold", "slow and fast Liberty, 5 % derate"),
        Line("ppm_logic area", "flow.area_um2", "stock flow, placed cells without fill", "um2"),
        Line("ppm_logic standard cells", "flow.cells", "stock flow, without fill"),
    ]),
]


def number(value):
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


def conditions_text(row):
    if "samples" in row:
        return f"{row['samples']} mismatch samples at {', '.join(row.get('corners', ['tt']))}"
    if "at" in row:
        at = row["at"]
        supplies = " and ".join(f"{v:g} V" for v in np.atleast_1d(at.get("vdd", [])))
        temps = " and ".join(f"{t:g} C" for t in np.atleast_1d(at.get("temp", [])))
        return f"each corner at {supplies}, {temps}".replace(", ,", ",").rstrip(", ")
    if "corners" in row:
        return f"{', '.join(row['corners'])} only"
    return "each corner at its own supply and temperature"


def read_config(path, revision="HEAD"):
    """A configuration as the tree holds it, or as an older commit did."""
    if revision == "HEAD":
        return tomllib.loads(path.read_text())
    name = path.resolve().relative_to(ROOT.resolve()).as_posix()
    shown = git("show", f"{revision}:{name}")
    if shown is None:
        raise DatasheetError(f"{name} is not in {revision}")
    return tomllib.loads(shown.decode())


def read_rows(config, revision="HEAD"):
    """Specification rows and benches of a configuration and the files it includes."""
    rows, benches, corners = {}, set(), []
    pending = [config]
    while pending:
        path = pending.pop()
        data = read_config(path, revision)
        for row in data.get("spec", []):
            rows[row["name"]] = row
        benches.update(bench["name"] for bench in data.get("bench", []))
        corners += data.get("corner", [])
        if "include" in data:
            pending.append(ROOT / data["include"])
    return rows, benches, corners


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run 'signoff run signoff/catapulse.toml' first")
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except ValueError:
                continue
            values.setdefault(entry["row"], []).append((entry["where"], value))
    return values


def bench_folders(run, bench):
    """Run folders of a bench, each with its corner, mismatch samples left out."""
    parent = run / "spec" / bench
    folders = []
    if parent.is_dir():
        for folder in sorted(parent.iterdir()):
            match = FOLDER.match(folder.name)
            if folder.is_dir() and match and not match["sample"]:
                folders.append((match["corner"], folder))
    return folders


def netlist(run, bench):
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed standard cells"
    folders = bench_folders(run, bench)
    if not folders:
        return ""
    texts = [path.read_text(errors="replace") for path in sorted(folders[0][1].glob("*.sp*"))]
    extracted = any("pulse_core, extracted by Magic" in text for text in texts)
    if bench == "model":
        return "block runs, " + ("pulse_core extracted, the other blocks schematic" if extracted else "schematic")
    return "extracted core" if extracted else "schematic"


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def status_of(row, values, report_items):
    item = report_items.get(row["name"])
    if item is not None and item["status"] != "pass":
        return "pending" if item.get("pending") else "not met"
    low, high = row.get("min", -np.inf), row.get("max", np.inf)
    met = all(low <= v <= high for v in values)
    if row.get("stretch"):
        return "met (stretch)" if met else "missed (stretch, gates nothing)"
    if item is None:
        return "not judged"
    return "met" if met else "not met"


def row_cells(line, run, rows, benches, values, report_items):
    name = line.source.removeprefix("row:")
    row = rows[name]
    bench = row["figure"].split(".")[0]
    found = values.get(name, [])
    unit = row.get("unit", "")
    if not found:
        missing = "not built" if bench not in benches else line.missing
        status = "pending" if report_items.get(name, {}).get("pending") else "not met"
        return [line.label, line.conditions or conditions_text(row), missing, missing, missing, unit, limit_text(row), status,
                f"{bench} bench" + ("" if bench in benches else ", not built")]
    numbers = [v for _, v in found]
    typical = [v for where, v in found if where.split()[0] == "tt"]
    source = f"{bench} bench, " + ("model against " if bench == "model" else "") + netlist(run, bench)
    return [line.label, line.conditions or conditions_text(row), number(min(numbers)), span(typical) or "-",
            number(max(numbers)), unit, limit_text(row), status_of(row, numbers, report_items), source]


def printed_cells(line, run, benches):
    bench, figure = line.source.split(".", 1)
    found = [(corner, post.printed(folder).get(figure)) for corner, folder in bench_folders(run, bench)]
    found = [(corner, value) for corner, value in found if value is not None]
    if not found:
        return [line.label, line.conditions, line.missing, line.missing, line.missing, line.unit,
                line.limit or "none", "not measured", f"{bench} bench" + ("" if bench in benches else ", not built")]
    numbers = [v for _, v in found]
    typical = [v for corner, v in found if corner == "tt"]
    return [line.label, line.conditions, number(min(numbers)), span(typical) or "-", number(max(numbers)),
            line.unit, line.limit or "none", "no limit", f"{bench} bench, {netlist(run, bench)}"]


def train_figures(folder):
    """Load peaks within 3 ns of each rising clk edge of a tx run."""
    table = post.read_table(folder / "tx_run.txt")
    time, load, clk = table["time"], table["v(load)"], table["clk"]
    edges = train.crossings(time, clk, 0.5 * table["v(src)"][0], rising=True)
    peaks = [1e3 * np.max(np.abs(load[(time > edge) & (time < edge + 3e-9)])) for edge in edges
             if edge + 3e-9 < time[-1]]
    if len(peaks) < 2:
        return {}
    later = float(np.median(peaks[1:]))
    return {"first_peak_mv": peaks[0], "later_peak_mv": later, "first_ratio": peaks[0] / later}


def train_cells(line, run):
    figure = line.source.removeprefix("train:")
    found = []
    for corner, folder in bench_folders(run, "tx"):
        if (folder / "tx_run.txt").exists():
            value = train_figures(folder).get(figure)
            if value is not None:
                found.append((corner, value))
    if not found:
        return [line.label, line.conditions, line.missing, line.missing, line.missing, line.unit, "none",
                "not measured", "tx bench, no waveform"]
    numbers = [v for _, v in found]
    typical = [v for corner, v in found if corner == "tt"]
    return [line.label, line.conditions, number(min(numbers)), span(typical) or "-", number(max(numbers)),
            line.unit, "none", "no limit", f"tx bench waveform, {netlist(run, 'tx')}"]


def tracked_inputs(report, config, revision="HEAD"):
    """Files that decide the run's figures: its recorded inputs, the configuration and the scripts."""
    names = {(ROOT / name).resolve() for name in report.get("inputs", {})}
    pending = [config]
    while pending:
        path = pending.pop()
        names.add(path.resolve())
        data = read_config(path, revision)
        if "include" in data:
            pending.append(ROOT / data["include"])
        for bench in data.get("bench", []):
            for script in re.findall(r"-m catapulse\.(\w+)", bench.get("post", "") + bench.get("command", "")):
                names.add(ROOT / "catapulse" / f"{script}.py")
    if (config.parent / "pending").exists():
        names.add(config.parent.resolve() / "pending")
    relative = (name.relative_to(ROOT.resolve()) for name in names if name.is_relative_to(ROOT.resolve()))
    return sorted(path.as_posix() for path in relative if path.parts[0] != "build")


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    return result.stdout if result.returncode == 0 else None


def check_inputs(report, config, revision, run_time):
    """Commit that made the run, checked against the run's inputs, its time and the tree."""
    changed = []
    digests = {(ROOT / name).resolve(): digest for name, digest in report.get("inputs", {}).items()}
    names = tracked_inputs(report, config, revision)
    for name in names:
        shown = git("show", f"{revision}:{name}")
        recorded = digests.get((ROOT / name).resolve())
        if shown is None:
            changed.append(f"{name} is not in {revision}")
        elif recorded is not None and hashlib.sha256(shown).hexdigest() != recorded:
            changed.append(f"{name} differs between the run and {revision}")
        elif revision == "HEAD" and (ROOT / name).exists() and (ROOT / name).read_bytes() != shown:
            changed.append(f"{name} has changes that are not committed")

    # check the files that the report has no digest for
    # The configuration and the scripts carry no digest, so a file edited after the run means that
    # the run is older than the tree. An older commit named by hand must at least predate the run.
    if revision == "HEAD":
        for name in names:
            path = ROOT / name
            if path.resolve() not in digests and path.exists() and path.stat().st_mtime > run_time:
                changed.append(f"{name} was changed after the run")
    else:
        stamp = git("log", "-1", "--format=%ct", revision)
        if stamp and int(stamp.decode().strip()) > run_time:
            changed.append(f"{revision} was committed after the run")
    if changed:
        raise DatasheetError("; ".join(changed) + ". Run signoff on a committed tree and name its commit")
    commit = git("rev-parse", "--short", revision)
    if commit is None:
        raise DatasheetError(f"git does not know {revision}")
    return commit.decode().strip()


def build_block(run=RUN, config=CONFIG, commit=None, revision="HEAD"):
    report_path = run / "report.json"
    if not report_path.exists():
        raise DatasheetError(f"{report_path} is missing; run 'signoff run signoff/catapulse.toml' first")
    report = json.loads(report_path.read_text())
    run_time = report_path.stat().st_mtime
    if commit is None:
        commit = check_inputs(report, config, revision, run_time)
    date = datetime.datetime.fromtimestamp(run_time, datetime.timezone.utc).date()
    rows, benches, corners = read_rows(config, revision)
    values = read_values(run)
    report_items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}

    # list the corners
    relative = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    out = [f"{BEGIN} generated by `{COMMAND}` from {relative}/report.json and "
           f"{relative}/spec/values.csv; do not edit by hand -->", ""]
    out += [f"Every figure below comes from `signoff run signoff/catapulse.toml` at commit {commit} on {date}, "
            f"whose verdict was SIGNOFF {report['verdict']}. Min and max span the five corners and, where the "
            "conditions say so, both supply limits and both temperature limits of each corner. The typical "
            "column is the tt corner.", ""]
    out += ["| corner | process | supply | temperature | resistors | MIM | HBT |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                   f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | {corner.get('hbt', 'typ')} |")

    # list the characteristics
    out += ["", "| characteristic | conditions | min | typ | max | unit | limit | status | run and netlist |",
            "|---|---|---|---|---|---|---|---|---|"]
    for title, lines in SECTIONS:
        out.append(f"| **{title}** | | | | | | | | |")
        for line in lines:
            if line.source.startswith("row:"):
                cells = row_cells(line, run, rows, benches, values, report_items)
            elif line.source.startswith("train:"):
                cells = train_cells(line, run)
            else:
                cells = printed_cells(line, run, benches)
            out.append("| " + " | ".join(cells) + " |")
    out += ["", END]
    return "\n".join(out)


def rewrite(document, block):
    lines = document.splitlines()
    begins = [k for k, line in enumerate(lines) if line.startswith(BEGIN)]
    ends = [k for k, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DatasheetError("the datasheet needs exactly one pair of electrical characteristics markers")
    lines[begins[0]:ends[0] + 1] = block.splitlines()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="rewrite the datasheet's electrical characteristics")
    parser.add_argument("--run", type=Path, default=RUN, help="folder of a signoff run of catapulse")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    parser.add_argument("--commit", default="HEAD", help="commit at which the run was made")
    arguments = parser.parse_args(argv)
    try:
        print(f"datasheet: reading {arguments.run}")
        block = build_block(arguments.run.resolve(), revision=arguments.commit)
        arguments.datasheet.write_text(rewrite(arguments.datasheet.read_text(), block))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: table written to {arguments.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

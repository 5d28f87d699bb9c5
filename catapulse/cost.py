"""CPU time of the sign-off benches"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt"

# This ngspice is built with OpenMP, so rusage reports the wall time since its start as "elapsed".
# A run on one thread with a core of its own spends the same in CPU.
TIME_LINE = re.compile(r"^\s*Total (?:CPU|elapsed) time \(seconds\) = (.*?)\s*$")
NUMBER = re.compile(r"[0-9]+(?:\.[0-9]*)?")

DECK_HINT = "add `rusage totalcputime` as the last line of the deck's .control block"
COMMAND_HINT = "make the command print 'Total CPU time (seconds) = N' for itself and its children as its last such line"


class CostError(RuntimeError):
    pass


def corner_names(root=ROOT):
    """Corner names of every configuration and limits file, longest first."""
    names = set()
    for path in sorted((root / "signoff").glob("*.toml")):
        with open(path, "rb") as stream:
            names.update(corner["name"] for corner in tomllib.load(stream).get("corner", []))
    if not names:
        raise CostError(f"no [[corner]] in {root / 'signoff'}")
    return sorted(names, key=len, reverse=True)


def corner_of(point, corners):
    """The corner of a run folder such as tt, slow_cold_vdd_1.08_temp_-40 or tt_sample_3."""
    for name in corners:
        if point == name or point.startswith(name + "_"):
            return name
    raise CostError(f"the run folder {point} names no known corner ({', '.join(sorted(corners))})")


def run_seconds(folder):
    """Seconds that one run's simulator or command reports for itself."""
    for name, hint in (("run.log", DECK_HINT), ("command.log", COMMAND_HINT)):
        log = folder / name
        if log.exists():
            break
    else:
        raise CostError(f"{folder} holds neither run.log nor command.log")

    # take the last line, since ngspice counts from its own start
    values = [match[1] for match in map(TIME_LINE.match, log.read_text(errors="replace").splitlines()) if match]
    if not values:
        raise CostError(f"{log} reports no time: {hint}")
    if not NUMBER.fullmatch(values[-1]):
        raise CostError(f"{log} reports a time that is not a number: {values[-1]!r}")
    seconds = float(values[-1])
    if not math.isfinite(seconds) or seconds <= 0:
        raise CostError(f"{log} reports {seconds:g} s, which no run takes")
    return seconds


def spec_folders(run):
    """The spec folder of a sign-off run and of each fault's rerun, with a label for the latter."""
    run = Path(run)
    if not (run / "spec").is_dir():
        raise CostError(f"{run} has no spec folder, so it is no signoff run or sim folder")
    found = [(run / "spec", "")]
    for spec in sorted(run.glob("faults/*/run/spec")):
        found.append((spec, f"fault {spec.parent.parent.name}"))
    return found


def collect(runs, corners):
    """Per row (configuration, bench, label), the seconds of each run by corner, and the runs that can't be read."""
    rows, faults = {}, []
    for run in runs:
        configuration = Path(run).resolve().name
        for spec, label in spec_folders(run):
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                    try:
                        seconds = run_seconds(point)
                        corner = corner_of(point.name, corners)
                    except CostError as error:
                        faults.append(str(error))
                        continue
                    rows.setdefault((configuration, bench.name, label), {}).setdefault(corner, []).append(seconds)
    return rows, faults


def summary(by_corner):
    """Runs, mean seconds at tt, the slowest corner with its mean, and the total."""
    means = {corner: sum(values) / len(values) for corner, values in by_corner.items()}
    slowest = max(sorted(means), key=lambda corner: means[corner])
    return {
        "runs": sum(len(values) for values in by_corner.values()),
        "typical": means.get(TYPICAL),
        "slowest": slowest,
        "slowest_seconds": means[slowest],
        "total": sum(sum(values) for values in by_corner.values()),
    }


def table(rows):
    lines = [
        "| configuration | bench | runs | CPU s per run at tt | slowest corner | CPU s per run there | total CPU s |",
        "|---|---|---|---|---|---|---|",
    ]
    runs = total = 0
    for (configuration, bench, label), by_corner in rows.items():
        figures = summary(by_corner)
        name = f"{bench} ({label})" if label else bench
        typical = "not run" if figures["typical"] is None else f"{figures['typical']:.1f}"
        lines.append(f"| {configuration} | {name} | {figures['runs']} | {typical} | {figures['slowest']} "
                     f"| {figures['slowest_seconds']:.1f} | {figures['total']:.1f} |")
        runs += figures["runs"]
        total += figures["total"]
    lines.append(f"| all | | {runs} | | | | {total:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m catapulse.cost",
                                     description="Print the CPU time of every bench of signoff runs as a Markdown table.")
    parser.add_argument("runs", nargs="+", metavar="FOLDER", help="a signoff run folder, such as build/signoff/catapulse")
    args = parser.parse_args(argv)

    try:
        corners = corner_names()
        for run in args.runs:
            print(f"cost: reading {run}", file=sys.stderr, flush=True)
        rows, faults = collect(args.runs, corners)
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1

    # refuse a partial table
    if faults:
        for fault in faults:
            print(f"cost: {fault}", file=sys.stderr)
        print(f"cost: {len(faults)} runs without a time, so no table", file=sys.stderr)
        return 1
    if not rows:
        print("cost: no bench runs found", file=sys.stderr)
        return 1

    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

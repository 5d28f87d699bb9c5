"""Stray pulses after power-down."""

import os
import sys
from pathlib import Path

import numpy as np

from catapulse import train
from catapulse.post import PostError, column, read_table

ENTRIES = ("oneshot_1n", "oneshot_10n", "oneshot_1u", "discharge_1u", "discharge_10n", "discharge_1n")
ONSET = 0.1
PROBES = ("pdi", "clr", "clk", "rose", "fell", "fire", "edge")

# One pulse's ring at a loaded Q near 3 falls under 30 mV within about 1 ns, and the
# one-shot's far edge comes at least 5 ns after its near one. A 2 ns gap therefore joins
# a ring into one excursion and keeps the two edges of a one-shot apart.
MERGE = 2e-9


def onset(time, pd, vdd):
    """Time at which pd first rises through 10 % of the supply."""
    rises = train.crossings(time, pd, ONSET * vdd, rising=True)
    if len(rises) == 0:
        raise PostError(f"pd never rises through {ONSET * vdd:.3f} V")
    return float(rises[0])


def strays(time, load, pd, vdd, merge=MERGE):
    """Excursions at the load that start after pd has risen through 10 % of the supply."""
    if len(time) < 2:
        raise PostError("the run holds fewer than two points")
    start = onset(time, pd, vdd)
    if time[-1] <= start:
        raise PostError("the run ends where pd rises")
    return start, [event for event in train.events(time, load, train.SPUR, merge) if event.start > start]


def describe(event, start, table):
    """Levels of the inner nets where a stray excursion begins, for the designer."""
    levels = ", ".join(
        f"{name} {np.interp(event.start, table['time'], table[name]):.3f} V"
        for name in PROBES if name in table)
    return (f"excursion from {event.start * 1e6:.5f} us ({(event.start - start) * 1e9:.2f} ns after pd "
            f"passed 10 %), peak {event.peak * 1e3:.1f} mV at {event.time * 1e6:.5f} us; {levels}")


def entry(folder, name):
    """Stray excursion count of one entry's waveform, with a note on each excursion."""
    table = read_table(Path(folder) / f"sleep_{name}.txt")
    time = column(table, "time")
    load = column(table, "v(load)")
    pd = column(table, "v(pd)")
    vdd = float(column(table, "v(src)")[0])
    if vdd <= 0:
        raise PostError(f"sleep_{name}.txt gives a supply of {vdd} V")
    start, found = strays(time, load, pd, vdd)
    return len(found), [describe(event, start, table) for event in found]


def figures(folder, entries=ENTRIES):
    result = {}
    notes = []
    for name in entries:
        count, described = entry(folder, name)
        result[f"stray_pulses_{name}"] = count
        notes += [f"{name}: {text}" for text in described]
    result["stray_pulses"] = sum(result.values())
    return result, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print("usage: python3 -m catapulse.sleep [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result, notes = figures(folder)
    except (PostError, train.TrainError) as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

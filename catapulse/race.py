"""Race bench figures."""

import os
import sys
from pathlib import Path

import numpy as np

from catapulse import post, pulse, train

WINDOW = 30e-9
NEAR = 300e-12
LEAST_FRAMES = 7
FIGURE_COLUMNS = ("time", "v(load)", "frame", "data", "fell", "v(pd)")
TRACE_COLUMNS = ("rose", "fire", "edge", "master", "bit")


def frame_verdicts(pulses, rises, falls, window=WINDOW):
    """For each complete frame, whether it holds exactly one valid pulse where either half puts it, and nothing else.

    An excursion before the first rising edge counts as one more bad frame, since it
    belongs to no frame and would otherwise pass unseen.
    """
    verdicts = []
    strays = [e for e in pulses if e.time < rises[0]]
    for start, end in zip(rises[:-1], rises[1:]):
        inside = [e for e in pulses if start <= e.time < end]
        halves = falls[(falls > start) & (falls < end)]
        good = False
        if len(inside) == 1 and inside[0].valid and len(halves) == 1:
            peak = inside[0].time
            good = 0 <= peak - start <= window or 0 <= peak - halves[0] <= window
        verdicts.append((start, end, inside, good))
    return verdicts, strays


def data_offsets(ends, edges):
    """Signed time from each end of fell to the nearest data edge, with the edge's direction."""
    times = np.concatenate([edges[0], edges[1]])
    rising = np.concatenate([np.ones(len(edges[0]), bool), np.zeros(len(edges[1]), bool)])
    found = []
    for end in ends:
        if len(times) == 0:
            found.append((end, np.inf, None))
            continue
        k = int(np.argmin(np.abs(times - end)))
        found.append((end, float(times[k] - end), bool(rising[k])))
    return found


def level_after(time, signal, at, half):
    return int(np.interp(at, time, signal) > half)


def describe(frame, start, end, inside, table, ends, half):
    """Waveform facts of a bad frame for the designer: pulses, the ends of fell and the register."""
    time = table["time"]
    words = [f"frame {frame} from {start * 1e6:.4f} us:"]
    words += [f"excursion at {e.time * 1e6:.5f} us of {e.peak * 1e3:.1f} mV" for e in inside] or ["no excursion"]
    for fell_end in ends[(ends > 2 * start - end) & (ends < end)]:
        words.append(f"fell ended at {fell_end * 1e6:.5f} us, 2 ns later")
        for name in ("data",) + TRACE_COLUMNS:
            if name in table:
                words.append(f"{name} {level_after(time, table[name], fell_end + 2e-9, half)}")
    keep = (time >= start) & (time < end)
    for name in ("fire", "edge"):
        if name in table:
            rises = train.crossings(time[keep], table[name][keep], half, rising=True)
            words.append(f"{name} rises at " + (", ".join(f"{t * 1e6:.5f}" for t in rises) or "no time") + " us")
    return " ".join(words)


def figures(table, vdd, log=None):
    """The race figures from one run's columns, with notes on every frame written to the log."""
    log = sys.stderr if log is None else log
    half = 0.5 * vdd
    time = post.column(table, "time")
    if len(time) < 2:
        raise post.PostError("the run holds fewer than two points")
    load, frame, data, fell, pd = (post.column(table, name) for name in FIGURE_COLUMNS[1:])

    # find enable and the frames after it
    enables = train.crossings(time, pd, half, rising=False)
    if len(enables) != 1:
        raise train.TrainError(f"pd falls {len(enables)} times, not once")
    rises = train.crossings(time, frame, half, rising=True)
    falls = train.crossings(time, frame, half, rising=False)
    rises = rises[rises > enables[0]]
    if len(rises) < LEAST_FRAMES + 1:
        raise train.TrainError(f"the run holds {max(len(rises) - 1, 0)} complete frames, fewer than {LEAST_FRAMES}")

    # judge each complete frame
    pulses = train.events(time, load)
    verdicts, strays = frame_verdicts(pulses, rises, falls)
    ends = train.crossings(time, fell, half, rising=False)
    ends = ends[(ends > rises[0]) & (ends < rises[-1])]
    bad = len(strays)
    for event in strays:
        print(f"race: excursion before the first frame at {event.time * 1e6:.5f} us of {event.peak * 1e3:.1f} mV",
              file=log)
    for number, (start, end, inside, good) in enumerate(verdicts, 1):
        if not good:
            bad += 1
            print(f"race: bad {describe(number, start, end, inside, table, ends, half)}", file=log)

    # measure each data edge against the end of fell
    edges = (train.crossings(time, data, half, rising=True), train.crossings(time, data, half, rising=False))
    offsets = data_offsets(ends, edges)
    for end, offset, rising in offsets:
        if np.isfinite(offset):
            print(f"race: fell ends at {end * 1e6:.5f} us, data {'rises' if rising else 'falls'} "
                  f"{offset * 1e12:+.1f} ps from it", file=log)
    near = [(offset, rising) for _, offset, rising in offsets if abs(offset) <= NEAR]
    if not near:
        raise train.TrainError(f"no data edge comes within {NEAR * 1e12:.0f} ps of an end of fell")
    return {"race_bad_frames": bad,
            "frames": len(verdicts),
            "race_closest_ps": min(abs(offset) for offset, _ in near) * 1e12,
            "race_rising_edges": sum(1 for _, rising in near if rising),
            "race_falling_edges": sum(1 for _, rising in near if not rising)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print("usage: python3 -m catapulse.race [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(post.read_table(folder / "race_run.txt"), post.supply())
    except (post.PostError, train.TrainError) as error:
        print(f"race: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(pulse.report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())

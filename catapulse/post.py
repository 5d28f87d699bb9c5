"""Figures that the pulse, tx and ppm decks leave to Python."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from catapulse import pulse, train

# The pulse peaks up to about 3.5 ns after the rising clk edge at slow_cold, -40 C, since the
# fire buffer is slowed to follow frame, and the tx bench pairs a pulse with its edge within 5 ns.
PULSE_BEFORE = 0.2e-9
PULSE_AFTER = 5.0e-9


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+(?:at|from|to)=.*)?$")


class PostError(RuntimeError):
    pass


def printed(folder):
    """Figures that a run printed as 'name = number' in its logs."""
    figures = {}
    for name in ("run.log", "command.log", "post.log"):
        log = Path(folder) / name
        if log.exists():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match[1]] = float(match[2])
    return figures


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise PostError(f"{path} is missing; the deck did not write it")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise PostError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise PostError(f"{path} line {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PostError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds NaN or infinite values")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise PostError(f"column {name} is missing; have {', '.join(table)}")
    return table[name]


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise PostError("SIGNOFF_VDD is not set")
    return float(value)


def pulse_figures(folder):
    """Cut the pulse after the rising clk edge that follows the falling one, then measure it."""
    table = read_table(folder / "pulse_run.txt")
    time, load, clk = column(table, "time"), column(table, "v(load)"), column(table, "v(clk)")
    half = 0.5 * supply()
    falls = train.crossings(time, clk, half, rising=False)
    rises = train.crossings(time, clk, half, rising=True)
    if len(falls) == 0:
        raise PostError("clk never falls, so the bench did not start in the discharge half")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise PostError("clk does not rise after its falling edge")
    edge = rises[0]
    keep = (time >= edge - PULSE_BEFORE) & (time <= edge + PULSE_AFTER)
    if time[-1] < edge + PULSE_AFTER:
        raise PostError("the run ends less than 5 ns after the rising clk edge")
    np.savetxt(folder / "pulse.txt", np.column_stack((time[keep], load[keep])), fmt="%.17g")
    return pulse.metrics(*pulse.load(folder / "pulse.txt"))


def tx_figures(folder):
    table = read_table(folder / "tx_run.txt")
    result, notes = train.figures(
        column(table, "time"), column(table, "v(load)"), column(table, "clk"),
        column(table, "v(pd)"), column(table, "v(src)"), -column(table, "i(vsupply)"),
        supply())
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    return result


def ppm_figures(folder):
    table = read_table(folder / "ppm_run.txt")
    return train.ppm_figures(
        column(table, "time"), column(table, "v(load)"), column(table, "frame"),
        column(table, "data"), column(table, "v(pd)"), column(table, "v(src)"),
        -column(table, "i(vsupply)"), supply())


def ramp_figures(folder):
    table = read_table(folder / "ppm_ramp.txt")
    return train.ramp_figures(
        column(table, "time"), column(table, "v(load)"), column(table, "frame"),
        column(table, "data"), column(table, "fire"), column(table, "v(src)"), supply())


BENCHES = {"pulse": pulse_figures, "tx": tx_figures, "ppm": ppm_figures, "ppm_ramp": ramp_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m catapulse.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except (PostError, pulse.PulseError, train.TrainError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(pulse.report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Icarus benches of ppm_logic."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from catapulse import spice

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
MODEL = ROOT / "model" / "catapulse_model.sv"

# each bench, its sources in compile order and the figure it prints
# The testbench goes first so that ppm_logic, which has no timescale, takes its own.
BENCHES = (
    ("ppm_bench", (LOGIC / "ppm_bench.sv", MODEL, LOGIC / "ppm_logic.sv"), "failures"),
    ("ppm_reset", (LOGIC / "ppm_reset.sv", LOGIC / "ppm_logic.sv"), "unknown_after_reset"),
)


class LogicError(RuntimeError):
    pass


def say(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def parse(text, name):
    """The count that a log prints as 'name = N', or an error if it is absent, garbled or repeated."""
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(rf"\s*{re.escape(name)}\b", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", line)
        if not match:
            raise LogicError(f"line {number} is not '{name} = N': {line.strip()}")
        values.append(int(match.group(1)))
    if not values:
        raise LogicError(f"no '{name} = N' line")
    if len(values) > 1:
        raise LogicError(f"'{name}' is printed {len(values)} times")
    return values[0]


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) / "icarus" if folder else ROOT / "build" / "logic" / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_bench(name, sources, figure, folder):
    """Compile and run one bench and return the figure it prints."""
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise LogicError(f"{name}: missing {', '.join(missing)}")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"

    # compile
    say(f"{name}: iverilog -g2012 {' '.join(map(shown, sources))}")
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        log.write_text(built.stdout + built.stderr)
        raise LogicError(f"{name}: iverilog exited with {built.returncode}; see {log}\n"
                         + (built.stdout + built.stderr).strip())

    # run
    say(f"{name}: vvp {image.name}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or "FATAL" in text:
        raise LogicError(f"{name}: vvp exited with {done.returncode} or stopped on $fatal; see {log}\n"
                         + text.strip())
    for line in text.splitlines():
        if line.startswith(f"{name}:"):
            say(line)
    try:
        return parse(done.stdout, figure)
    except LogicError as error:
        raise LogicError(f"{name}: {error}; see {log}") from None


def bench():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    folder = work_folder()
    say(f"working in {folder}")
    figures = {figure: run_bench(name, sources, figure, folder) for name, sources, figure in BENCHES}
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    spice.report_cpu()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m catapulse.logic")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="run the self-checking bench and the power-up test")
    parser.parse_args(argv)
    try:
        bench()
        return 0
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

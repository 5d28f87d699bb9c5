"""Running ngspice on the kit outside sign-off."""

import os
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"no kit {KIT} under {root}")
    return path


def prepare(folder):
    """Make a run folder with the kit's .spiceinit beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def run(deck_text, folder, name="run.sp", timeout=600):
    """Run one deck in batch mode and return its standard output."""
    folder = prepare(folder)
    deck = folder / name
    deck.write_text(deck_text)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root().parent))
    result = subprocess.run(
        ["ngspice", "-b", name], cwd=folder, env=env,
        capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    if result.returncode != 0 or "Error" in result.stderr:
        raise SpiceError(f"ngspice failed on {deck}: see {deck}.log")
    return log


def read_columns(path):
    """Read a whitespace table that wrdata wrote, skipping blank lines."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            rows.append([float(x) for x in line.split()])
    if not rows:
        raise SpiceError(f"{path} holds no data")
    return np.array(rows)


def tagged(log, tag):
    """Rows of numbers that a deck echoed after a tag word."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            rows.append([float(x) for x in words[1:]])
    return np.array(rows)


def report_cpu():
    """Print the CPU time of this process and its children, for the bench cost table."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"Total CPU time (seconds) = {seconds:.2f}")

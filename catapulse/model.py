"""SystemVerilog model runs."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "catapulse_model.sv", ROOT / "model" / "catapulse_tb.sv",
           ROOT / "logic" / "ppm_logic.sv"]

# names in a parameter file, in SI units, and the testbench parameter each sets
PARAMETERS = (
    "vdd", "c_t", "r_t", "r_p", "r_n", "r_fb", "v_h", "v_l", "td_h", "td_l", "td_clk",
    "pulse_peak", "pulse_f0", "pulse_tau", "pulse_delay", "i_ref", "i_core", "q_chain", "q_core",
)
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class ModelError(RuntimeError):
    pass


def read_params(path):
    """Every parameter of the model from a 'name = value' file, or an error naming the fault."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    params = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0]
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ModelError(f"{path} line {number} is not 'name = value': {raw.strip()}")
        name, text = match.groups()
        if name not in PARAMETERS:
            raise ModelError(f"{path} line {number}: unknown parameter {name}")
        if name in params:
            raise ModelError(f"{path} line {number}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path} line {number}: {text} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path} line {number}: {name} is not finite")
        params[name] = value
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return params


def write_params(params, path, header=()):
    lines = [f"# {text}" for text in header]
    lines += [f"{name} = {params[name]:.9g}" for name in PARAMETERS if name in params]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


PATTERNS = ("low", "random")


def run(params, pulses, folder, data="low"):
    """Compile and run the model; returns its printed figures and writes folder/pulses.txt.

    data is "low", or "random" for a pseudo-random bit in every frame.
    """
    if data not in PATTERNS:
        raise ModelError(f"data pattern {data} is not one of {', '.join(PATTERNS)}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-Pcatapulse_tb.{name.upper()}={params[name]:.12g}" for name in PARAMETERS]
    image = folder / "catapulse_model.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *overrides, *map(str, SOURCES)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")
    sim = subprocess.run(
        ["vvp", "-n", str(image), f"+pulses={pulses}", f"+out={folder / 'pulses.txt'}",
         f"+data={data}"],
        capture_output=True, text=True)
    (folder / "model.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or "FATAL" in sim.stdout + sim.stderr:
        raise ModelError(f"the model run failed:\n{sim.stdout}{sim.stderr}")
    figures = {}
    for line in sim.stdout.splitlines():
        match = LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("model_rate_mhz", "model_power_uw", "model_pulses"):
        if name not in figures:
            raise ModelError(f"the model printed no {name}")
    if int(figures["model_pulses"]) != pulses:
        raise ModelError(f"the model sent {figures['model_pulses']:.0f} pulses, not {pulses}")
    return figures


def rate_error_pct(model_mhz, transistor_mhz):
    if not transistor_mhz > 0:
        raise ModelError(f"the transistor rate {transistor_mhz} is not positive")
    return 100.0 * abs(model_mhz - transistor_mhz) / transistor_mhz


def period_from_equations(params):
    """Steady-state period of the model's oscillator in closed form, for the tests."""
    vdd, c_t, r_fb = params["vdd"], params["c_t"], params["r_fb"]
    r_charge = params["r_t"] + params["r_p"]
    r_discharge = params["r_t"] + params["r_n"]
    up = (vdd * r_fb / (r_charge + r_fb), c_t * r_charge * r_fb / (r_charge + r_fb))
    down = (vdd * r_discharge / (r_discharge + r_fb), c_t * r_discharge * r_fb / (r_discharge + r_fb))

    # each half ends a delay after its threshold, so the next starts past it
    def after(v_inf, tau, v, time):
        return v_inf + (v - v_inf) * math.exp(-time / tau)

    v_top = after(*up, params["v_h"], params["td_h"])
    v_bottom = after(*down, params["v_l"], params["td_l"])
    rise = up[1] * math.log((up[0] - v_bottom) / (up[0] - params["v_h"])) + params["td_h"]
    fall = down[1] * math.log((v_top - down[0]) / (params["v_l"] - down[0])) + params["td_l"]
    return rise + fall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m catapulse.model")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="run the model from a parameter file")
    run_parser.add_argument("params")
    run_parser.add_argument("--pulses", type=int, default=10)
    run_parser.add_argument("--out", default="build/model")
    run_parser.add_argument("--data", choices=PATTERNS, default="low")
    args = parser.parse_args(argv)
    try:
        print(f"model: running {args.pulses} pulses from {args.params}, data {args.data}", file=sys.stderr)
        figures = run(read_params(args.params), args.pulses, args.out, args.data)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

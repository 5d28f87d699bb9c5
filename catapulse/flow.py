"""ppm_logic through the stock flow"""

import argparse
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

from catapulse import spice

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "ppm_logic" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "ppm_logic" / "base"
STAMP = WORK / "inputs.sha256"
SPICE = ROOT / "build" / "logic" / "ppm_logic.spice"
INPUTS = ["ppm_logic.sv", "ppm_logic.sdc", "config.mk", "cts.tcl", "cells_latch.v", "flow.sh"]
FINAL = ["6_final.odb", "6_final.v", "6_final.spef"]

PORTS = ["vdd", "vss", "pd", "data", "rose", "fell", "fire"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
DERATE = {"early": 0.95, "late": 1.05}

ROUTE_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
STA_LINE = re.compile(r"^flow_sta (\w+) (\S+)\s*$")
STA_KEYS = ["setup_slow", "setup_fast", "hold_slow", "hold_fast", "unrouted", "area_um2", "cells",
            "inputs_checked", "inputs_unchecked"]


class FlowError(RuntimeError):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def input_hash():
    digest = hashlib.sha256()
    for name in INPUTS:
        path = LOGIC / name
        if not path.is_file():
            raise FlowError(f"{path} is missing")
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def ensure_flow():
    """Run the flow script unless its results match the current inputs."""
    digest = input_hash()
    finished = all((RESULTS / name).is_file() for name in FINAL)
    if finished and STAMP.is_file() and STAMP.read_text().strip() == digest:
        say(f"inputs unchanged, reusing {RESULTS.relative_to(ROOT)}")
        return

    say("inputs changed or no results, running logic/flow.sh")
    run = subprocess.run(["bash", str(LOGIC / "flow.sh")], cwd=ROOT)
    if run.returncode != 0:
        raise FlowError(f"logic/flow.sh failed with exit code {run.returncode}")
    missing = [name for name in FINAL if not (RESULTS / name).is_file()]
    if missing:
        raise FlowError(f"the flow left no {', '.join(missing)}")
    STAMP.write_text(digest + "\n")


# Report parsers

def last_match(text, tag, pattern, what):
    lines = [line for line in text.splitlines() if tag in line]
    if not lines:
        raise FlowError(f"no {tag} line for {what}")
    match = pattern.match(lines[-1])
    if not match:
        raise FlowError(f"cannot read {what} from: {lines[-1].strip()}")
    return int(match.group(1))


def route_violations(text):
    return last_match(text, "DRT-0199", ROUTE_LINE, "the routing violations")


def antenna_violations(text):
    return last_match(text, "ANT-0002", ANTENNA_LINE, "the antenna violations")


def parse_sta(text):
    """Read the figures that the timing script printed."""
    if re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError("the timing run reported an error")
    values = {}
    for line in text.splitlines():
        if not line.startswith("flow_sta"):
            continue
        match = STA_LINE.match(line)
        if not match:
            raise FlowError(f"cannot read the timing line: {line.strip()}")
        key, value = match.groups()
        try:
            values[key] = float(value)
        except ValueError:
            raise FlowError(f"cannot read the timing line: {line.strip()}") from None
    missing = [key for key in STA_KEYS if key not in values]
    if missing:
        raise FlowError(f"the timing run printed no {', '.join(missing)}")
    for key in STA_KEYS[:4]:
        if abs(values[key]) > 1e6:
            raise FlowError(f"{key} has no constrained path")
    if values["inputs_checked"] < 1:
        raise FlowError("no register input has a setup and a hold check")
    return values


# Timing of the routed block

STA_SCRIPT = """\
define_corners slow fast
read_liberty -corner slow {lib}/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast {lib}/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db {results}/6_final.odb
read_sdc {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}

foreach scene {{slow fast}} {{
  set found [sta::find_scene $scene]
  puts "flow_sta setup_$scene [sta::format_time [sta::worst_slack_scene $found max] 4]"
  puts "flow_sta hold_$scene [sta::format_time [sta::worst_slack_scene $found min] 4]"
}}

# count signal nets with no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} continue
  set pins [expr {{[llength [$net getITerms]] + [llength [$net getBTerms]]}}]
  if {{$pins >= 2 && [$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "flow_sta unrouted $unrouted"

# count register inputs with and without both checks
# The clears are skipped, since pd is a false path. A data input that misses a
# setup or a hold check counts as a violation, so the worst slacks above cannot
# pass on the paths to fire alone.
set checked 0
set unchecked 0
foreach pin [all_registers -data_pins] {{
  if {{[get_property $pin lib_pin_name] in {{RESET_B SET_B}}}} continue
  set timed 1
  foreach slack [list [get_property $pin slack_max] [get_property $pin slack_min]] {{
    if {{![string is double -strict $slack] || abs($slack) > 1e6}} {{ set timed 0 }}
  }}
  if {{$timed}} {{ incr checked }} else {{ incr unchecked }}
}}
puts "flow_sta inputs_checked $checked"
puts "flow_sta inputs_unchecked $unchecked"

# sum the logic without fill
set dbu [$block getDbUnitsPerMicron]
set area 0.0
set cells 0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master isFiller]}} continue
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
puts "flow_sta area_um2 $area"
puts "flow_sta cells $cells"

report_checks -path_delay max -scenes [sta::find_scene slow] -format full_clock_expanded
report_checks -path_delay min -scenes [sta::find_scene fast] -format full_clock_expanded
"""


def time_block():
    folder = WORK / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "final.tcl"
    script.write_text(STA_SCRIPT.format(lib=kit() / "lib", results=RESULTS, sdc=LOGIC / "ppm_logic.sdc",
                                        **DERATE))
    say("timing 6_final.odb at slow and fast with a 5 % derate")
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                             cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise FlowError("openroad is not installed") from None
    log = run.stdout + run.stderr
    (folder / "final.log").write_text(log)
    if run.returncode != 0:
        raise FlowError(f"openroad failed with exit code {run.returncode}; see {folder / 'final.log'}")
    return parse_sta(log)


def read_log(name):
    path = LOGS / name
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def bench():
    ensure_flow()
    route = read_log("5_2_route.log")
    routing = route_violations(route)
    antennas = antenna_violations(route)
    timing = time_block()

    figures = {
        "violations": routing + antennas + int(timing["unrouted"]) + int(timing["inputs_unchecked"]),
        "setup_slack_ns": min(timing["setup_slow"], timing["setup_fast"]),
        "hold_slack_ns": min(timing["hold_slow"], timing["hold_fast"]),
    }
    say(f"routing {routing}, antenna {antennas}, unrouted {int(timing['unrouted'])}")
    say(f"register inputs timed {int(timing['inputs_checked'])}, untimed {int(timing['inputs_unchecked'])}")
    say(f"setup slow {timing['setup_slow']:.4f} ns, fast {timing['setup_fast']:.4f} ns")
    say(f"hold slow {timing['hold_slow']:.4f} ns, fast {timing['hold_fast']:.4f} ns")

    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"area_um2 = {timing['area_um2']:.2f}")
    print(f"cells = {int(timing['cells'])}")
    spice.report_cpu()
    return 0


# SPICE netlist from the routed Verilog

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}(?:\s*\[\d+\])?)?\s*\)")


def clean(name):
    """SPICE form of a Verilog name, escaped or not."""
    name = name[1:] if name.startswith("\\") else name
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def parse_verilog(text):
    """Ports and instances of a flat gate-level module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    header = re.search(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        raise FlowError("no module header in the netlist")
    body = text[header.end():]
    end = re.search(r"\bendmodule\b", body)
    if not end:
        raise FlowError("no endmodule in the netlist")
    body = body[:end.start()]

    ports = {}
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            if "[" in statement:
                raise FlowError(f"bus ports are not handled: {statement}")
            for name in statement.split(None, 1)[1].split(","):
                ports[name.strip()] = keyword
            continue
        if keyword in ("wire", "supply0", "supply1"):
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if not instance:
            raise FlowError(f"cannot read the netlist statement: {' '.join(statement.split())}")
        cell, name, connections = instance.groups()
        pins = {}
        for pin, net in CONNECTION.findall(connections):
            pins[pin] = net.strip() or None
        if CONNECTION.sub("", connections).replace(",", "").strip():
            raise FlowError(f"cannot read the connections of {name.strip()}: {' '.join(connections.split())}")
        instances.append((cell, name.strip(), pins))
    return {"name": header.group(1), "ports": ports, "instances": instances}


def read_subckts(text):
    """Pin order and device count of every subcircuit in a SPICE library."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            cells[current] = {"pins": [word for word in words[2:] if "=" not in word], "devices": 0}
        elif head == ".ends":
            current = None
        elif current and not head.startswith("."):
            cells[current]["devices"] += 1
    return cells


def write_spice(design, cells, library):
    if design["name"] != "ppm_logic":
        raise FlowError(f"the netlist holds {design['name']}, not ppm_logic")
    signals = [port for port in PORTS if port not in ("vdd", "vss")]
    if sorted(design["ports"]) != sorted(signals):
        raise FlowError(f"the netlist's ports {sorted(design['ports'])} differ from {signals}")

    lines = [
        "* ppm_logic from the routed netlist of the stock flow",
        f".include {library}",
        "",
        f".subckt ppm_logic {' '.join(PORTS)}",
    ]
    used = set()
    for cell, name, pins in design["instances"]:
        if cell not in cells:
            raise FlowError(f"{cell} ({name}) is not in the kit's SPICE library")
        if cells[cell]["devices"] == 0:
            continue
        order = cells[cell]["pins"]
        extra = set(pins) - set(order)
        if extra:
            raise FlowError(f"{name} connects {', '.join(sorted(extra))}, which {cell} does not have")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(clean(pins[pin]))
            else:
                raise FlowError(f"pin {pin} of {name} ({cell}) is not connected")
        instance = "x" + clean(name)
        if instance in used:
            raise FlowError(f"two instances clean to {instance}")
        used.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    lines += [".ends ppm_logic", ""]
    return "\n".join(lines)


def netlist():
    ensure_flow()
    library = kit() / "spice" / "sg13g2_stdcell.spice"
    if not library.is_file():
        raise FlowError(f"{library} is missing")
    design = parse_verilog((RESULTS / "6_final.v").read_text())
    text = write_spice(design, read_subckts(library.read_text()), library)
    SPICE.parent.mkdir(parents=True, exist_ok=True)
    SPICE.write_text(text)
    count = sum(1 for line in text.splitlines() if line.startswith("x"))
    antennas = sum(1 for cell, _, _ in design["instances"] if cell == "sg13g2_antennanp")
    say(f"wrote {SPICE.relative_to(ROOT)}: {count} cells, {antennas} antenna diodes")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m catapulse.flow")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="violations and slack of the routed block, for signoff")
    commands.add_parser("netlist", help=f"write {SPICE.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        return bench() if args.command == "bench" else netlist()
    except FlowError as error:
        say(str(error))
        return 1


if __name__ == "__main__":
    sys.exit(main())

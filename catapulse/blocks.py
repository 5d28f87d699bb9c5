"""Block runs of the model bench: the model's parameters and the transistor rate at one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from catapulse import model, spice
from catapulse.fit import FitError, fit_pulse, model_pulse

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open|failed!", re.M)
VALUE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)", re.M)

NODESETS = """\
.nodeset v(vbp)={vdd-0.52} v(vbn)=0.33 v(xref.xcore.base)=0.72 v(xref.xcore.emitter)=0.043
.nodeset v(xcore.rep)=0.65 v(xcore.prebias)=0.64 v(xcore.shift)=0.2 v(xcore.vreg)=0.95
"""


class Corner:
    """The corner that signoff gives the command, and the folder it runs in."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        except KeyError as missing:
            raise model.ModelError(f"{missing.args[0]} is not set; run the model bench under signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise model.ModelError(f"{path} is missing")

    def simulate(self, name, body, control):
        """Run one deck and return the figures that it echoed."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(
            f"* model bench, {name}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f".include {model.ROOT / 'benches' / 'antenna_lc.spice'}\n"
            f"{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
        print(f"model bench: {name} at {self.name}", file=sys.stderr)
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = ERRORS.search(log)
        if run.returncode != 0 or bad:
            where = bad.group(0) if bad else f"exit code {run.returncode}"
            raise model.ModelError(f"{name} run failed ({where}); see {self.folder / (name + '.log')}")
        values = {}
        for key, text in VALUE.findall(log):
            try:
                values[key] = float(text)
            except ValueError:
                continue
        return values


def need(values, *names):
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise model.ModelError(f"the run printed no {', '.join(missing)}")
    return [values[name] for name in names]


OSC = """\
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vbp vbp 0 {vdd}
Vbn vbn 0 0
xosc vdd 0 pd vbp vbn clk relax_osc
xchain vdd 0 pd clk 0 rose fell frame edge edge_chain
Cframe frame 0 1p
.nodeset v(xosc.delay)=0 v(xosc.delay_b)={vdd}
.ic v(xosc.delay)=0 v(xosc.delay_b)={vdd}
"""


def resistances(corner):
    """R_t, the driver's resistance and the feedback network from DC runs with C_t and the Schmitt output forced."""
    vdd = corner.vdd
    points = (0.3 * vdd, 0.7 * vdd)
    control = []
    for state, v_so in (("charge", 0.0), ("discharge", vdd)):
        for k, v_ct in enumerate(points):
            control += [f"alter vct dc={v_ct}", f"alter vso dc={v_so}", "op",
                        f"let {state}{k}_i = i(vct)", f"let {state}{k}_drv = v(xosc.drv)",
                        f"echo \"{state}{k}_i = $&{state}{k}_i\"", f"echo \"{state}{k}_drv = $&{state}{k}_drv\""]
    values = corner.simulate("resistances", OSC + "Vct xosc.ct 0 0\nVso xosc.so 0 0\n", "\n".join(control))

    # current into the C_t node: (v_drv - v)/R_t + (v_so - v)/R_fb
    rows, currents, drive = [], [], {}
    for state, v_so in (("charge", 0.0), ("discharge", vdd)):
        for k, v_ct in enumerate(points):
            current, v_drv = need(values, f"{state}{k}_i", f"{state}{k}_drv")
            rows.append((v_drv - v_ct, v_so - v_ct))
            currents.append(current)
            drive[(state, k)] = (v_ct, v_drv)
    (g_t, g_fb), *_ = np.linalg.lstsq(np.array(rows), np.array(currents), rcond=None)
    if not (g_t > 0 and g_fb > 0):
        raise model.ModelError(f"the DC runs give no positive R_t and R_fb ({g_t}, {g_fb})")
    r_t, r_fb = 1 / g_t, 1 / g_fb

    # driver resistance from its own drop at the R_t current
    r_p = np.mean([(vdd - v_drv) / ((v_drv - v) / r_t) for v, v_drv in (drive["charge", 0], drive["charge", 1])])
    r_n = np.mean([v_drv / ((v - v_drv) / r_t) for v, v_drv in (drive["discharge", 0], drive["discharge", 1])])
    charge_line = np.polyfit(points, [values["charge0_i"], values["charge1_i"]], 1)
    return {"r_t": r_t, "r_fb": r_fb, "r_p": float(r_p), "r_n": float(r_n)}, charge_line


def thresholds(corner):
    """V_H and V_L from a slow triangle on C_t with the Schmitt trigger free."""
    vdd = corner.vdd
    body = OSC + f"Vct xosc.ct 0 pwl(0 0 40u {vdd} 80u 0)\n"
    control = (f"tran 20n 80u 0 20n\n"
               f"meas tran v_h_v find v(xosc.ct) when v(xosc.so)={vdd / 2} rise=1\n"
               f"meas tran v_l_v find v(xosc.ct) when v(xosc.so)={vdd / 2} fall=1\n"
               "echo \"v_h_v = $&v_h_v\"\necho \"v_l_v = $&v_l_v\"")
    return need(corner.simulate("thresholds", body, control), "v_h_v", "v_l_v")


def capacitance(corner, v_l, v_h, charge_line):
    """C_t as the charge that its node takes from V_L to V_H, the loop held open in the charge half."""
    ramp = 50e-9
    start, stop = 1e-6, 1e-6 + ramp
    body = OSC + f"Vso xosc.so 0 0\nVct xosc.ct 0 pwl(0 {v_l} {start} {v_l} {stop} {v_h} {stop + 1e-6} {v_h})\n"
    control = (f"tran 0.1n {stop + 0.1e-6} 0 0.5n\n"
               f"meas tran q_source integ i(vct) from={start} to={stop}\n"
               "echo \"q_source = $&q_source\"")
    (q_source,) = need(corner.simulate("capacitance", body, control), "q_source")

    # take away what the resistors carried during the ramp
    q_resistive = ramp * np.polyval(charge_line, 0.5 * (v_l + v_h))
    return (q_resistive - q_source) / (v_h - v_l)


def delays(corner, params):
    """Schmitt, driver and clk delays from ramps on C_t at the oscillator's own slopes."""
    vdd, v_h, v_l = corner.vdd, params["v_h"], params["v_l"]
    r_charge, r_discharge, r_fb = params["r_t"] + params["r_p"], params["r_t"] + params["r_n"], params["r_fb"]
    slope_up = (vdd * r_fb - v_h * (r_charge + r_fb)) / (params["c_t"] * r_charge * r_fb)
    slope_down = (v_l * (r_discharge + r_fb) - vdd * r_discharge) / (params["c_t"] * r_discharge * r_fb)

    # rise through V_H, then fall through V_L, each from 0.15 V away
    lead = 0.15
    t1 = 1e-6
    t_h = t1 + lead / slope_up
    t2 = t_h + (vdd - v_h) / slope_up
    t3 = t2 + 1e-6
    t4 = t3 + 50e-9
    t_l = t4 + lead / slope_down
    t5 = t_l + v_l / slope_down
    wave = f"0 0 0.05u {v_h - lead} {t1} {v_h - lead} {t2} {vdd} {t3} {vdd} {t4} {v_l + lead} {t5} 0"
    control = (f"tran 0.1n {t5 + 0.2e-6} 0 1n\n"
               f"meas tran t_drv_fall when v(xosc.drv)={vdd / 2} fall=1\n"
               f"meas tran t_drv_rise when v(xosc.drv)={vdd / 2} rise=1 from={t3}\n"
               f"meas tran t_clk_rise when v(clk)={vdd / 2} rise=1\n"
               "echo \"t_drv_fall = $&t_drv_fall\"\necho \"t_drv_rise = $&t_drv_rise\"\n"
               "echo \"t_clk_rise = $&t_clk_rise\"")
    values = corner.simulate("delays", OSC + f"Vct xosc.ct 0 pwl({wave})\n", control)
    t_drv_fall, t_drv_rise, t_clk_rise = need(values, "t_drv_fall", "t_drv_rise", "t_clk_rise")
    return {"td_h": t_drv_fall - t_h, "td_l": t_drv_rise - t_l, "td_clk": t_clk_rise - t_h}


def transistors(corner):
    """The rate of ptat_ref, relax_osc and edge_chain as the osc bench measures it, with each block's current."""
    body = f"""\
Vsupply sup 0 {{vdd}}
Rsupply sup vdd 1
Vpd pdsource 0 pwl(0 {{vdd}} 50n {{vdd}} 51n 0)
Rpd pdsource pd 1k
Vref_sense vdd vdd_ref 0
Vosc_sense vdd vdd_osc 0
Vchain_sense vdd vdd_chain 0
xref vdd_ref 0 pd vbp vbn ptat_ref
xosc vdd_osc 0 pd vbp vbn clk relax_osc
xchain vdd_chain 0 pd clk 0 rose fell frame edge edge_chain
Cframe frame 0 1p
.ic v(xosc.so)=0 v(xosc.ct)=0 v(xosc.delay)={{vdd}}
"""
    half = corner.vdd / 2
    control = [f"tran 2n 7.5u"]
    control += [f"meas tran t{k} when v(clk)={half} rise={k}" for k in (1, 2, 3, 4)]
    control += ["let transistor_rate_mhz = 2e-6/(t4-t2)",
                "meas tran i_ref avg i(vref_sense) from=t2 to=t4",
                "meas tran i_osc avg i(vosc_sense) from=t2 to=t4",
                "meas tran i_chain avg i(vchain_sense) from=t2 to=t4",
                "meas tran q_chain integ i(vchain_sense) from=t2 to=t3"]
    control += [f"echo \"{name} = $&{name}\"" for name in ("transistor_rate_mhz", "i_ref", "i_osc", "i_chain", "q_chain")]
    values = corner.simulate("transistors", body, "\n".join(control))
    return dict(zip(("transistor_rate_mhz", "i_ref", "i_osc", "i_chain", "q_chain"),
                    need(values, "transistor_rate_mhz", "i_ref", "i_osc", "i_chain", "q_chain")))


def core(corner):
    """pulse_core from an edge_chain copy into antenna_lc: idle current, charge a period, and the pulse."""
    vdd = corner.vdd
    body = f"""\
Vsupply src 0 {{vdd}}
Rsupply src vdd 1
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vclk clksource 0 pwl(0 {{vdd}} 0.3u {{vdd}} 0.30055u 0 0.6u 0 0.60055u {{vdd}})
Rclk clksource clk 200
Cw_clk clk 0 11f
XMP1 edge clk vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1
XMN1 edge clk 0 0 sg13_lv_nmos w=0.75u l=0.13u ng=1
Cw_edge edge 0 5f
Vcore_sense vdd vdd_core 0
Vtank_sense src src_tank 0
xref vdd 0 pd vbp vbn ptat_ref
xcore vdd_core 0 pd vbp edge out pulse_core
xtank src_tank out load antenna_lc
{NODESETS}"""
    control = f"""\
save v(load) v(clk) i(vcore_sense) i(vtank_sense)
option trtol=1
tran 0.1n 0.64u 0 20p
meas tran t_clk when v(clk)={vdd / 2} rise=1
let i_core_total = i(vcore_sense) + i(vtank_sense)
meas tran i_core avg i_core_total from=0.2u to=0.29u
meas tran q_period integ i_core_total from=0.29u to=0.64u
let q_core = q_period - i_core*0.35u
echo "i_core = $&i_core"
echo "q_core = $&q_core"
echo "t_clk = $&t_clk"
set wr_singlescale
set wr_vecnames
wrdata core_pulse.txt v(load)
"""
    values = corner.simulate("core", body, control)
    i_core, q_core, t_clk = need(values, "i_core", "q_core", "t_clk")
    table = np.loadtxt(corner.folder / "core_pulse.txt", skiprows=1)
    keep = (table[:, 0] >= t_clk - 0.2e-9) & (table[:, 0] <= t_clk + 3e-9)
    if keep.sum() < 20:
        raise model.ModelError("the core run holds too few points after the rising clk edge")

    # fit the pulse as the model's damped sinusoid
    fit = fit_pulse(table[keep, 0], table[keep, 1])
    print(f"core_fit_residual = {fit['residual']:.4g}")
    return {"i_core": i_core, "q_core": q_core, **model_pulse(fit, t_clk)}


def bench():
    corner = Corner()
    params = {"vdd": corner.vdd}

    # oscillator parameters from block runs
    found, charge_line = resistances(corner)
    params.update(found)
    params["v_h"], params["v_l"] = thresholds(corner)
    params["c_t"] = capacitance(corner, params["v_l"], params["v_h"], charge_line)
    params.update(delays(corner, params))

    # pulse and currents
    rate_run = transistors(corner)
    params["i_ref"] = rate_run["i_ref"]
    params["q_chain"] = rate_run["q_chain"]
    params.update(core(corner))

    model.write_params(params, corner.folder / "model_params.txt",
                       [f"model parameters from block runs at {corner.name}"])
    for name in model.PARAMETERS:
        print(f"{name} = {params[name]:.6g}", file=sys.stderr)
    figures = model.run(params, 10, corner.folder / "model")

    # compare with the transistors
    error = model.rate_error_pct(figures["model_rate_mhz"], rate_run["transistor_rate_mhz"])
    print(f"model_rate_mhz = {figures['model_rate_mhz']:.6g}")
    print(f"transistor_rate_mhz = {rate_run['transistor_rate_mhz']:.6g}")
    print(f"rate_error_pct = {error:.4g}")
    print(f"model_power_uw = {figures['model_power_uw']:.6g}")
    print(f"idd_ref_ua = {1e6 * rate_run['i_ref']:.6g}")
    print(f"idd_osc_ua = {1e6 * rate_run['i_osc']:.6g}")
    print(f"idd_chain_ua = {1e6 * rate_run['i_chain']:.6g}")
    print(f"idd_core_ua = {1e6 * params['i_core']:.6g}")
    spice.report_cpu()
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m catapulse.blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the model bench, under signoff")
    parser.parse_args(argv)
    try:
        return bench()
    except (model.ModelError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Sizing tables from ngspice sweeps at the typical corner."""

import argparse
import csv
import pickle
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from catapulse import spice

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

LENGTHS_UM = [0.13, 0.5, 1.0, 2.0, 4.0, 8.0]
VGS = np.round(np.arange(0.0, 1.2001, 0.025), 4)
VDS = np.round(np.arange(0.05, 1.2001, 0.05), 4)
NX = [1, 2, 4, 8, 10]
VBE = np.round(np.arange(0.60, 0.9601, 0.01), 4)
FANOUTS = [1, 2, 3, 4, 6, 9]
F_PROBE = 10e9

MODELS = """\
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
"""


def mos_deck(kind, length_um):
    sign = -1 if kind == "pmos" else 1
    return f"""\
{kind} sweep at l = {length_um} um
{MODELS}
vg g 0 0
vd d 0 0
XM1 d g 0 0 sg13_lv_{kind} w=1u l={length_um}u
.control
set num_threads=1
set wr_singlescale
dc vg 0 {sign * 1.2} {sign * 0.025} vd {sign * VDS[0]} {sign * VDS[-1]} {sign * 0.05}
wrdata id.txt i(vd)
.endc
.end
"""


def sweep_mos(kind):
    """Drain current on a grid of l, vgs and vds, with gm and gds taken numerically."""
    def one(length_um):
        folder = TABLES / "runs" / f"{kind}_{length_um}"
        spice.run(mos_deck(kind, length_um), folder)
        data = spice.read_columns(folder / "id.txt")
        current = np.abs(data[:, 1]).reshape(len(VDS), len(VGS)).T
        return current

    with ThreadPoolExecutor(max_workers=2) as pool:
        currents = list(pool.map(one, LENGTHS_UM))

    drain = np.array(currents)[:, :, :, None]
    gm = np.gradient(drain, VGS, axis=1)
    gds = np.gradient(drain, VDS, axis=2)
    return {
        "INFO": f"sg13_lv_{kind}, tt, 27 C, w = 1 um, vsb = 0",
        "L": np.array(LENGTHS_UM), "W": 1.0,
        "VGS": VGS, "VDS": VDS, "VSB": np.array([0.0]),
        "ID": drain, "GM": gm, "GDS": np.maximum(gds, 1e-15),
    }


def npn_deck(nx):
    return f"""\
npn13G2 sweep at Nx = {nx}
{MODELS}
vb b 0 dc 0.7 ac 1
vc c 0 1.0
XQ1 c b 0 0 npn13G2 Nx={nx}
.control
set num_threads=1
let vbe = {VBE[0]}
while vbe < {VBE[-1] + 0.001}
  alter vb dc = vbe
  op
  let ic = -i(vc)
  let ib = -i(vb)
  ac lin 1 {F_PROBE} {F_PROBE}
  let cin = abs(imag(i(vb))) / (2 * pi * {F_PROBE})
  echo "point $&vbe $&op1.ic $&op1.ib $&cin"
  destroy ac1
  destroy op1
  let vbe = vbe + 0.01
end
.endc
.end
"""


def sweep_npn():
    """Collector current, gm and fT (gm over the input capacitance at 10 GHz) of npn13G2 at vce = 1 V."""
    def one(nx):
        folder = TABLES / "runs" / f"npn_{nx}"
        log = spice.run(npn_deck(nx), folder)
        points = spice.tagged(log, "point")
        if len(points) != len(VBE):
            raise spice.SpiceError(f"npn sweep at Nx = {nx} gave {len(points)} of {len(VBE)} points")
        return points

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, NX))

    rows = []
    for nx, points in zip(NX, results):
        vbe, ic, ib, cin = points.T
        gm = np.gradient(ic, vbe)
        ft = gm / (2 * np.pi * cin)
        for k in range(len(vbe)):
            rows.append({"nx": nx, "vbe": vbe[k], "ic": ic[k], "beta": ic[k] / ib[k],
                         "gm": gm[k], "ft": ft[k]})
    return rows


def inverter_deck():
    stages = []
    for fanout in FANOUTS:
        stages.append(f"""\
XP1_{fanout} a1_{fanout} in vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1_{fanout} a1_{fanout} in 0 0 sg13_lv_nmos w=0.5u l=0.13u
XP2_{fanout} y_{fanout} a1_{fanout} vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2_{fanout} y_{fanout} a1_{fanout} 0 0 sg13_lv_nmos w=0.5u l=0.13u
XP3_{fanout} z_{fanout} y_{fanout} vdd vdd sg13_lv_pmos w={fanout}u l=0.13u
XN3_{fanout} z_{fanout} y_{fanout} 0 0 sg13_lv_nmos w={0.5 * fanout}u l=0.13u""")
    measures = []
    for fanout in FANOUTS:
        measures.append(f"""\
meas tran hl_{fanout} trig v(a1_{fanout}) val=0.6 rise=1 targ v(y_{fanout}) val=0.6 fall=1
meas tran lh_{fanout} trig v(a1_{fanout}) val=0.6 fall=1 targ v(y_{fanout}) val=0.6 rise=1
echo "point {fanout} $&hl_{fanout} $&lh_{fanout}\"""")
    body = "\n".join(stages)
    meas = "\n".join(measures)
    return f"""\
inverter delay against fan-out
{MODELS}
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 0.2n 50p 50p 1n 2n)
{body}
.control
set num_threads=1
tran 0.5p 2.5n
{meas}
.endc
.end
"""


def sweep_inverter():
    """Delay of a unit inverter (nmos 0.5/0.13, pmos 1/0.13) against fan-out."""
    log = spice.run(inverter_deck(), TABLES / "runs" / "inverter")
    points = spice.tagged(log, "point")
    if len(points) != len(FANOUTS):
        raise spice.SpiceError("inverter sweep lost a fan-out point")
    return [{"fanout": int(f), "tphl_ps": hl * 1e12, "tplh_ps": lh * 1e12,
             "tp_ps": 0.5 * (hl + lh) * 1e12} for f, hl, lh in points]


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def mos_summary(data):
    """gm/ID, current density and intrinsic gain at vds = 0.6 V, a row per point."""
    k = int(np.argmin(np.abs(data["VDS"] - 0.6)))
    rows = []
    for i, length in enumerate(data["L"]):
        for j, vgs in enumerate(data["VGS"]):
            drain = data["ID"][i, j, k, 0]
            if drain < 1e-12:
                continue
            rows.append({"l_um": length, "vgs": vgs, "id_per_um": drain,
                         "gm_id": data["GM"][i, j, k, 0] / drain,
                         "gain": data["GM"][i, j, k, 0] / data["GDS"][i, j, k, 0]})
    return rows


def build():
    TABLES.mkdir(parents=True, exist_ok=True)
    for kind in ("nmos", "pmos"):
        print(f"tables: sweeping sg13_lv_{kind}", flush=True)
        data = sweep_mos(kind)
        with open(TABLES / f"{kind}.pkl", "wb") as handle:
            pickle.dump(data, handle)
        write_csv(TABLES / f"{kind}.csv", mos_summary(data))
    print("tables: sweeping npn13G2", flush=True)
    write_csv(TABLES / "npn.csv", sweep_npn())
    print("tables: sweeping inverter delay", flush=True)
    write_csv(TABLES / "inverter.csv", sweep_inverter())
    print(f"tables: written to {TABLES}", flush=True)


def load_mos(kind):
    from pygmid import Lookup
    path = TABLES / f"{kind}.pkl"
    if not path.exists():
        raise SystemExit(f"tables: {path} is missing; run 'make tables'")
    return Lookup(str(path))


def load_rows(name):
    path = TABLES / f"{name}.csv"
    if not path.exists():
        raise SystemExit(f"tables: {path} is missing; run 'make tables'")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def mos_point(kind, length_um, gm_id, vds=0.6):
    """Current density, vgs and intrinsic gain at one gm/ID."""
    table = load_mos(kind)
    id_w = float(table.look_up("ID_W", GM_ID=gm_id, L=length_um, VDS=vds))
    gain = float(table.look_up("GM_GDS", GM_ID=gm_id, L=length_um, VDS=vds))
    vgs = float(table.look_upVGS(GM_ID=gm_id, L=length_um, VDS=vds))
    return {"id_per_um": id_w, "gain": gain, "vgs": vgs}


def npn_point(nx, ic):
    """Vbe, gm and fT of npn13G2 at one collector current."""
    rows = [row for row in load_rows("npn") if row["nx"] == nx]
    if not rows:
        raise SystemExit(f"tables: no npn13G2 rows at Nx = {nx}; have {NX}")
    currents = np.array([row["ic"] for row in rows])
    if not currents[0] <= ic <= currents[-1]:
        raise SystemExit(f"tables: Ic = {ic:g} A is outside {currents[0]:.3g} to {currents[-1]:.3g} A")
    x = np.log(currents)
    point = {}
    for key in ("vbe", "gm", "ft", "beta"):
        point[key] = float(np.interp(np.log(ic), x, [row[key] for row in rows]))
    return point


def inverter_point(fanout):
    rows = load_rows("inverter")
    fanouts = [row["fanout"] for row in rows]
    return {key: float(np.interp(fanout, fanouts, [row[key] for row in rows]))
            for key in ("tphl_ps", "tplh_ps", "tp_ps")}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m catapulse.tables",
        description="Build the sizing tables (with no command) or look a point up.")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("build", help="run the sweeps and write build/tables")
    mos = commands.add_parser("mos", help="current density, vgs and gain at a gm/ID")
    mos.add_argument("kind", choices=["nmos", "pmos"])
    mos.add_argument("--l", type=float, required=True, help="length in um")
    mos.add_argument("--gm-id", type=float, required=True, help="gm/ID in 1/V")
    mos.add_argument("--vds", type=float, default=0.6)
    npn = commands.add_parser("npn", help="Vbe, gm and fT at a collector current")
    npn.add_argument("--nx", type=int, required=True)
    npn.add_argument("--ic", type=float, required=True, help="collector current in A")
    inv = commands.add_parser("inv", help="unit inverter delay at a fan-out")
    inv.add_argument("--fanout", type=float, required=True)
    args = parser.parse_args(argv)

    if args.command in (None, "build"):
        build()
    elif args.command == "mos":
        point = mos_point(args.kind, args.l, args.gm_id, args.vds)
        print(f"id_per_um = {point['id_per_um']:.4g} A/um, vgs = {point['vgs']:.3f} V, "
              f"gm/gds = {point['gain']:.1f}")
    elif args.command == "npn":
        point = npn_point(args.nx, args.ic)
        print(f"vbe = {point['vbe']:.3f} V, gm = {point['gm']:.4g} S, ft = {point['ft'] / 1e9:.1f} GHz, "
              f"beta = {point['beta']:.0f}")
    elif args.command == "inv":
        point = inverter_point(args.fanout)
        print(f"tphl = {point['tphl_ps']:.1f} ps, tplh = {point['tplh_ps']:.1f} ps, tp = {point['tp_ps']:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())

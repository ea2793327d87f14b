#!/usr/bin/env python3
"""gm/ID and delay tables of the sg13_hv devices (make tables).

Sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice at tt, 27 C: W = 10 and 1 um, L in
{0.6 (NMOS) / 0.5 (PMOS), 1, 2} um, |Vgs| from 0.2 to 2.5 V, |Vds| = 1.65 V
(mid-supply), bulk tied to source. Writes

  tables/sg13_hv_nmos.csv, tables/sg13_hv_pmos.csv
      l_um, w_um, vgs_v, id_a, gm_id, id_w_ua_um, gm_gds, ft_ghz, cgg_w_ff_um
  tables/sg13_hv_delay.csv
      an HV inverter on 2.5 V driven by an equal inverter and driving four
      copies of itself (fanout 4): wn_um, wp_um, tphl_ps, tplh_ps, tpd_ps

The models are loaded by hand from the kit ($PDK_ROOT/ihp-sg13g2), with the
kit's .spiceinit copied beside each deck. Runs in build/tables/.
Usage: python3 tools/make_tables.py [--out tables] [--work build/tables]
"""
import argparse
import os
import shutil
import subprocess
import sys

import numpy as np

KIT = "ihp-sg13g2"
TEMP = 27
VDS = 1.65          # mid-supply of the 3.3 V rail
W_UM = [10.0, 1.0]     # wide (OTA fingers) and narrow (bias references): HV NMOS
                       # carries ~30 % more per um at 1 um than at 10 um
L_UM = {"nmos": [0.6, 1.0, 2.0], "pmos": [0.5, 1.0, 2.0]}
VGS = (0.2, 2.5, 0.01)
DELAY_VDD = 2.5
DELAY_SIZES = [(1.0, 2.5), (2.0, 5.0), (4.0, 10.0)]  # (Wn, Wp) um at minimum L
COLUMNS = ["l_um", "w_um", "vgs_v", "id_a", "gm_id", "id_w_ua_um", "gm_gds",
           "ft_ghz", "cgg_w_ff_um"]


class TableError(RuntimeError):
    pass


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set: it must point at the folder that holds "
                         f"{KIT}/ (the kit's models are read from there)")
    ngdir = os.path.join(root, KIT, "libs.tech", "ngspice")
    lib = os.path.join(ngdir, "models", "cornerMOShv.lib")
    init = os.path.join(ngdir, ".spiceinit")
    for p in (lib, init):
        if not os.path.isfile(p):
            raise TableError(f"kit file missing: {p} (is PDK_ROOT={root} right?)")
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH: the tables are simulated with ngspice")
    return lib, init


def run_deck(workdir, name, text, init):
    os.makedirs(workdir, exist_ok=True)
    shutil.copy(init, os.path.join(workdir, ".spiceinit"))
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    env = dict(os.environ, PDK=KIT)
    res = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, env=env,
                         capture_output=True, text=True)
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(res.stdout + res.stderr)
    low = (res.stdout + res.stderr).lower()
    if res.returncode != 0 or "error" in low and "no error" not in low:
        raise TableError(f"ngspice failed on {deck} (see {name}.log):\n"
                         + "\n".join(l for l in (res.stdout + res.stderr).splitlines()
                                     if "rror" in l)[:2000])
    return res.stdout


def sweep_deck(kind, lib, l_um, w_um):
    dev = f"sg13_hv_{kind}"
    inst = f"@n.xm1.n{dev}"
    sgn = 1 if kind == "nmos" else -1
    v0, v1, dv = VGS
    out = f"{kind}_w{w_um:g}_l{l_um:g}.dat"
    # PMOS: source and bulk at 0, gate and drain negative.
    return f"""* gm/ID sweep of {dev}, W={w_um:g}u L={l_um:g}u, |Vds|={VDS:g} V, tt {TEMP} C
.lib {lib} mos_tt
.temp {TEMP}
.option method=gear reltol=1e-4
vd d 0 {sgn * VDS}
vg g 0 0
XM1 d g 0 0 {dev} w={w_um:g}u l={l_um:g}u ng=1
.control
save {inst}[ids] {inst}[gm] {inst}[gds] {inst}[cgg]
dc vg {sgn * v0} {sgn * v1} {sgn * dv}
wrdata {out} {inst}[ids] {inst}[gm] {inst}[gds] {inst}[cgg]
.endc
.end
""", out


def read_wrdata(path, ncols):
    data = np.loadtxt(path)
    # wrdata writes (x, y) pairs per vector
    x = data[:, 0]
    ys = [data[:, 2 * i + 1] for i in range(ncols)]
    return x, ys


def make_mos_table(kind, lib, init, work):
    rows = []
    for w_um in W_UM:
        for l_um in L_UM[kind]:
            text, out = sweep_deck(kind, lib, l_um, w_um)
            name = f"{kind}_w{w_um:g}_l{l_um:g}"
            run_deck(work, name, text, init)
            vg, (ids, gm, gds, cgg) = read_wrdata(os.path.join(work, out), 4)
            ids, gm, gds, cgg = np.abs(ids), np.abs(gm), np.abs(gds), np.abs(cgg)
            if not np.all(np.isfinite(ids)) or ids.max() <= 0:
                raise TableError(f"{name}: no drain current in the sweep")
            for i in range(len(vg)):
                rows.append([l_um, w_um, abs(vg[i]), ids[i], gm[i] / ids[i],
                             ids[i] / w_um * 1e6, gm[i] / gds[i],
                             gm[i] / (2 * np.pi * cgg[i]) / 1e9, cgg[i] / w_um * 1e15])
    return rows


def delay_deck(lib, wn, wp):
    ln, lp = L_UM["nmos"][0], L_UM["pmos"][0]
    inv = f"XMP{{n}} {{o}} {{i}} vdd vdd sg13_hv_pmos w={wp:g}u l={lp:g}u ng=1\n" \
          f"XMN{{n}} {{o}} {{i}} 0 0 sg13_hv_nmos w={wn:g}u l={ln:g}u ng=1\n"
    body = inv.format(n="d", o="a", i="in") + inv.format(n="u", o="y", i="a")
    for k in range(4):                      # fanout of four equal inverters
        body += inv.format(n=f"l{k}", o=f"z{k}", i="y")
    for k in range(4):                      # each load drives one more (its Miller cap)
        body += inv.format(n=f"m{k}", o=f"zz{k}", i=f"z{k}")
    out = f"delay_wn{wn:g}.dat"
    return f"""* FO4 delay of an HV inverter, Wn={wn:g}u Wp={wp:g}u, {DELAY_VDD:g} V, tt {TEMP} C
.lib {lib} mos_tt
.temp {TEMP}
.option method=gear reltol=1e-4
vdd vdd 0 {DELAY_VDD}
vin in 0 pulse(0 {DELAY_VDD} 1n 100p 100p 5n 10n)
{body}.control
tran 5p 20n
meas tran tphl trig v(a) val={DELAY_VDD / 2} rise=2 targ v(y) val={DELAY_VDD / 2} fall=2
meas tran tplh trig v(a) val={DELAY_VDD / 2} fall=2 targ v(y) val={DELAY_VDD / 2} rise=2
echo $&tphl $&tplh > {out}
.endc
.end
""", out


def make_delay_table(lib, init, work):
    rows = []
    for wn, wp in DELAY_SIZES:
        text, out = delay_deck(lib, wn, wp)
        run_deck(work, f"delay_wn{wn:g}", text, init)
        with open(os.path.join(work, out)) as f:
            vals = f.read().split()
        if len(vals) != 2:
            raise TableError(f"delay run Wn={wn:g}u: measure failed")
        # the measured stage drives 'y' from 'a': a rising 'a' gives the falling 'y'
        tphl_ps, tplh_ps = float(vals[0]) * 1e12, float(vals[1]) * 1e12
        rows.append([wn, wp, tphl_ps, tplh_ps, 0.5 * (tphl_ps + tplh_ps)])
    return rows


def write_csv(path, header, columns, rows, fmt):
    with open(path, "w") as f:
        f.write(header + "\n")
        f.write(",".join(columns) + "\n")
        for r in rows:
            f.write(",".join(fmt % v for v in r) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="tables")
    ap.add_argument("--work", default=os.path.join("build", "tables"))
    args = ap.parse_args(argv)
    try:
        lib, init = kit_paths()
        os.makedirs(args.out, exist_ok=True)
        for kind in ("nmos", "pmos"):
            rows = make_mos_table(kind, lib, init, args.work)
            hdr = (f"# generated by tools/make_tables.py (make tables): ngspice sweep of "
                   f"sg13_hv_{kind}, W = {' and '.join(f'{w:g}' for w in W_UM)} um, tt {TEMP} C, "
                   f"|Vds| = {VDS:g} V, bulk at source; do not edit")
            write_csv(os.path.join(args.out, f"sg13_hv_{kind}.csv"), hdr, COLUMNS, rows, "%.6g")
        rows = make_delay_table(lib, init, args.work)
        hdr = (f"# generated by tools/make_tables.py (make tables): HV inverter "
               f"(L = {L_UM['nmos'][0]:g}/{L_UM['pmos'][0]:g} um) on {DELAY_VDD:g} V into "
               f"fanout 4, tt {TEMP} C; do not edit")
        write_csv(os.path.join(args.out, "sg13_hv_delay.csv"), hdr,
                  ["wn_um", "wp_um", "tphl_ps", "tplh_ps", "tpd_ps"], rows, "%.5g")
    except TableError as e:
        print(f"make_tables: error: {e}", file=sys.stderr)
        return 1
    print(f"make_tables: wrote {args.out}/sg13_hv_nmos.csv, sg13_hv_pmos.csv, sg13_hv_delay.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())

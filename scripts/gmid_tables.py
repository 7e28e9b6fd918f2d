#!/usr/bin/env python3
"""Sizing tables for sg13_lv MOS

Writes tables/gmid_<corner>_<nmos|pmos>.csv, tables/inverter_delay.csv and
tables/switch_ron.csv.
"""
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")

CORNERS = {
    "tt": ("mos_tt", "cap_typ", 1.20, 27),
    "ss_cold": ("mos_ss", "cap_wcs", 1.08, -40),
    "ss_hot": ("mos_ss", "cap_wcs", 1.08, 105),
    "ff_hot": ("mos_ff", "cap_bcs", 1.32, 105),
}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 0.75, 1.0, 2.0]
WIDTH_UM = 10.0
GMID_GRID = [5, 7, 9, 11, 13, 15, 17, 19, 21]

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {MODELS}/osdi/psp103.osdi
"""


def header(corner):
    mos, cap, vdd, temp = CORNERS[corner]
    return (f".lib {MODELS}/models/cornerMOSlv.lib {mos}\n"
            f".lib {MODELS}/models/cornerCAP.lib {cap}\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def run_ngspice(deck, workdir):
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    path = os.path.join(workdir, "run.sp")
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=workdir)
    out = subprocess.run(["ngspice", "-b", path], cwd=workdir, env=env,
                         capture_output=True, text=True, timeout=None)
    if out.returncode != 0:
        sys.stderr.write(out.stdout[-3000:] + out.stderr[-3000:])
        raise RuntimeError("ngspice failed")
    return out.stdout


def result_line(out, what):
    """Numbers of the RESULT line that a deck echoes; a missing line fails."""
    line = [l for l in out.splitlines() if l.startswith("RESULT")]
    if not line:
        raise RuntimeError(f"{what} measure failed")
    return [float(x) for x in line[0].split()[1:]]


def read_columns(path):
    data = np.loadtxt(path)
    return data


def sweep_device(corner, kind, length_um, workdir):
    mos, cap, vdd, temp = CORNERS[corner]
    w = WIDTH_UM
    sd = f"as={w * 0.3:.3f}p ad={w * 0.3:.3f}p ps={2 * (w + 0.3):.2f}u pd={2 * (w + 0.3):.2f}u"
    dev = f"n.xm.nsg13_lv_{kind}"
    if kind == "nmos":
        circuit = (f"vd d 0 {vdd / 2}\nvg g 0 0\n"
                   f"xm d g 0 0 sg13_lv_nmos w={w}u l={length_um}u {sd}\n")
        sweep = f"dc vg 0 {vdd} 0.005"
    else:
        circuit = (f"vs s 0 {vdd}\nvd d 0 {vdd / 2}\nvg g 0 {vdd}\n"
                   f"xm d g s s sg13_lv_pmos w={w}u l={length_um}u {sd}\n")
        sweep = f"dc vg {vdd} 0 -0.005"
    out = os.path.join(workdir, "sweep.txt")
    deck = (f"gmid sweep\n{header(corner)}{circuit}"
            ".control\n"
            f"save @{dev}[ids] @{dev}[gm] @{dev}[gds] @{dev}[cgg] v(g)\n"
            f"{sweep}\n"
            f"wrdata {out} @{dev}[ids] @{dev}[gm] @{dev}[gds] @{dev}[cgg] v(g)\n"
            ".endc\n.end\n")
    run_ngspice(deck, workdir)
    cols = read_columns(out)
    ids = np.abs(cols[:, 1])
    gm = np.abs(cols[:, 3])
    gds = np.abs(cols[:, 5])
    cgg = np.abs(cols[:, 7])
    vg = cols[:, 9]
    vgs = vg if kind == "nmos" else vdd - vg
    keep = ids > 1e-9
    return vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep]


def gmid_table(corner, kind, workdir):
    rows = []
    for length in LENGTHS_UM:
        vgs, ids, gm, gds, cgg = sweep_device(corner, kind, length, workdir)
        gmid = gm / ids
        # interpolate on the falling branch of gm/ID (above the subthreshold peak)
        peak = int(np.argmax(gmid))
        g = gmid[peak:][::-1]
        for target in GMID_GRID:
            if target > g.max() or target < g.min():
                continue
            def at(values):
                return float(np.interp(target, g, values[peak:][::-1]))
            idw = at(ids) / WIDTH_UM * 1e6
            rows.append({
                "l_um": length,
                "gm_id": target,
                "id_w_ua_um": round(idw, 4),
                "gm_gds": round(at(gm) / at(gds), 2),
                "ft_ghz": round(at(gm) / (2 * np.pi * at(cgg)) / 1e9, 3),
                "vgs": round(at(vgs), 4),
                "cgg_ff_um": round(at(cgg) / WIDTH_UM * 1e15, 4),
            })
    return rows


def inverter_delays(corner, workdir):
    mos, cap, vdd, temp = CORNERS[corner]
    rows = []
    for wn in [0.3, 0.6, 1.2, 2.4]:
        wp = 2 * wn
        for load_ff in [5, 20, 80, 200]:
            def sd(w):
                return f"as={w * 0.3:.3f}p ad={w * 0.3:.3f}p ps={2 * (w + 0.3):.2f}u pd={2 * (w + 0.3):.2f}u"
            deck = (f"inverter delay\n{header(corner)}"
                    f"vdd vdd 0 {vdd}\n"
                    f"vin a 0 pulse(0 {vdd} 0.2n 50p 50p 4n 8n)\n"
                    f"xp y a vdd vdd sg13_lv_pmos w={wp}u l=0.13u {sd(wp)}\n"
                    f"xn y a 0 0 sg13_lv_nmos w={wn}u l=0.13u {sd(wn)}\n"
                    f"cl y 0 {load_ff}f\n"
                    ".tran 2p 8.5n\n.control\nrun\n"
                    f"meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1\n"
                    f"meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1\n"
                    f"meas tran tf trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1\n"
                    f"meas tran tr trig v(y) val={0.2 * vdd} rise=1 targ v(y) val={0.8 * vdd} rise=1\n"
                    "echo RESULT $&tphl $&tplh $&tf $&tr\n.endc\n.end\n")
            values = result_line(run_ngspice(deck, workdir), "inverter")
            tphl, tplh, tf, tr = (x * 1e12 for x in values)
            rows.append({"corner": corner, "wn_um": wn, "wp_um": wp, "load_ff": load_ff,
                         "tphl_ps": round(tphl, 1), "tplh_ps": round(tplh, 1),
                         "tfall_ps": round(tf, 1), "trise_ps": round(tr, 1)})
    return rows


def switch_resistance(corner, workdir):
    """On-resistance times width of a minimum-length switch, gate at the rail, by source level."""
    mos, cap, vdd, temp = CORNERS[corner]
    w = WIDTH_UM
    sd = f"as={w * 0.3:.3f}p ad={w * 0.3:.3f}p ps={2 * (w + 0.3):.2f}u pd={2 * (w + 0.3):.2f}u"
    rows = []
    for level in [0.25, 0.3, 0.45, 0.6, 0.75, 0.95]:
        deck = (f"switch resistance\n{header(corner)}"
                f"vg gn 0 {vdd}\nvgp gp 0 0\nvb vb 0 {vdd}\n"
                f"vs s 0 {level}\nvd d 0 {level + 0.01}\n"
                f"vsp sp 0 {level}\nvdp dp 0 {level + 0.01}\n"
                f"xn d gn s 0 sg13_lv_nmos w={w}u l=0.13u {sd}\n"
                f"xp dp gp sp vb sg13_lv_pmos w={w}u l=0.13u {sd}\n"
                ".control\nop\necho RESULT $&i(vd) $&i(vdp)\n.endc\n.end\n")
        i_n, i_p = (abs(x) for x in result_line(run_ngspice(deck, workdir), "switch"))
        rows.append({"corner": corner, "level_v": level,
                     "nmos_ohm_um": round(0.01 / i_n * w, 1) if i_n > 0 else "",
                     "pmos_ohm_um": round(0.01 / i_p * w, 1) if i_p > 0 else ""})
    return rows


def write_csv(path, rows, note):
    with open(path, "w", newline="") as f:
        f.write(f"# {note}\n")
        writer = csv.DictWriter(f, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        writer.writerows(rows)


def main():
    out_dir = os.path.join(ROOT, "tables")
    os.makedirs(out_dir, exist_ok=True)
    note = "generated by scripts/gmid_tables.py; do not edit"
    with tempfile.TemporaryDirectory() as workdir:
        for corner in CORNERS:
            for kind in ("nmos", "pmos"):
                print(f"gm/ID sweep {corner} {kind}", flush=True)
                rows = gmid_table(corner, kind, workdir)
                write_csv(os.path.join(out_dir, f"gmid_{corner}_{kind}.csv"), rows, note)
        delays = []
        for corner in CORNERS:
            print(f"inverter delays {corner}", flush=True)
            delays += inverter_delays(corner, workdir)
        write_csv(os.path.join(out_dir, "inverter_delay.csv"), delays, note)
        switches = []
        for corner in CORNERS:
            print(f"switch resistance {corner}", flush=True)
            switches += switch_resistance(corner, workdir)
        write_csv(os.path.join(out_dir, "switch_ron.csv"), switches, note)
    print("tables written to tables/")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Wake-up and start-up of the whole modulator, with its own quantizer, DAC and logic

Wake-up: the macro sits in power-down with the clock running and a -3 dBFS 1 MHz tone at its
input, and PD is released. Start-up (--case startup): every node starts at 0 V, the supply,
references, bias current and input ramp up together while PD is held, and PD is released
after them. From the release on, the bench reads in every period the shared OTA's output
common mode just before the end of each of its phases ((x1p + x1n) / 2 at the end of PH_I1,
(x2p + x2n) / 2 at the end of PH_I2) against the voltage of the VCM pin, and the period mean
of each bias block's supply current against its last period. The time is the last moment
that either common mode is more than 10 mV from the VCM pin or a current more than 1 % from
its final value, as the specification's wake-up row states it.
"""
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np                      # noqa: E402

import loop                             # noqa: E402
from gopshare import measure, netlist, rawfile, wakeup   # noqa: E402

PERIOD = loop.PERIOD
SLOT = loop.SLOT
TONE_HZ = 1e6
CLOCK_DELAY = 1e-9 + 0.5 * SLOT         # first rising CLK edge, as in the loop bench
RESET_END = 5e-9                        # RST_N released
RELEASE = 150.3e-9                      # PD released, with the clock running since the start
AFTER_RELEASE = 1.1e-6                  # record after the release
RAMP = 200e-9                           # start-up: supplies, references and bias ramp from 0 V
RELEASE_AFTER_RAMP = 100.3e-9           # start-up: PD released this long after the ramp
CM_BAND = 10e-3
BIAS_BAND = 0.01
EARLY = SLOT / 4                        # common mode read this long before the edge that ends a phase
SOURCE_OHMS = 50
LOGIC_OHMS = 1000                       # output resistance of a logic cell driving the macro's drivers

# power-down: every logic line low but the analog power-down line
PD_LEVELS = ("+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi\n"
             "+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo\n"
             "+ lo lo")

# supply probes: each bias block's supply pins through a 0 V source, and the adder's bias line
PROBES = {"xbias": ("bias_dd", "bias_ss"), "xcore": ("core_dd", "core_ss"), "xadd": ("add_dd", "add_ss")}
PROBE_LINES = """* supply probes of the bench
vbdd vdda bias_dd 0
vbss bias_ss vssa 0
vcdd vdda core_dd 0
vcss core_ss vssa 0
vadd vdda add_dd 0
vass add_ss vssa 0
viadd iadd_b iadd 0
"""
CURRENTS = {"bias_vdda": "i(v.xmod.vbdd)", "bias_vssa": "i(v.xmod.vbss)", "iadd": "i(v.xmod.viadd)",
            "core_vdda": "i(v.xmod.vcdd)", "core_vssa": "i(v.xmod.vcss)", "adder_vdda": "i(v.xmod.vadd)",
            "adder_vssa": "i(v.xmod.vass)"}
# WAKEUP_DIAG=1 also saves the shared OTA's inputs, its CMFB control and the bias lines, prints their
# values at the phase ends and keeps the raw file
DIAG_NODES = ["v(xmod.xcore.inp)", "v(xmod.xcore.inn)", "v(xmod.xcore.cmc)", "v(xmod.vbcm)", "v(xmod.vcmi)"]
VOLTAGES = ["v(xmod.ph_trk)", "v(xmod.ph_i1)", "v(xmod.ph_i2)", "v(pd)", "v(vcm)",
            "v(xmod.x1p)", "v(xmod.x1n)", "v(xmod.x2p)", "v(xmod.x2n)"]

DECK = """gopshare {title} of the whole modulator
.include {header}
.include {netlist}
.include {modulator}

{logic}
* supplies through their bond wires
vdda vdda_s 0 {vdda}
rvdda vdda_s vdda 0.5
vssa vssa 0 0
vddd vddd 0 {{vddd}}

* -3 dBFS 1 MHz tone about 0.6 V, through 50 ohm per side
vinp_c inp_c 0 {cm}
vinn_c inn_c 0 {cm}
vinp inp_s inp_c sin(0 {half_amplitude} {tone})
vinn inn_s inn_c sin(0 {minus_half_amplitude} {tone})
rinp inp_s inp {ohms}
rinn inn_s inn {ohms}

* references through 50 ohm each
vrefp vrefp_s 0 {refp}
vrefn vrefn_s 0 {refn}
vcm vcm_s 0 {cm}
rrefp vrefp_s vrefp {ohms}
rrefn vrefn_s vrefn {ohms}
rcm vcm_s vcm {ohms}

* IBIAS, 10 uA from a PMOS mirror on VDDA, so that it collapses when the macro parks its pin
iref ref 0 {iref}
xmref ref ref vdda vdda sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmout ibias_s ref vdda vdda sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vibias ibias_s ibias 0

* clock running throughout, with real edges through its source resistance
vclk clk_s 0 pulse(0 {{vddd}} {clk_delay} 50p 50p {clk_high} {slot})
rclk clk_s clk 50

* logic reset released early, PD released later with the clock running
vrst rst_n 0 pwl(0 0 {reset_end} 0 {reset_rise} {{vddd}})
vpd pd 0 pwl(0 {{vddd}} {release} {{vddd}} {release_fall} 0)

{instance}

{next_stage}
{ic}
.options method=gear reltol=2e-4
.control
set num_threads=1
set xtrtol=7
save {saved}
* {start}
tran 50p {tstop} 0 1n uic
set filetype=binary
write {raw} {saved}
rusage all
.endc
.end
"""


def logic_through_resistors(vddd):
    """The loop bench's logic block, each line into the macro through a logic cell's resistance."""
    logic = loop.logic_lines(vddd)
    lines = sorted(set(re.findall(r"\bl_\w+", logic)))
    if len(lines) < 30:
        raise RuntimeError(f"only {len(lines)} logic lines found in the loop bench's logic block")
    logic = re.sub(r"\bl_(\w+)", r"o_\1", logic)
    resistors = "\n".join(f"r{name} o_{name[2:]} {name} {LOGIC_OHMS}" for name in lines)
    return f"{logic}* every logic line through {LOGIC_OHMS} ohm\n{resistors}\n"


def probed_modulator():
    """The modulator's text with each bias block's supply pins and the adder's bias line probed."""
    with open(os.path.join(ROOT, "cells", "modulator.spice")) as f:
        text = f.read()
    out = []
    current = None
    for line in text.splitlines():
        if not line.startswith("+"):
            current = line.split()[0] if line.strip() else None
        if current in PROBES:
            dd, ss = PROBES[current]
            line, count = re.subn(r" vdda vssa (\w+)$", rf" {dd} {ss} \1", line)
            if count:
                PROBES_FOUND.add(current)
        if current == "xbias":
            line = line.replace(" iadd ", " iadd_b ")
        if line.startswith(".ends modulator"):
            out.append(PROBE_LINES.rstrip("\n"))
        out.append(line)
    if PROBES_FOUND != set(PROBES):
        raise RuntimeError(f"supply pins not found on {sorted(set(PROBES) - PROBES_FOUND)}")
    return "\n".join(out) + "\n"


PROBES_FOUND = set()


def phase_end_edges(t, line, vdd):
    """The CLK edge that ends each phase: the last one before the line's falling crossing."""
    falls = measure.crossings(t, line, vdd / 2, rising=False)
    return CLOCK_DELAY + np.floor((falls - CLOCK_DELAY) / SLOT) * SLOT


def judge(data, vdd):
    t = data["time"]
    half = vdd / 2
    starts = measure.crossings(t, data["v(xmod.ph_trk)"], half, rising=True)
    releases = measure.crossings(t, data["v(pd)"], half, rising=False)
    if releases.size != 1:
        raise RuntimeError(f"PD released {releases.size} times, expected once")
    release = releases[0]
    starts = starts[starts > release]
    if starts.size < 8 or np.any(np.abs(np.diff(starts) - PERIOD) > 0.05 * SLOT):
        raise RuntimeError(f"{starts.size} periods after release, or periods that do not repeat")

    judged = []
    for name, vector in CURRENTS.items():
        ends, means = wakeup.period_means(t, data[vector], starts)
        final = means[-1]
        if abs(final) < 1e-7:
            raise RuntimeError(f"{name} ends at {final:.3g} A, not a bias current")
        judged.append((name, ends, means, final, BIAS_BAND * abs(final)))

    cms = {}
    for name, line, p, n in (("x1_cm", "v(xmod.ph_i1)", "v(xmod.x1p)", "v(xmod.x1n)"),
                             ("x2_cm", "v(xmod.ph_i2)", "v(xmod.x2p)", "v(xmod.x2n)")):
        times = phase_end_edges(t, data[line], vdd) - EARLY
        times = times[times > release]
        if times.size < 8:
            raise RuntimeError(f"only {times.size} ends of the {name[:2]} phase after release")
        offset = measure.sample(t, 0.5 * (data[p] + data[n]) - data["v(vcm)"], times)
        cms[name] = (times, offset)
        judged.append((name, times, offset, 0.0, CM_BAND))
    return release, judged, cms


def report_diag(data, cms):
    """The OTA's input common mode, its CMFB control and the bias lines at each phase end."""
    t = data["time"]
    for name, (times, _) in cms.items():
        incm = measure.sample(t, 0.5 * (data["v(xmod.xcore.inp)"] + data["v(xmod.xcore.inn)"]), times)
        cmc = measure.sample(t, data["v(xmod.xcore.cmc)"], times)
        vbcm = measure.sample(t, data["v(xmod.vbcm)"], times)
        vcmi = measure.sample(t, data["v(xmod.vcmi)"], times)
        print(f"diag {name[:2]} input cm - vcmi mV: " + " ".join(f"{v * 1e3:.1f}" for v in incm - vcmi))
        print(f"diag {name[:2]} cmc - vbcm mV: " + " ".join(f"{v * 1e3:.1f}" for v in cmc - vbcm))
        print(f"diag {name[:2]} vcmi, vbcm at the end mV: {vcmi[-1] * 1e3:.1f} {vbcm[-1] * 1e3:.1f}")


def sources(case):
    """Supply, reference, bias and input levels: steady for a wake-up, ramped for a start-up."""
    def level(value):
        return value if case == "wakeup" else f"pwl(0 0 {RAMP:.4e} {value})"
    return dict(vdda=level("{vdd}"), cm=level(0.6), refp=level(0.95), refn=level(0.25), iref=level("10u"))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--case", choices=("wakeup", "startup"), default="wakeup",
                        help="startup: every node at 0 V, supplies, references and bias ramped with PD held")
    args = parser.parse_args()
    header, netlist_path, workdir, vdd, vddd = loop.corner_env(None)
    if not os.path.exists(loop.COSIM):
        sys.exit(f"wakeup_macro: {loop.COSIM} is missing; run make cosim")
    source = probed_modulator()
    modulator = os.path.join(workdir, "wakeup_modulator.spice")
    with open(modulator, "w") as f:
        f.write(source)
    if args.case == "wakeup":
        release_time = RELEASE
        # at ss_cold ngspice reaches this power-down operating point only by its transient start
        ic = loop.initial_state(workdir, header, netlist_path, levels=PD_LEVELS, source=source, name="wakeup_op")
        start = "start from the power-down operating point of everything but the quantizer"
    else:
        release_time = RAMP + RELEASE_AFTER_RAMP
        ic = ""
        start = "every node starts at 0 V"
    record = release_time + AFTER_RELEASE

    deck = os.path.join(workdir, f"{args.case}_macro.sp")
    raw = os.path.join(workdir, f"{args.case}_macro.raw")
    log_path = os.path.join(workdir, f"{args.case}_macro.log")
    amplitude = loop.AMPLITUDE
    diag = bool(os.environ.get("WAKEUP_DIAG"))
    saved = " ".join(VOLTAGES + list(CURRENTS.values()) + (DIAG_NODES if diag else []))
    text = DECK.format(header=header, netlist=netlist_path, modulator=modulator, logic=logic_through_resistors(vddd),
                       next_stage=loop.NEXT_STAGE, instance=loop.INSTANCE, ic=ic, saved=saved, raw=raw, ohms=SOURCE_OHMS,
                       title=args.case.replace("wakeup", "wake-up").replace("startup", "start-up"), start=start,
                       half_amplitude=amplitude / 2, minus_half_amplitude=-amplitude / 2, tone=TONE_HZ,
                       clk_delay=f"{CLOCK_DELAY:.6e}", clk_high=f"{SLOT / 2 - 50e-12:.6e}", slot=f"{SLOT:.6e}",
                       reset_end=f"{RESET_END:.4e}", reset_rise=f"{RESET_END + 50e-12:.4e}",
                       release=f"{release_time:.6e}", release_fall=f"{release_time + 50e-12:.6e}",
                       tstop=f"{record:.6e}", **sources(args.case))
    with open(deck, "w") as f:
        f.write(text)
    with open(netlist_path) as f:
        mosfets = netlist.count_mosfets([f.read(), source, text], None)
    print(f"wakeup_macro: {args.case}, {mosfets} MOSFETs, PD released at {release_time * 1e9:.1f} ns, "
          f"record {record * 1e6:.2f} us in {workdir}", flush=True)
    with open(log_path, "wb") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path, errors="replace") as f:
        log = f.read()
    if status != 0 or not os.path.exists(raw):
        sys.stdout.write(log[-4000:])
        sys.exit(f"wakeup_macro: ngspice failed (exit {status})")
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)

    data = rawfile.read(raw)
    release, judged, cms = judge(data, vdd)
    if diag:
        report_diag(data, cms)
    else:
        os.remove(raw)
    for name, (times, offset) in cms.items():
        print(f"{name}_mv = " + " ".join(f"{v * 1e3:.1f}" for v in offset))
    for name, ends, means, final, band in judged[:len(CURRENTS)]:
        print(f"wakeup_macro: {name} final {final * 1e6:.3f} uA")
    x1_tail = cms["x1_cm"][1][cms["x1_cm"][0] > release + 0.65e-6]
    x2_tail = cms["x2_cm"][1][cms["x2_cm"][0] > release + 0.65e-6]
    # the common mode's largest distance from the VCM pin from 0.65 us after release to the end
    print(f"x1_cm_late_mv = {np.max(np.abs(x1_tail)) * 1e3:.2f}")
    print(f"x2_cm_late_mv = {np.max(np.abs(x2_tail)) * 1e3:.2f}")
    print(f"mosfets = {mosfets}")
    print(f"cpu_s = {float(cpu.group(1)) if cpu else math.nan:.1f}")
    for name, ends, values, target, band in judged:
        try:
            settled = wakeup.settle_time(ends, values, target, band, release)
            print(f"wakeup_macro: {name} settles {settled * 1e6:.4f} us after release")
        except wakeup.NotSettled as error:
            print(f"wakeup_macro: {name} never settles, {error}")
    try:
        time, source_name = wakeup.wakeup_time(judged, release)
    except wakeup.NotSettled as error:
        print(f"wakeup_macro: not settled by the end of the record, {error}")
        # the record's length after release, which the row's limit stays below
        print(f"{args.case}_us = {(data['time'][-1] - release) * 1e6:.4f}")
        return
    print(f"wakeup_macro: set by {source_name}")
    print(f"{args.case}_us = {time * 1e6:.4f}")


if __name__ == "__main__":
    main()

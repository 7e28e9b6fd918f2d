#!/usr/bin/env python3
"""Whole-modulator loop bench"""
import argparse
import csv
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np                      # noqa: E402

from gopshare import measure, netlist, rawfile   # noqa: E402

PERIOD = 25e-9
SLOT = PERIOD / 16
TONE_HZ = 200e3
FULL_SCALE = 0.5                        # differential peak
AMPLITUDE = FULL_SCALE * 10 ** (-3 / 20)  # -3 dBFS
# the tone crosses zero in the middle of the judged outputs, where a short record sees most of it
PHASE = 0.28
OVERLOAD_LEVEL = 0.75                   # 1.5 times full scale, differential
OVERLOAD_PERIODS = 20
RECOVERY_PERIODS = 30
RESET_END = 1.0e-9
COSIM = os.path.join(ROOT, "build", "cosim", "cosim_wrap.so")
# LOOP_DIAG=1 also saves the adder, quantizer, input-switch and integrator nodes and keeps the raw file
DIAG_NODES = ("v(xmod.ap) v(xmod.an) v(xmod.topp) v(xmod.topn) v(xmod.x2p) v(xmod.x2n) v(xmod.s2p) "
              "v(xmod.s2n) v(xmod.ph_add) v(xmod.ph_i2) v(xmod.cmp_clk) v(xmod.smp) v(cmp_p) v(cmp_n) "
              "v(cmp_rdy) v(xmod.vcmi) v(xmod.iadd) v(xmod.xint1.gv) v(xmod.xbsp.g) v(xmod.xbsn.g) v(xmod.xbsp.bot) "
              "v(xmod.xbsn.bot) v(vcm) v(inp) v(inn) v(xmod.ph_trkdb) v(xmod.db0) v(xmod.db7) v(xmod.dob)")
HELD = 8                                # periods with both integrators held in reset after release
RUNNING = 128                           # periods judged and kept for the model comparison

# the logic in d_cosim, from the cosim wrapper's pins to the macro's logic lines
LOGIC = """* logic in d_cosim; pin order as in rtl/cosim_wrap.sv
aindig [clk rst_n pd cmp_p cmp_n cmp_rdy] [dclk drst_n dpd dcmp_p dcmp_n dcmp_rdy] to_digital
alogic [dclk drst_n dpd dcmp_p dcmp_n dcmp_rdy]
+ [drst dtrk di2 dadd dca2 di1 dcmpclk dup2 dup1 dup0 ddn2 ddn1 ddn0 ddaco
+ ddac14 ddac13 ddac12 ddac11 ddac10 ddac9 ddac8 ddac7 ddac6 ddac5 ddac4 ddac3 ddac2 ddac1 ddac0
+ dcode3 dcode2 dcode1 dcode0 dpd_an dcut dzi1 dzi2 dovl] logic
aoutan [drst dtrk di2 dadd dca2 di1 dcmpclk dup2 dup1 dup0 ddn2 ddn1 ddn0 ddaco
+ ddac14 ddac13 ddac12 ddac11 ddac10 ddac9 ddac8 ddac7 ddac6 ddac5 ddac4 ddac3 ddac2 ddac1 ddac0
+ dcode3 dcode2 dcode1 dcode0 dpd_an dcut dzi1 dzi2 dovl]
+ [l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_up2 l_up1 l_up0 l_dn2 l_dn1 l_dn0 l_daco
+ l_dac14 l_dac13 l_dac12 l_dac11 l_dac10 l_dac9 l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0
+ code3 code2 code1 code0 l_pd cut l_zi1 l_zi2 ovl] to_analog
* delays set to the logic's own gate delays; the defaults of 1 ns would stop the SAR after two bits
.model logic d_cosim simulation="{cosim}" delay=50p
.model to_digital adc_bridge in_low={vddd_half} in_high={vddd_half} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd_v} out_undef={vddd_half} input_load=1f t_rise=30p t_fall=30p
"""

# the macro, every logic line from the logic block
INSTANCE = """xmod inp inn x2op x2on vrefp vrefn vcm ibias
+ l_rst l_trk l_i2 l_add l_ca2 l_i1 l_cmpclk l_up2 l_up1 l_up0 l_dn2 l_dn1 l_dn0 l_daco l_pd
+ l_dac0 l_dac1 l_dac2 l_dac3 l_dac4 l_dac5 l_dac6 l_dac7 l_dac8 l_dac9 l_dac10 l_dac11 l_dac12 l_dac13 l_dac14
+ l_zi1 l_zi2 cmp_p cmp_n cmp_rdy vdda vssa modulator"""

# next stage: the x2 pins sampled onto 0.25 pF per side
NEXT_STAGE = """* next stage: 0.25 pF per side tracks the x2 pins during PH_I2 and holds after it
xnsinv l_i2b l_i2 vdda 0 nsinv
xnsp1 x2op l_i2 nsp 0 sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnsp2 x2op l_i2b nsp vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnsn1 x2on l_i2 nsn 0 sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnsn2 x2on l_i2b nsn vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnscp nsp 0 cap_cmim w=12.9u l=12.9u
xnscn nsn 0 cap_cmim w=12.9u l=12.9u
.subckt nsinv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends nsinv
"""

DECK = """gopshare loop
.include {header}
.include {netlist}
.include {root}/cells/modulator.spice

{logic}
* supplies through their bond wires
vdda vdda_s 0 {{vdd}}
rvdda vdda_s vdda 0.5
vssa vssa 0 0
vddd vddd 0 {{vddd}}

* input tone through 50 ohm per side
{source}
rinp inp_s inp 50
rinn inn_s inn 50

* references and bias current
vrefp vrefp_s 0 0.95
vrefn vrefn_s 0 0.25
vcm vcm_s 0 0.6
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm vcm_s vcm 10
ibias 0 ibias 10u
ribias 0 ibias 10meg

* clock with real edges through its source resistance; an event-domain oscillator lost
* a slot once in 58 periods (design notes)
vclk clk_s 0 pulse(0 {{vddd}} {clk_delay} 50p 50p {clk_high} {slot})
rclk clk_s clk 50

* logic reset released at the start; the integrators stay in reset for the first periods
vrst rst_n 0 pwl(0 0 {reset_end} 0 {reset_rise} {{vddd}})
vpd pd 0 0

{instance}

{next_stage}
{ic}
* reltol 2e-4 (five times tighter than ngspice's default): 2.55 million MOSFET evaluations a
* period against 3.17 at 1e-4 in 16-period runs at tt (design notes, Loop cost on the drawn core)
.options method=gear reltol=2e-4
.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 for the whole circuit; keep the analog default (design notes)
set xtrtol=7
save v(xmod.ph_trk) v(xmod.ph_i1) v(xmod.ph_i2) v(code3) v(code2) v(code1) v(code0) v(cut) v(ovl)
+ v(xmod.x1p) v(xmod.x1n) v(nsp) v(nsn) v(xmod.up) v(xmod.un) v(xmod.s1p) v(xmod.s1n)
+ i(vdda) i(vrefp) i(vrefn) i(vcm) v(ibias)
* start from the slot-0 operating point of everything but the comparator (design notes)
tran 50p {tstop} 0 1n uic
meas tran ivdda avg i(vdda) from={t_power} to={tstop}
meas tran irefp avg i(vrefp) from={t_power} to={tstop}
meas tran irefn avg i(vrefn) from={t_power} to={tstop}
meas tran ivcm avg i(vcm) from={t_power} to={tstop}
meas tran vibias avg v(ibias) from={t_power} to={tstop}
echo "MEAS ivdda=$&ivdda irefp=$&irefp irefn=$&irefn ivcm=$&ivcm vibias=$&vibias"
set filetype=binary
write {raw} v(xmod.ph_trk) v(xmod.ph_i1) v(xmod.ph_i2) v(code3) v(code2) v(code1) v(code0) v(cut) v(ovl) v(xmod.x1p) v(xmod.x1n) v(nsp) v(nsn) v(xmod.up) v(xmod.un) v(xmod.s1p) v(xmod.s1n)
rusage all
.endc
.end
"""


OP_DECK = """gopshare loop operating point
.include {header}
.include {netlist}
.include {modulator}

vdda vdda 0 {{vdd}}
vssa vssa 0 0
vinp inp 0 0.6
vinn inn 0 0.6
vrefp vrefp 0 0.95
vrefn vrefn 0 0.25
vcm vcm 0 0.6
ibias 0 ibias 10u
* logic lines of the starting state, each high (hi) or low (lo)
vhi hi 0 {{vdd}}
vlo lo 0 0
xmod inp inn x2op x2on vrefp vrefn vcm ibias
{levels} cmp_p cmp_n cmp_rdy vdda vssa modulator
rcmpp cmp_p 0 1meg
rcmpn cmp_n 0 1meg
rcmpr cmp_rdy 0 1meg
cx2p x2op 0 0.25p
cx2n x2on 0 0.25p
* The shunt only conditions this operating point, which seeds the transient's initial
* values: without it the point at ss_cold failed or passed as unrelated sizes changed.
* With 1000 iterations in place of 100 the gmin stepping converges at every corner; at ss_cold
* it had failed, and so had the pseudo-transient start, once the phase-1 driver and the
* replica of the CMFB sink changed.
.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000
.control
set num_threads=1
op
set filetype=binary
write {raw} all
.endc
.end
"""


class OperatingPointFailed(RuntimeError):
    """ngspice found no operating point for the starting state."""


# slot 0: reset and tracking, every other line low (order of the modulator's logic pins)
SLOT0_LEVELS = ("+ hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo\n"
                "+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo\n"
                "+ lo lo")


def initial_state(workdir, header, netlist, levels=SLOT0_LEVELS, source=None, name="loop_op"):
    """Node voltages of the modulator at slot 0, quantizer left out.

    ngspice finds no operating point for the whole modulator, nor for it without its
    comparator, but does for it without the SAR capacitor DAC and the comparator. The loop
    starts from that one: every node of the bias, the amplifiers and the integrators at its
    DC value, the quantizer at 0 V, which the first conversion overwrites. levels gives the
    logic lines, source the modulator's text if a bench changes it, and name the files' stem.
    """
    modulator = os.path.join(workdir, f"{name}_modulator.spice")
    if source is None:
        with open(os.path.join(ROOT, "cells", "modulator.spice")) as f:
            source = f.read()
    lines = []
    skip = False
    for line in source.splitlines():
        if line.startswith(("xcmp ", "xcdac ")):
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        lines.append(line)
    if len(lines) > len(source.splitlines()) - 3:
        raise RuntimeError("quantizer instances not found in the top level")
    with open(modulator, "w") as f:
        f.write("\n".join(lines) + "\n")
    deck = os.path.join(workdir, f"{name}.sp")
    raw = os.path.join(workdir, f"{name}.raw")
    with open(deck, "w") as f:
        f.write(OP_DECK.format(header=header, netlist=netlist, modulator=modulator, raw=raw, levels=levels))
    with open(os.path.join(workdir, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.exists(raw):
        raise OperatingPointFailed(f"{name}: the operating point of the modulator without its comparator failed")
    data = rawfile.read(raw)
    ic = []
    for node, value in data.items():
        match = re.fullmatch(r"v\((xmod\.[\w.]+)\)", node)
        if match and "#" not in node and not match.group(1).startswith(("xmod.xcmp.", "xmod.xcdac.", "xmod.top")):
            ic.append(f".ic v({match.group(1)})={value[0]:.6g}")
    if len(ic) < 100:
        raise RuntimeError(f"only {len(ic)} node voltages in the operating point")
    return "\n".join(ic)


def logic_lines(vddd):
    """The logic block of a deck, with its bridges at the logic supply."""
    return LOGIC.format(cosim=COSIM, vddd_v=vddd, vddd_half=vddd / 2)


def corner_env(args):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        sys.exit("loop: run through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are unset)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        sys.exit("loop: SIGNOFF_VDD is unset")
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    return header, netlist, workdir, vdd, vddd


def input_source(overload):
    """Input generator lines: the tone, or a 1.5-times full-scale level and then the tone."""
    if not overload:
        return (f"vinp inp_s 0 sin(0.6 {AMPLITUDE / 2} {TONE_HZ} 0 0 {math.degrees(PHASE)})\n"
                f"vinn inn_s 0 sin(0.6 {-AMPLITUDE / 2} {TONE_HZ} 0 0 {math.degrees(PHASE)})")
    # A level that falls to zero at the end of the overload, in series with a tone that starts
    # there from zero phase; an ngspice sine holds its offset until its delay has passed.
    end = overload_end()
    lines = []
    for name, sign in (("inp", 1), ("inn", -1)):
        level = sign * OVERLOAD_LEVEL / 2
        lines.append(f"vlevel_{name} {name}_l 0 pwl(0 {level} {end:.6e} {level} {end + 50e-12:.6e} 0)")
        lines.append(f"vtone_{name} {name}_s {name}_l sin(0.6 {sign * AMPLITUDE / 2} {TONE_HZ} {end:.6e} 0 0)")
    return "\n".join(lines)


def overload_end():
    """Time at which the overload input returns to the tone, about the start of a period."""
    return RESET_END + 4 * SLOT + (HELD + OVERLOAD_PERIODS) * PERIOD


def write_deck(path, header, netlist, periods, raw, vddd, ic, overload=False):
    tstop = RESET_END + 4 * SLOT + periods * PERIOD
    text = DECK.format(source=input_source(overload), logic=logic_lines(vddd), next_stage=NEXT_STAGE, instance=INSTANCE,
        header=header, netlist=netlist, root=ROOT,
        clk_delay=f"{RESET_END + 0.5 * SLOT:.6e}", clk_high=f"{SLOT / 2 - 50e-12:.6e}",
        slot=f"{SLOT:.6e}", reset_end=f"{RESET_END:.3e}", reset_rise=f"{RESET_END + 50e-12:.4e}",
        tstop=f"{tstop:.6e}", t_power=f"{RESET_END + 4 * SLOT + HELD * PERIOD:.6e}", raw=raw, ic=ic)
    if os.environ.get("LOOP_DIAG"):
        text = text.replace("\n+ i(vdda) i(vrefp)", f"\n+ {DIAG_NODES}\n+ i(vdda) i(vrefp)")
        text = text.replace("v(xmod.s1p) v(xmod.s1n)\nrusage", f"v(xmod.s1p) v(xmod.s1n) {DIAG_NODES}\nrusage")
    with open(path, "w") as f:
        f.write(text)
    return tstop


def simulate(deck, workdir, log_path, tstop, periods):
    """Run ngspice on the deck and pass on the logic's progress lines as they come."""
    progress_file = os.environ.get("LOOP_PROGRESS")
    progress = re.compile(rb"^cosim: (\d+) periods")
    with open(log_path, "wb") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            log.write(line)
            match = progress.match(line)
            if match:
                text = f"loop: {match.group(1).decode()} of {periods} periods simulated"
                print(text, flush=True)
                if progress_file:
                    with open(progress_file, "a") as f:
                        f.write(text + "\n")
        return process.wait()


def parse_log(log):
    meas = re.search(r"MEAS ivdda=(\S+) irefp=(\S+) irefn=(\S+) ivcm=(\S+) vibias=(\S+)", log)
    if not meas:
        raise RuntimeError("power measures missing from the log")
    values = [float(x) for x in meas.groups()]
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    iterations = re.search(r"Transient iterations = (\S+)", log)
    timepoints = re.search(r"Transient timepoints = (\S+)", log)
    return values, (float(cpu.group(1)) if cpu else math.nan), \
        (int(iterations.group(1)) if iterations else -1), (int(timepoints.group(1)) if timepoints else -1)


def analyse(data, vdd, periods):
    t = data["time"]
    half = vdd / 2

    # sampling edges: bottom-plate switch of Cs1 opening
    # edges before the logic leaves reset come from the initial state
    track_rise = measure.crossings(t, data["v(xmod.ph_trk)"], half, rising=True)
    track_rise = track_rise[track_rise > RESET_END]
    track_fall = measure.crossings(t, data["v(xmod.ph_trk)"], half, rising=False)
    track_fall = track_fall[track_fall > track_rise[0]] if track_rise.size else track_fall
    if track_rise.size < periods or track_fall.size < periods:
        raise RuntimeError(f"only {track_fall.size} sampling edges for {periods} periods")
    start = track_rise[:periods]
    edges = track_fall[:periods]
    if np.any(edges <= start) or np.any(np.abs(np.diff(start) - PERIOD) > 0.05 * SLOT):
        raise RuntimeError("phase lines do not repeat every period")

    # code of each period, read in slot 14 after the slot-9 register
    read = start + 14.5 * SLOT
    bits = [measure.sample(t, data[f"v(code{b})"], read) > half for b in (3, 2, 1, 0)]
    codes = 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3]

    # input at each sampling edge, from the source's own definition
    inputs = AMPLITUDE * np.sin(2 * np.pi * TONE_HZ * edges + PHASE)

    # states for the model comparison
    i1_end = measure.crossings(t, data["v(xmod.ph_i1)"], half, rising=False)
    i2_end = measure.crossings(t, data["v(xmod.ph_i2)"], half, rising=False)
    x1 = measure.sample(t, data["v(xmod.x1p)"] - data["v(xmod.x1n)"], i1_end)
    x2 = measure.sample(t, data["v(nsp)"] - data["v(nsn)"], i2_end + 0.5 * SLOT)
    cs1 = measure.sample(t, (data["v(xmod.up)"] - data["v(xmod.s1p)"])
                         - (data["v(xmod.un)"] - data["v(xmod.s1n)"]), edges)
    cut = measure.crossings(t, data["v(cut)"], half, rising=True).size
    overloads = measure.crossings(t, data["v(ovl)"], half, rising=True).size
    return codes, inputs, edges, i1_end, i2_end, x1, x2, cs1, cut, overloads


def write_periods(path, start, codes, inputs, cs1, i1_end, x1, i2_end, x2):
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["period", "slot0_ns", "code", "u_v", "cs1_v", "x1_v", "x2_v"])
        for n, t0 in enumerate(start):
            # PH_I2 ends with slot 7 and PH_I1 with slot 15, at the next period's start
            x1n = next((v for tt, v in zip(i1_end, x1) if t0 + 8 * SLOT <= tt < t0 + 24 * SLOT), math.nan)
            x2n = next((v for tt, v in zip(i2_end, x2) if t0 <= tt < t0 + 16 * SLOT), math.nan)
            writer.writerow([n, f"{t0 * 1e9:.4f}", int(codes[n]), f"{inputs[n]:.6e}",
                             f"{cs1[n]:.6e}", f"{x1n:.6e}", f"{x2n:.6e}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--running", type=int, default=int(os.environ.get("LOOP_RUNNING", RUNNING)),
                        help="periods after the held ones; fewer than 128 only for a quick look")
    parser.add_argument("--case", choices=("tone", "overload"), default=os.environ.get("LOOP_CASE", "tone"),
                        help="overload: 1.5 times full scale for 20 periods, then the tone")
    args = parser.parse_args()
    overload = args.case == "overload"
    if overload:
        args.running = OVERLOAD_PERIODS + RECOVERY_PERIODS
    periods = HELD + args.running
    header, netlist_path, workdir, vdd, vddd = corner_env(args)
    if not os.path.exists(COSIM):
        sys.exit(f"loop: {COSIM} is missing; run make cosim")

    deck = os.path.join(workdir, "loop.sp")
    raw = os.path.join(workdir, "loop.raw")
    log_path = os.path.join(workdir, "loop.log")
    try:
        ic = initial_state(workdir, header, netlist_path)
    except OperatingPointFailed as error:
        sys.exit(str(error))
    tstop = write_deck(deck, header, netlist_path, periods, raw, vddd, ic, overload)
    with open(netlist_path) as f, open(os.path.join(ROOT, "cells", "modulator.spice")) as g:
        cells = [f.read(), g.read()]
    with open(deck) as f:
        bench = f.read()
    mosfets = netlist.count_mosfets(cells + [bench], None)
    print(f"loop: {mosfets} MOSFETs, simulating {HELD} held and {args.running} running periods in {workdir}",
          flush=True)
    status = simulate(deck, workdir, log_path, tstop, periods)
    with open(log_path, errors="replace") as f:
        log = f.read()
    if status != 0 or not os.path.exists(raw):
        sys.stdout.write(log[-4000:])
        sys.exit(f"loop: ngspice failed (exit {status})")
    (ivdda, irefp, irefn, ivcm, vibias), cpu, iterations, timepoints = parse_log(log)

    data = rawfile.read(raw)
    codes, inputs, edges, i1_end, i2_end, x1, x2, cs1, cut, overloads = analyse(data, vdd, periods)
    start = edges - 2 * SLOT
    run = slice(HELD, periods)

    # integrator states at the end of each held period: PH_I2 ends with slot 7, PH_I1 with slot 15
    held_x1 = measure.per_period(start[:HELD] + 8 * SLOT, i1_end, x1, PERIOD)
    held_x2 = measure.per_period(start[:HELD], i2_end, x2, PERIOD)
    print("held_x1_mv = " + " ".join(f"{v * 1e3:.1f}" for v in held_x1))
    print("held_x2_mv = " + " ".join(f"{v * 1e3:.1f}" for v in held_x2))
    if overload:
        # integrator 1's phase ends with slot 15, at the start of the next period
        x1_period = measure.per_period(start + 8 * SLOT, i1_end, x1, PERIOD)
        back = measure.recovery_periods(codes, x1_period, HELD + OVERLOAD_PERIODS, 2 * 2 * FULL_SCALE / 15)
        print("codes = " + " ".join(str(int(c)) for c in codes))
        print("x1_mv = " + " ".join(f"{v * 1e3:.0f}" for v in x1_period))
        print(f"overload_resets = {overloads}")
        print(f"recovered = {int(back is not None)}")
        if back is not None:
            print(f"recovery_periods = {back}")
        os.remove(raw)
        return
    write_periods(os.path.join(workdir, "periods.csv"), start[run], codes[run], inputs[run], cs1[run],
                  i1_end, x1, i2_end, x2)
    if not os.environ.get("LOOP_DIAG"):
        os.remove(raw)

    # power of the analog blocks, comparator and drivers, with the references and bias
    power = -ivdda * vdd - irefp * 0.95 - irefn * 0.25 - ivcm * 0.6 + 10e-6 * vibias
    print("codes = " + " ".join(str(int(c)) for c in codes))
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"vdda_ma = {-ivdda * 1e3:.4f}")
    print(f"cut_short = {cut}")
    print(f"overload_resets = {overloads}")
    print(f"x1_peak_mv = {np.max(np.abs(x1)) * 1e3:.2f}")
    print(f"x2_peak_mv = {np.max(np.abs(x2)) * 1e3:.2f}")
    print(f"mosfets = {mosfets}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"iterations = {iterations}")
    print(f"timepoints = {timepoints}")
    if iterations <= 0:
        sys.exit("loop: the iteration count is missing from the log")
    print(f"mosfet_evals_m = {mosfets * iterations / periods / 1e6:.4f}")
    print(f"ser_db = {measure.ser_db(codes[run], inputs[run]):.3f}")


if __name__ == "__main__":
    main()

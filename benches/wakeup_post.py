#!/usr/bin/env python3
"""Wake-up and start-up figures from the decks' waveforms"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np                      # noqa: E402

from gopshare import measure, wakeup    # noqa: E402

PERIOD = 25e-9
SLOT = PERIOD / 16
VCM = 0.6
CM_BAND = 10e-3
BIAS_BAND = 0.01

# vectors in the order the decks write them
COLUMNS = ["pd", "ph_trk", "ph_i1", "ph_i2", "ph_add", "outp", "outn", "ap", "an", "vcm",
           "bias_vdda", "bias_vssa", "iadd", "core_vdda", "core_vssa", "adder_vdda", "adder_vssa", "ibias"]
BIAS_CURRENTS = ["bias_vdda", "bias_vssa", "iadd", "core_vdda", "core_vssa", "adder_vdda", "adder_vssa"]


def load(path):
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} was not written")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 100:
        raise ValueError(f"{path} is garbled: shape {data.shape}, "
                         f"expected {2 * len(COLUMNS)} columns")
    t = data[:, 0]
    if not np.allclose(data[:, 0::2], t[:, None]):
        raise ValueError(f"{path} is garbled: the time columns differ")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def signals(t, wave, vdd):
    half = vdd / 2

    # bias currents as period means, against the last period of the record
    starts = measure.crossings(t, wave["ph_trk"], half, rising=True)
    if starts.size < 4:
        raise ValueError("fewer than four periods in the record")
    # drop the interval that spans a power-down
    whole = np.diff(starts) < 1.01 * PERIOD
    judged = []
    for name in BIAS_CURRENTS:
        ends, means = wakeup.period_means(t, wave[name], starts)
        ends, means = ends[whole], means[whole]
        final = means[-1]
        if abs(final) < 1e-7:
            raise ValueError(f"{name} ends at {final:.3g} A, not a bias current")
        judged.append((name, ends, means, final, BIAS_BAND * abs(final)))

    # output common mode where it is used: shared OTA at the ends of ph_i2 and ph_i1, adder at
    # the end of ph_add
    # Sample a quarter slot before the clock edge that ends each phase, taken from the period
    # grid, because ph_rst rises on that edge and kicks the outputs while the slow ph_i1 line
    # is still high.
    grid = starts[:-1][whole]
    early = SLOT / 4
    core_ends = np.sort(np.concatenate([grid + 8 * SLOT, grid + 16 * SLOT])) - early
    core_cm = 0.5 * (wave["outp"] + wave["outn"])
    judged.append(("core_cm", core_ends, measure.sample(t, core_cm, core_ends), VCM, CM_BAND))
    add_ends = grid + 5 * SLOT - early
    adder_cm = 0.5 * (wave["ap"] + wave["an"])
    judged.append(("adder_cm", add_ends, measure.sample(t, adder_cm, add_ends), VCM, CM_BAND))
    return judged, starts


def release_windows(t, pd, half):
    releases = measure.crossings(t, pd, half, rising=False)
    asserts = measure.crossings(t, pd, half, rising=True)
    if releases.size == 0:
        raise ValueError("PD is never released")
    windows = []
    for release in releases:
        later = asserts[asserts > release]
        windows.append((release, later[0] if later.size else t[-1]))
    return windows, asserts


def report_signals(name, judged, release, end):
    for label, times, values, target, band in judged:
        try:
            time = wakeup.settle_time(times, values, target, band, release, end)
            print(f"{name}:   {label} settles in {time * 1e6:.4f} us")
        except wakeup.NotSettled as error:
            print(f"{name}:   {label} never settles, {error}")


def judge(name, path, vdd):
    t, wave = load(path)
    half = vdd / 2
    judged, starts = signals(t, wave, vdd)
    windows, asserts = release_windows(t, wave["pd"], half)
    times = []
    for release, end in windows:
        # offset within the period that ran before power-down, if one did
        asserted = asserts[asserts < release]
        before = starts[starts < asserted[-1]] if asserted.size else np.empty(0)
        offset = f"slot {((release - before[-1]) % PERIOD) / SLOT:5.2f}" if before.size else "no period before"
        try:
            time, source = wakeup.wakeup_time(judged, release, end)
        except wakeup.NotSettled as error:
            print(f"{name}: release at {release * 1e6:.4f} us ({offset}): not settled, {error}")
            report_signals(name, judged, release, end)
            times.append(None)
            continue
        print(f"{name}: release at {release * 1e6:.4f} us ({offset}): {time * 1e6:.4f} us, set by {source}")
        times.append(time)
    for label, _, values, target, band in judged:
        print(f"{name}: {label} final {values[-1]:.6g}, target {target:.6g} +- {band:.3g}")
    if None in times:
        sys.exit(f"{name}: unmet, {times.count(None)} of {len(times)} releases did not settle within their window")
    return wakeup.worst(times)


def main():
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        sys.exit("wakeup_post: SIGNOFF_VDD is unset")
    found = False
    for name in ("wakeup", "startup"):
        path = os.path.join(workdir, f"{name}_data")
        if os.path.exists(path):
            found = True
            print(f"{name}: reading {path}", flush=True)
            print(f"{name}_us = {judge(name, path, vdd) * 1e6:.4f}")
    if not found:
        sys.exit(f"wakeup_post: neither wakeup_data nor startup_data in {workdir}")


if __name__ == "__main__":
    main()

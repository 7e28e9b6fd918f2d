#!/usr/bin/env python3
"""Settling figures from the settle deck's waveforms"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np                  # noqa: E402

from gopshare import measure        # noqa: E402

SLOT = 25e-9 / 16

# integrator 1: two steps between the extremes of normal operation, four from the reset state
CASES = {"int1": (1, 2, 3, 4, 5, 6), "int2": (1, 2)}


def load(path):
    if not os.path.exists(path):
        raise FileNotFoundError(f"settle: {path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6:
        raise ValueError(f"settle: {path} is garbled")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def phase_edges(t, line):
    low, high = line.min(), line.max()
    rise = measure.crossings(t, line, 0.5 * (low + high), rising=True)
    fall = measure.crossings(t, line, low + 0.9 * (high - low), rising=False)
    if rise.size == 0 or fall.size == 0:
        raise ValueError("settle: phase line never switched")
    start = rise[-1]
    end = fall[fall > start]
    if end.size == 0:
        raise ValueError("settle: phase does not end inside the record")
    return start, end[0]


def case_error(workdir, name):
    t_short, v_short, line_short, cm_short = load(os.path.join(workdir, f"{name}_1"))
    t_long, v_long, line_long, cm_long = load(os.path.join(workdir, f"{name}_10"))
    start, end = phase_edges(t_short, line_short)
    _, end_long = phase_edges(t_long, line_long)

    # The end of the phase is where its line starts to fall (90 % of its swing). Half-way
    # down the edge the opening switches already move the output by millivolts within
    # tens of picoseconds, so a sample there compares two runs' time steps, not settling.
    reference = float(measure.sample(t_long, v_long, [end_long])[0])

    # count the step from a whole slot before the phase, because the DAC and phase
    # edges move the floating integrator nodes before the OTA is connected
    before_time = start - SLOT
    error = measure.settling_error_pct(t_short, v_short, before_time, end, None, v_ref=reference)
    before = float(measure.sample(t_short, v_short, [before_time])[0])

    # print the held value a slot after the edge too, which carries the opening switches' charge
    held_short = float(measure.sample(t_short, v_short, [end + SLOT])[0])
    held_long = float(measure.sample(t_long, v_long, [end_long + SLOT])[0])
    held = 100 * abs(held_short - held_long) / abs(reference - before)
    print(f"{name}: {before * 1e3:.2f} mV -> {reference * 1e3:.2f} mV, error {error:.4f} %, "
          f"held {held_short * 1e3:.2f} mV, {held:.4f} % from the long run's")

    # print the output common mode at the end of both runs, which tells a tail that the
    # common-mode loop drags along from one in the differential loop
    cm_end = float(measure.sample(t_short, cm_short, [end])[0])
    cm_ref = float(measure.sample(t_long, cm_long, [end_long])[0])
    print(f"{name}: output common mode {cm_end * 1e3:.2f} mV at the end, {cm_ref * 1e3:.2f} mV held ten times longer")
    return error


def main():
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    for stage, cases in CASES.items():
        errors = [case_error(workdir, f"{stage}_{case}") for case in cases]
        print(f"{stage}_error_pct = {measure.worst(errors):.5f}")


if __name__ == "__main__":
    main()

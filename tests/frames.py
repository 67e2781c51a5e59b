"""Synthetic frames for the measurement tests."""

import json
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
STEP = 0.5e-9
EDGE = 1e-9
ENABLE_DELAY = 1e-9


def case(name):
    return json.loads((CASES / name).read_text())


def frame(spec):
    """A frame whose answers are exact: every breakpoint lies on the time grid, so linear interpolation finds it."""
    vdd, period = spec["vdd"], 1e-6 / spec["clk_mhz"]
    slot = period / 2
    count = len(spec["levels"])
    instant = spec["sample_at_ns"] * 1e-9
    start = instant + spec["periods_to_slot0"] * period
    stop = start + (count + 1) * slot
    time = np.round(np.arange(0, stop + 1e-12, STEP) / STEP) * STEP

    # Clock with 1 ns edges centred on each edge time, rising on whole periods from start
    phase = np.mod(time - start + period, period)
    clk = np.interp(phase, [0, EDGE / 2, slot - EDGE / 2, slot + EDGE / 2, period - EDGE / 2, period],
                    [vdd / 2, vdd, vdd, 0, 0, vdd / 2])
    if spec.get("first_on_falling"):
        start += slot

    # FIRST follows the slot 0 edge by the enable delay
    first = np.interp(time, [0, start + ENABLE_DELAY, start + ENABLE_DELAY + EDGE, start + slot + ENABLE_DELAY,
                             start + slot + ENABLE_DELAY + EDGE, stop + 1], [0, 0, vdd, vdd, 0, 0])
    sample = np.interp(time, [0, instant - EDGE / 2, instant + EDGE / 2, stop + 1], [vdd, vdd, 0, 0])

    # An earlier, aborted hold: sample fell and rose again before the real sampling edge
    if "aborted_hold_ns" in spec:
        fall, rise = (moment * 1e-9 for moment in spec["aborted_hold_ns"])
        sample = np.minimum(sample, np.interp(time, [0, fall - EDGE / 2, fall + EDGE / 2, rise - EDGE / 2, rise + EDGE / 2, stop + 1],
                                              [vdd, vdd, 0, 0, vdd, vdd]))

    # Inputs move at a set slope through the sampling instant
    slope = spec.get("slope_v_per_us", 0) * 1e6
    sources = [level + slope * (time - instant) for level in spec["levels"]]

    # Line: ramp, a residual that decays linearly through the settling point, then the final value
    points, values = [0], [spec.get("idle_v", 0.7)]
    fraction = spec.get("settle_fraction", 0.75)
    for index, (level, error, residual) in enumerate(zip(spec["levels"], spec["errors_mv"], spec["residuals_mv"])):
        begin = start + index * slot
        final = level + error * 1e-3
        points += [begin + ENABLE_DELAY, begin + (fraction - 0.15) * slot, begin + (fraction + 0.15) * slot]
        values += [values[-1], final + 2 * residual * 1e-3, final]
    points.append(stop + 1)
    values.append(values[-1])
    out = np.interp(time, points, values)
    table = {"time": time, "out": out, "clk": clk, "first": first, "sample": sample}
    return table | {f"src{index}": source for index, source in enumerate(sources)}


def write(path, table, columns=None):
    """Write as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = columns or list(table)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path

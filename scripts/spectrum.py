"""SFDR of each channel in a long model record."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slots import SLOTS, MeasureError, fail, numeric_rows  # noqa: E402

MIN_FRAMES = 256
COLUMNS = [f"ch{channel}" for channel in range(SLOTS)]

# A spur below 1e-10 of the carrier is taken at that level, so a clean record
# reads 200 dB instead of the FFT's rounding noise or an infinite ratio.
SPUR_FLOOR = 1e-10
SFDR_CAP_DB = -20 * np.log10(SPUR_FLOOR)


def power_spectrum(samples):
    """Mean-square value of each bin from DC to Nyquist, with no window."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1:
        raise MeasureError("the samples must be one channel")
    if len(values) < MIN_FRAMES:
        raise MeasureError(f"{len(values)} samples are too few, at least {MIN_FRAMES} are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sample is not finite")
    count = len(values)
    power = 2 * np.abs(np.fft.rfft(values) / count) ** 2
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def sfdr_db(samples):
    """SFDR of a coherent record, the carrier over the largest other bin but DC, as (dB, carrier bin, spur bin)."""
    power = power_spectrum(samples)
    count = len(samples)
    bins = np.arange(len(power))
    alternating = power[1:].sum()
    if not alternating > 1e-20 * (power[0] + alternating):
        raise MeasureError("the record holds no tone")
    carrier = int(np.argmax(power[1:])) + 1

    # Refuse leakage
    # An unwindowed tone that is off its bin raises both neighbours above
    # every bin farther out, which a coherent record does not do.
    distance = np.minimum(np.abs(bins - carrier), np.abs(count - carrier - bins))
    neighbours = power[(distance == 1) & (bins > 0)]
    outer = power[(distance >= 3) & (bins > 0)]
    if len(neighbours) and len(outer) and neighbours.min() > outer.max():
        raise MeasureError(f"the tone at bin {carrier} leaks into its neighbours, so the record is not coherent")

    # Check that one bin holds the tone
    if power[carrier] < 0.5 * alternating:
        raise MeasureError(f"no clear carrier, the largest bin ({carrier}) holds "
                           f"{100 * power[carrier] / alternating:.1f}% of the power outside DC")

    # Find the largest spur
    others = power.copy()
    others[[0, carrier]] = -1.0
    spur = int(np.argmax(others))
    spur_power = max(others[spur], SPUR_FLOOR ** 2 * power[carrier])
    return float(10 * np.log10(power[carrier] / spur_power)), carrier, spur


def read_record(path):
    """Frame period in seconds and the samples, one row per frame and one column per channel."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # Parse the header
    words = lines[0].split()
    if len(words) < 4 or words[:2] != ["#", "frame_period_ns"] or words[3] != "columns":
        raise MeasureError(f"{path} does not begin with '# frame_period_ns PERIOD columns {' '.join(COLUMNS)}'")
    if words[4:] != COLUMNS:
        raise MeasureError(f"{path} names columns {' '.join(words[4:])}, not {' '.join(COLUMNS)}")
    try:
        period = float(words[2]) * 1e-9
    except ValueError:
        raise MeasureError(f"{path}: frame period {words[2]!r} is not a number") from None
    if not np.isfinite(period) or period <= 0:
        raise MeasureError(f"{path}: frame period {words[2]!r} must be positive")

    # Parse every frame and refuse a short, long or garbled line
    rows = numeric_rows(path, [line.split() for line in lines[1:]], len(COLUMNS))
    if len(rows) < MIN_FRAMES:
        raise MeasureError(f"{path} holds {len(rows)} frames, at least {MIN_FRAMES} are needed")
    return period, np.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="record with one line per frame and one column per channel, in volts")
    arguments = parser.parse_args()

    results = []
    try:
        print(f"spectrum: reading {arguments.record}")
        period, samples = read_record(arguments.record)
        frames = len(samples)
        print(f"spectrum: {frames} frames of {len(COLUMNS)} channels, frame period {period * 1e9:.1f} ns, "
              f"bin width {1e-3 / (frames * period):.4f} kHz, no window")
        for channel, name in enumerate(COLUMNS):
            try:
                results.append(sfdr_db(samples[:, channel]))
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}") from None
            sfdr, carrier, spur = results[-1]
            note = ", spurs below the floor" if sfdr >= SFDR_CAP_DB else ""
            print(f"spectrum: {name} carrier at bin {carrier} ({carrier * 1e-3 / (frames * period):.3f} kHz), "
                  f"largest spur at bin {spur}, {sfdr:.2f} dB{note}")
    except MeasureError as error:
        fail("spectrum", error)

    for name, (sfdr, carrier, spur) in zip(COLUMNS, results):
        print(f"sfdr_{name}_db = {sfdr:.3f}")
        print(f"carrier_{name}_bin = {carrier}")
        print(f"spur_{name}_bin = {spur}")
    worst = min(range(len(results)), key=lambda channel: results[channel][0])
    print(f"sfdr_min_db = {results[worst][0]:.3f}")
    print(f"worst_sfdr_channel = {worst}")


if __name__ == "__main__":
    main()

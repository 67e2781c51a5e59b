"""Frame accuracy and settling."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import slots  # noqa: E402


def settle_time(time, values, begin, end, final, band=1e-3, guard=1e-9):
    """Time from the slot's edge until the line stays within the band of its final value."""
    window = (time >= begin) & (time <= end - guard)
    t, v = time[window], values[window] - final
    outside = np.nonzero(np.abs(v) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise slots.MeasureError(f"the line is not within {band * 1e3:g} mV of its final value at the end of the slot")

    # Interpolate the last exit from the band
    edge = np.sign(v[last]) * band
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - begin)


def measure(table, vdd, settle_fraction, judged=None, count=slots.SLOTS):
    judged = list(range(count)) if judged is None else judged
    starts, period = slots.slot_starts(table, vdd, slots=max(judged) + 1)
    time = table["time"]

    # Sampling instant is the last fall of sample before readout
    falls = slots.crossings(time, table["sample"], vdd / 2, False)
    falls = falls[falls < starts[0]]
    if len(falls) == 0:
        raise slots.MeasureError("sample does not fall before slot 0")
    instant = float(falls[-1])

    # Compare each settled slot with its input at the sampling instant
    finals = slots.settled(table, starts)
    result = {"instant": instant, "period": period, "slots": []}
    for slot, (begin, end, final) in enumerate(zip(starts[:-1], starts[1:], finals)):
        if slot not in judged:
            continue
        source = slots.value_at(time, table[f"src{slot}"], instant)
        early = slots.value_at(time, table["out"], begin + settle_fraction * (end - begin))
        result["slots"].append({"slot": slot, "source": source, "final": final, "error_mv": 1e3 * (final - source), "settle_mv": 1e3 * abs(early - final),
                                "settle_time": settle_time(time, table["out"], begin, end, final)})
    result["history_mv"] = history(result["slots"])
    result["presets"] = presets(table, starts, vdd, judged) if "flip0" in table else None
    return result


def presets(table, starts, vdd, judged):
    """Time from the rise of each slot's read enable to the rise of its flip enable."""
    time, level = table["time"], vdd / 2
    found = []
    for slot, (begin, end) in enumerate(zip(starts[:-1], starts[1:])):
        if slot not in judged:
            continue
        reads = slots.crossings(time, table[f"read{slot}"], level, True)
        reads = reads[(reads >= begin) & (reads < end)]
        if len(reads) == 0:
            raise slots.MeasureError(f"read{slot} does not rise in slot {slot}")
        flips = slots.crossings(time, table[f"flip{slot}"], level, True)
        flips = flips[(flips >= reads[0]) & (flips < end)]
        if len(flips) == 0:
            raise slots.MeasureError(f"flip{slot} does not rise in slot {slot}")
        found.append(float(flips[0] - reads[0]))
    return found


def enables(path, count=slots.SLOTS):
    """The read and flip columns, where the file holds every one of them."""
    wanted = [f"{name}{slot}" for name in ("read", "flip") for slot in range(count)]
    try:
        with open(path) as stream:
            names = stream.readline().lower().split()
    except OSError:
        return []
    return wanted if all(name in names for name in wanted) else []


def history(found, window=0.01):
    """Largest spread of error among slots whose inputs were within the window of each other, or None where no two were."""
    spreads = []
    for one in found:
        errors = [other["error_mv"] for other in found if abs(other["source"] - one["source"]) <= window]
        if len(errors) > 1:
            spreads.append(max(errors) - min(errors))
    return max(spreads) if spreads else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file with time, out, clk, first, sample and a src column for "
                        "each slot, and a read and a flip column for each slot for the preset")
    parser.add_argument("--vdd", help="supply in volts (default: SIGNOFF_VDD)")
    parser.add_argument("--settle-fraction", type=float, default=0.75,
                        help="point of the slot where settling is judged (150 ns of a 200 ns slot)")
    parser.add_argument("--run-file", default="frame.dat", help="name of the wrdata file in signoff's run folder (default: frame.dat)")
    parser.add_argument("--slots", help="comma-separated slots to judge, for a waveform that ends early (default: all)")
    parser.add_argument("--frame-slots", type=int, default=slots.SLOTS,
                        help=f"slots in a frame, 8 or 16 for the cores (default: {slots.SLOTS})")
    arguments = parser.parse_args()
    try:
        data = arguments.data or slots.run_file(arguments.run_file)
        vdd = slots.setting(arguments.vdd, "SIGNOFF_VDD", "supply")
        if not 0 < arguments.settle_fraction < 1:
            raise slots.MeasureError("the settling point must lie inside the slot")
        count = arguments.frame_slots
        if count < 1:
            raise slots.MeasureError("a frame holds at least one slot")
        judged = None
        if arguments.slots:
            try:
                judged = sorted({int(text) for text in arguments.slots.split(",")})
            except ValueError:
                raise slots.MeasureError(f"slots {arguments.slots!r} are not whole numbers") from None
            if judged[0] < 0 or judged[-1] >= count:
                raise slots.MeasureError(f"slots run from 0 to {count - 1}")
        columns = ["out", "clk", "first", "sample", *(f"src{slot}" for slot in range(count))]
        table = slots.read_table(data, columns + enables(data, count))
        print(f"settling: {len(table['time'])} points from {data}, {count} slots a frame")
        result = measure(table, vdd, arguments.settle_fraction, judged, count)
    except slots.MeasureError as error:
        slots.fail("settling", error)

    print(f"settling: sampled at {result['instant'] * 1e6:.4f} us, clock period {result['period'] * 1e9:.1f} ns")
    for values in result["slots"]:
        slot = values["slot"]
        print(f"slot{slot}_v = {values['final']:.6f}")
        print(f"slot{slot}_error_mv = {values['error_mv']:.4f}")
        print(f"slot{slot}_settle_mv = {values['settle_mv']:.4f}")
        print(f"slot{slot}_settle_time_ns = {values['settle_time'] * 1e9:.3f}")
    errors = [abs(values["error_mv"]) for values in result["slots"]]
    settles = [values["settle_mv"] for values in result["slots"]]
    numbers = [values["slot"] for values in result["slots"]]
    print(f"worst_error_slot = {numbers[errors.index(max(errors))]}")
    print(f"worst_settle_slot = {numbers[settles.index(max(settles))]}")
    print(f"max_error_mv = {max(errors):.4f}")
    print(f"settle_error_mv = {max(settles):.4f}")
    print(f"settle_time_ns = {max(values['settle_time'] for values in result['slots']) * 1e9:.3f}")
    if result["presets"] is None:
        print("settling: no read and flip enables in the file, so preset_ns is not measured")
    else:
        for slot, preset in zip(numbers, result["presets"]):
            print(f"slot{slot}_preset_ns = {preset * 1e9:.3f}")
        print(f"preset_ns = {max(result['presets']) * 1e9:.3f}")
        print(f"preset_min_ns = {min(result['presets']) * 1e9:.3f}")
    if result["history_mv"] is None:
        print("settling: no two slots share an input level, so history_mv is not measured")
    else:
        print(f"history_mv = {result['history_mv']:.4f}")


if __name__ == "__main__":
    main()

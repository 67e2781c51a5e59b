"""Plot of one frame."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import slots  # noqa: E402

ENABLES = [f"read{slot}" for slot in range(slots.SLOTS)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="frame.dat written by the frame bench")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--vdd", default="1.2", help="supply in volts")
    parser.add_argument("--title", default="Spemux frame, extracted core, typical corner")
    arguments = parser.parse_args()
    try:
        vdd = slots.setting(arguments.vdd, "SIGNOFF_VDD", "supply")
        table = slots.read_table(arguments.data, ["out", "clk", "hold", "first", "busy", "sample", *ENABLES])
        starts, _ = slots.slot_starts(table, vdd)
    except slots.MeasureError as error:
        slots.fail("plot_frame", error)
    print(f"plot_frame: {len(table['time'])} points from {arguments.data}")

    # Draw the line, the slot enables and the pins on one time axis
    time = table["time"] * 1e6
    figure, (line, enables, pins) = plt.subplots(3, 1, sharex=True, figsize=(9, 7), height_ratios=[3, 3, 2])
    line.plot(time, table["out"], color="black", linewidth=1)
    for edge in starts:
        for axis in (line, enables, pins):
            axis.axvline(edge * 1e6, color="grey", linewidth=0.5, linestyle=":")
    line.set_ylabel("OUT (V)")
    line.set_title(arguments.title)
    for slot, name in enumerate(ENABLES):
        enables.plot(time, slot + 0.8 * table[name] / vdd, linewidth=1)
    enables.set_yticks(range(slots.SLOTS), ENABLES)
    enables.set_ylabel("slot enables")
    for row, name in enumerate(["clk", "hold", "sample", "first", "busy"]):
        pins.plot(time, row + 0.8 * table[name] / vdd, linewidth=1)
    pins.set_yticks(range(5), ["CLK", "HOLD", "sample", "FIRST", "BUSY"])
    pins.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=90)
    print(f"plot_frame: wrote {arguments.png}")


if __name__ == "__main__":
    main()

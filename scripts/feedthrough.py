"""Hold feedthrough between frames."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import slots  # noqa: E402


def measure(table, vdd, frames):
    """For each slot, the largest move of the settled line in a stepped frame against the first frame, whose taps stayed put."""
    finals = []
    for frame in range(frames):
        starts, _ = slots.slot_starts(table, vdd, frame)
        finals.append(slots.settled(table, starts))
    moves = [[1e3 * (after - before) for before, after in zip(finals[0], stepped)] for stepped in finals[1:]]
    return [max(column, key=abs) for column in zip(*moves)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file with time, out, clk and first (default: feedthrough.dat in SIGNOFF_DIR)")
    parser.add_argument("--frames", type=int, default=3, help="frames in the record, the first with steady taps")
    parser.add_argument("--vdd", help="supply in volts (default: SIGNOFF_VDD)")
    arguments = parser.parse_args()
    try:
        if arguments.frames < 2:
            raise slots.MeasureError("a steady frame and at least one stepped frame are needed")
        data = arguments.data or slots.run_file("feedthrough.dat")
        vdd = slots.setting(arguments.vdd, "SIGNOFF_VDD", "supply")
        table = slots.read_table(data, ["out", "clk", "first"])
        print(f"feedthrough: {len(table['time'])} points, {arguments.frames} frames from {data}")
        moves = measure(table, vdd, arguments.frames)
    except slots.MeasureError as error:
        slots.fail("feedthrough", error)

    for slot, move in enumerate(moves):
        print(f"slot{slot}_move_mv = {move:.4f}")
    sizes = [abs(move) for move in moves]
    print(f"worst_move_slot = {sizes.index(max(sizes))}")
    print(f"error_mv = {max(sizes):.4f}")


if __name__ == "__main__":
    main()

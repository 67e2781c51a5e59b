"""Hold feedthrough between frames."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import slots  # noqa: E402


def frame_finals(table, vdd, frame=0):
    """The settled line of each slot of one frame."""
    starts, _ = slots.slot_starts(table, vdd, frame)
    return slots.settled(table, starts)


def moves(finals):
    """For each slot, the largest move of the settled line in a stepped frame against the first frame, whose taps stayed put."""
    steps = [[1e3 * (after - before) for before, after in zip(finals[0], stepped)] for stepped in finals[1:]]
    return [max(column, key=abs) for column in zip(*steps)]


def measure(table, vdd, frames):
    """Moves of the frames of one record, the first with steady taps."""
    return moves([frame_finals(table, vdd, frame) for frame in range(frames)])


def measure_runs(tables, vdd):
    """Moves of separate runs of one frame each, the first with steady taps."""
    return moves([frame_finals(table, vdd) for table in tables])


def report(found):
    for slot, move in enumerate(found):
        print(f"slot{slot}_move_mv = {move:.4f}")
    sizes = [abs(move) for move in found]
    print(f"worst_move_slot = {sizes.index(max(sizes))}")
    print(f"error_mv = {max(sizes):.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="*", help="wrdata file with time, out, clk and first (default: feedthrough.dat in "
                        "SIGNOFF_DIR); with several files, each holds one frame and the first has steady taps")
    parser.add_argument("--frames", type=int, default=3, help="frames in a single record, the first with steady taps")
    parser.add_argument("--vdd", help="supply in volts (default: SIGNOFF_VDD)")
    arguments = parser.parse_args()
    try:
        vdd = slots.setting(arguments.vdd, "SIGNOFF_VDD", "supply")
        if len(arguments.data) > 1:
            tables = [slots.read_table(path, ["out", "clk", "first"]) for path in arguments.data]
            print(f"feedthrough: {len(tables)} runs of one frame from {', '.join(map(str, arguments.data))}")
            found = measure_runs(tables, vdd)
        else:
            if arguments.frames < 2:
                raise slots.MeasureError("a steady frame and at least one stepped frame are needed")
            data = arguments.data[0] if arguments.data else slots.run_file("feedthrough.dat")
            table = slots.read_table(data, ["out", "clk", "first"])
            print(f"feedthrough: {len(table['time'])} points, {arguments.frames} frames from {data}")
            found = measure(table, vdd, arguments.frames)
    except slots.MeasureError as error:
        slots.fail("feedthrough", error)
    report(found)


if __name__ == "__main__":
    main()

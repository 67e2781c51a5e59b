"""Frame slots from the pins."""

import os
import sys

import numpy as np

SLOTS = 8


class MeasureError(Exception):
    pass


def fail(tool, error):
    print(f"{tool}: error: {error}", file=sys.stderr)
    sys.exit(2)


def setting(value, variable, what):
    """A number given on the command line or, failing that, by signoff's environment."""
    text = value if value is not None else os.environ.get(variable)
    if text is None:
        raise MeasureError(f"no {what}: pass it or set {variable}")
    try:
        number = float(text)
    except ValueError:
        raise MeasureError(f"{what} {text!r} is not a number") from None
    if not np.isfinite(number) or number <= 0:
        raise MeasureError(f"{what} {text!r} must be positive")
    return number


def run_file(name):
    """A file that the deck wrote in signoff's run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file named: pass it or set SIGNOFF_DIR to the folder that holds {name}")
    return os.path.join(folder, name)


def numeric_rows(path, rows, width):
    """Rows of numbers from rows of words, the first on line 2; blank rows are skipped.

    A row that is short, long, not numeric or not finite is refused.
    """
    values = []
    for number, words in enumerate(rows, start=2):
        if not words:
            continue
        if len(words) != width:
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not {width}")
        try:
            values.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not all(np.isfinite(values[-1])):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
    return values


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.split() for line in lines if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    # Match the header to the wanted columns
    names = [name.lower() for name in lines[0]]
    missing = [name for name in ["time", *columns] if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

    # Parse every row and refuse any that is short or not numeric
    data = np.array(numeric_rows(path, lines[1:], len(names)))
    time = data[:, names.index("time")]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {"time": time} | {name: data[:, names.index(name)] for name in columns}


def crossings(time, values, level, rising):
    """Times at which the waveform crosses the level in one direction, interpolated."""
    above = values > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    found = found[above[found + 1] == rising]
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when * 1e9:.2f} ns lies outside the waveform")
    return float(np.interp(when, time, values))


def slot_starts(table, vdd, frame=0, slots=SLOTS):
    """The CLK edge that starts each slot of a frame and the one that ends its last, as an ADC finds them from CLK and FIRST."""
    level = vdd / 2
    time = table["time"]
    rising = crossings(time, table["clk"], level, True)
    falling = crossings(time, table["clk"], level, False)
    edges = np.sort(np.concatenate([rising, falling]))
    if len(rising) < 2:
        raise MeasureError("CLK has fewer than two rising edges")
    period = float(np.median(np.diff(rising)))

    # Slot 0 begins on the rising CLK edge that FIRST follows
    first_up = crossings(time, table["first"], level, True)
    if len(first_up) <= frame:
        raise MeasureError("FIRST never rises" if frame == 0 else f"FIRST rises {len(first_up)} times, so frame {frame} is missing")
    rise = first_up[frame]
    before = edges[edges <= rise]
    if len(before) == 0 or rise - before[-1] > period / 8:
        raise MeasureError("FIRST does not rise just after a CLK edge")
    start = before[-1]
    if not np.any(np.isclose(rising, start)):
        raise MeasureError("FIRST rises after a falling CLK edge, but slot 0 must start on a rising edge")

    # Slot 0 ends on the next CLK edge, where FIRST must fall
    starts = edges[edges >= start][: slots + 1]
    if len(starts) < slots + 1:
        raise MeasureError(f"the waveform ends before slot {slots - 1} does")
    first_down = crossings(time, table["first"], level, False)
    first_down = first_down[first_down > rise]
    if len(first_down) == 0 or not starts[1] <= first_down[0] <= starts[1] + period / 8:
        raise MeasureError("FIRST does not fall at the end of slot 0")
    return starts, period


def settled(table, starts, column="out", guard=1e-9):
    """The line's value just before each slot's closing edge."""
    return [value_at(table["time"], table[column], end - guard) for end in starts[1:]]

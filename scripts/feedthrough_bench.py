#!/usr/bin/env python3
"""Spemux feedthrough bench."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import feedthrough  # noqa: E402
import slots  # noqa: E402
from ngspice_runs import RunError, run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# One frame a run, the steady one first
RUNS = {"steady": 0, "apart": 1, "swapped": -1}


def write_deck(folder, name, direction):
    """Deck of one frame of the whole core with the sequencer."""
    logic = (ROOT / "bench/spemux_logic.inc").read_text().replace("$ROOT", str(ROOT))
    deck = f"""Spemux hold feedthrough, {name} run
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
{logic}
.include {ROOT}/bench/spemux_fixture.inc
.include {ROOT}/bench/spemux_core_wires.inc
.param core_wires={os.environ.get("SIGNOFF_CORE_WIRES", "0")}
.param direction={direction}
.include {ROOT}/bench/feedthrough.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat out clk first
quit
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = slots.setting(None, "SIGNOFF_VDD", "supply")

    # Run the three frames side by side
    decks = [write_deck(folder, name, direction) for name, direction in RUNS.items()]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        data = list(pool.map(lambda deck: run_deck(deck, "feedthrough"), decks))

    # Compare each stepped frame with the steady one
    tables = [slots.read_table(path, ["out", "clk", "first"]) for path in data]
    print(f"feedthrough: {len(tables)} runs of one frame")
    feedthrough.report(feedthrough.measure_runs(tables, vdd))


if __name__ == "__main__":
    try:
        main()
    except (RunError, slots.MeasureError, OSError, KeyError) as error:
        print(f"feedthrough: {error}", file=sys.stderr)
        sys.exit(1)

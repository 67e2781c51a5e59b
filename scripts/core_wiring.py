#!/usr/bin/env python3
"""Wiring capacitance of the extracted core."""

import argparse
import itertools
import os
import sys
from collections import defaultdict

# Cells of each core, by subcircuit name
CORES = {"spemux_core": 8, "spemux_core16": 16}


def summing_net(cell):
    return f"xpair{cell // 2}_xcell{cell % 2}_sum"


def value(text):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    for suffix, scale in scales.items():
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale
    return float(text)


def read_core(path, name=None):
    """Name and wiring capacitors of a core's subcircuit, the capacitors as a map from net pairs to farads.

    Without a name, the netlist must hold exactly one of the known cores.
    """
    wanted = [name] if name else list(CORES)
    couplings = {}
    inside = None
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
                inside = words[1].lower()
                couplings.setdefault(inside, defaultdict(float))
            elif keyword == ".ends":
                inside = None
            elif inside and keyword.startswith("c"):
                if len(words) < 4:
                    raise ValueError(f"unreadable capacitor line: {line.strip()}")
                first, second = words[1].lower(), words[2].lower()
                couplings[inside][frozenset((first, second))] += value(words[3])
    if not couplings:
        raise ValueError(f"{path} holds no subcircuit {' or '.join(wanted)}")
    if len(couplings) > 1:
        raise ValueError(f"{path} holds {' and '.join(couplings)}: name one with --cell")
    found = next(iter(couplings))
    return found, couplings[found]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", help="netlist that holds the extracted core (default: SIGNOFF_NETLIST)")
    parser.add_argument("--cell", choices=sorted(CORES), help="core to read (default: the only one in the netlist)")
    arguments = parser.parse_args()
    path = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("core_wiring: error: no netlist: pass it or set SIGNOFF_NETLIST", file=sys.stderr)
        sys.exit(2)
    try:
        name, couplings = read_core(path, arguments.cell)
    except (OSError, ValueError) as error:
        print(f"core_wiring: error: {error}", file=sys.stderr)
        sys.exit(2)
    cells = CORES[name]
    print(f"core_wiring: {len(couplings)} net pairs with wiring capacitance in {path}")

    # Every summing net must be in the netlist, or the names have moved
    nets = set(itertools.chain.from_iterable(couplings))
    missing = [summing_net(cell) for cell in range(cells) if summing_net(cell) not in nets]
    if missing:
        print(f"core_wiring: error: no wiring on {', '.join(missing)}", file=sys.stderr)
        sys.exit(2)

    # Coupling between summing nets, inside a pair and across each boundary
    inside, across = [], []
    for first, second in itertools.combinations(range(cells), 2):
        farads = couplings.get(frozenset((summing_net(first), summing_net(second))), 0.0)
        if first // 2 == second // 2:
            inside.append(farads)
        else:
            across.append(farads)
            if second == first + 1:
                print(f"sum{first}_sum{second}_ff = {farads * 1e15:.4f}")
    print(f"sum_coupling_pair_ff = {max(inside) * 1e15:.4f}")
    print(f"sum_coupling_ff = {max(across) * 1e15:.4f}")

    # Total wiring capacitance of the shared nets
    for net in ("out", "vcm", "sample", "track"):
        farads = sum(capacitance for pair, capacitance in couplings.items() if net in pair)
        print(f"{net}_wiring_ff = {farads * 1e15:.2f}")


if __name__ == "__main__":
    main()

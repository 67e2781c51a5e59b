"""Batch ngspice runs of generated decks."""

import subprocess


class RunError(Exception):
    pass


def run_deck(deck, tool):
    """Run one deck in its folder and refuse a failed run; the deck writes a .dat of its own name."""
    log = deck.with_suffix(".log")
    data = deck.with_suffix(".dat")
    data.unlink(missing_ok=True)
    print(f"{tool}: ngspice {deck.name}, log in {log}", flush=True)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise RunError(f"ngspice {deck.name} exited with {status}")
    for line in text.splitlines():
        if line.startswith("ERROR") or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise RunError(f"ngspice {deck.name}: {line.strip()}")
    if not data.exists():
        raise RunError(f"ngspice {deck.name} wrote no {data.name}")
    print(f"{tool}: ngspice {deck.name} finished", flush=True)
    return data

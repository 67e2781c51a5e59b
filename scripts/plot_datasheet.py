#!/usr/bin/env python3
"""Spemux datasheet curves from a model bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import spectrum  # noqa: E402

SIZE = (6.4, 3.6)


def judged_runs(run):
    """Slots, transistor waveform and the model's values of each judged run."""
    for name, (_, slots, _) in model_bench.timelines(model_bench.JUDGED_PLAN, model_bench.JUDGED_RUNS).items():
        time_ns, wave = model_bench.read_wave(run / f"{name}.dat")
        values = np.loadtxt(run / f"{name}_slots_line.txt", ndmin=2)[:, 1]
        trace = np.loadtxt(run / f"{name}_trace_line.txt", ndmin=2)
        if len(values) != len(slots):
            raise SystemExit(f"plot: {len(values)} model values for {len(slots)} slots in {name}")
        yield slots, time_ns, wave["out"], values, trace


def plot_settling(run, png):
    """The slot that reads 0.15 V after the line sat at 0.55 V."""
    for slots, time_ns, line, _, trace in judged_runs(run):
        found = [s for s in slots if s.cell == 1 and abs(s.level - 0.15) < 1e-9]
        if found:
            break
    else:
        raise SystemExit("plot: no judged slot reads 0.15 V in the cell read second")
    slot = found[0]
    model_ns, model_v = trace[:, 0], trace[:, 1]
    print(f"plot: settling of cell {slot.cell} at {slot.level} V from {slot.start_ns} ns")
    fig, (full, close) = plt.subplots(1, 2, figsize=SIZE)
    for axis in (full, close):
        window = (time_ns >= slot.start_ns - 10) & (time_ns <= slot.start_ns + model_bench.SLOT_NS)
        axis.plot(time_ns[window] - slot.start_ns, line[window], label="extracted pair")
        window = (model_ns >= slot.start_ns - 10) & (model_ns <= slot.start_ns + model_bench.SLOT_NS)
        axis.plot(model_ns[window] - slot.start_ns, model_v[window], "--", label="model")
        axis.axvline(150, color="grey", lw=0.6, ls=":")
        axis.set_xlabel("time into the slot (ns)")
        axis.grid(alpha=0.3)
    final = model_bench.at(time_ns, line, slot.start_ns + model_bench.SLOT_NS - 0.5)
    close.set_ylim(final - 3e-3, final + 3e-3)
    close.set_ylabel("OUT less its final value")
    close.set_yticks(np.arange(final - 3e-3, final + 3.1e-3, 1e-3))
    close.set_yticklabels([f"{(y - final) * 1e3:+.0f} mV" for y in close.get_yticks()])
    full.set_ylabel("OUT (V)")
    full.legend(fontsize=8)
    fig.suptitle("Settling of one slot at typical, 0.55 V to 0.15 V", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=100)


def plot_transfer(run, png):
    """Static error of the nine judged levels, transistors and model."""
    probes = model_bench.SLOT_NS - 0.5
    slots, transistors, model = [], [], []
    for run_slots, time_ns, line, values, _ in judged_runs(run):
        slots += run_slots
        transistors += [model_bench.at(time_ns, line, s.start_ns + probes) for s in run_slots]
        model += list(values)
    levels = np.array([s.level for s in slots])
    transistors = np.array(transistors)
    model = np.array(model)
    print(f"plot: static error at {len(slots)} slots")
    fig, axis = plt.subplots(figsize=SIZE)
    for cell, marker in ((0, "o"), (1, "s")):
        mine = np.array([s.cell == cell for s in slots])
        axis.plot(levels[mine], 1e3 * (transistors[mine] - levels[mine]), marker, ls="none",
                  label=f"extracted pair, cell read {'first' if cell == 0 else 'second'}")
        axis.plot(levels[mine], 1e3 * (model[mine] - levels[mine]), marker, ls="none", mfc="none", ms=10,
                  label=f"model, cell read {'first' if cell == 0 else 'second'}")
    axis.set_xlabel("input level (V)")
    axis.set_ylabel("OUT minus input (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Static error against level at typical, slot read 0.9 us into the hold", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=100)


def plot_spectrum(run, png, channel):
    """Spectrum of one channel of the model's long record."""
    period, record = spectrum.read_record(run / "record.dat")
    samples = record[:, channel]
    sfdr, carrier, spur = spectrum.sfdr_db(samples)
    print(f"plot: spectrum of channel {channel}, SFDR {sfdr:.1f} dB")
    values = spectrum.power_spectrum(samples)
    values /= values[carrier]
    frequency_khz = np.arange(len(values)) / (len(samples) * period) / 1e3
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency_khz[1:], 10 * np.log10(np.maximum(values[1:], 1e-20)), lw=0.7)
    axis.plot(frequency_khz[spur], 10 * np.log10(values[spur]), "v", color="red",
              label=f"largest spur, SFDR {sfdr:.1f} dB")
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBc)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Channel {channel} of the model, {len(samples)} frames at 312.5 kS/s per channel", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=["settling", "transfer", "spectrum"])
    parser.add_argument("run", type=Path, help="run folder of the model bench")
    parser.add_argument("png", type=Path)
    parser.add_argument("--channel", type=int, default=0)
    arguments = parser.parse_args()
    if arguments.curve == "settling":
        plot_settling(arguments.run, arguments.png)
    elif arguments.curve == "transfer":
        plot_transfer(arguments.run, arguments.png)
    else:
        plot_spectrum(arguments.run, arguments.png, arguments.channel)


if __name__ == "__main__":
    main()

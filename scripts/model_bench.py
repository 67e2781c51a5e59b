#!/usr/bin/env python3
"""Spemux model bench."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngspice_runs import RunError, run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VCM = 0.70
SLOT_NS = 200.0
EDGE_NS = 1.0

# Five fitted levels and nine judged levels
FIT_LEVELS = [0.15, 0.35, 0.55, 0.75, 0.95]
JUDGED_LEVELS = [0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95]

# Steps whose slew is measured, and the settled band
SLEW_STEP_V = 0.2
SETTLED_V = 1e-3

# Fit run: each level once in each cell against a partner at mid-range, read
# 500 ns into the hold, then the mid-range frame again 1.6 us later for the
# droop. A partner's floating plates settle for some 300 ns after the
# sampling edge, and the slots of a frame start 0.8 to 2.6 us into it.
MID = 0.55
FIT_LATENCY_NS = 500.0
DROOP_NS = 1600.0
FIT_PLAN = [((0.15, MID), FIT_LATENCY_NS), ((MID, 0.15), FIT_LATENCY_NS), ((0.35, MID), FIT_LATENCY_NS),
            ((MID, 0.35), FIT_LATENCY_NS), ((MID, MID), FIT_LATENCY_NS), ((0.75, MID), FIT_LATENCY_NS),
            ((MID, 0.75), FIT_LATENCY_NS), ((0.95, MID), FIT_LATENCY_NS), ((MID, 0.95), FIT_LATENCY_NS),
            ((MID, MID), FIT_LATENCY_NS + DROOP_NS)]
DROOP_FRAMES = (4, 9)

# Judged run: the nine levels against other partners, read later in the hold
JUDGED_LATENCY_NS = 900.0
JUDGED_PLAN = [((0.15, 0.75), JUDGED_LATENCY_NS), ((0.25, 0.95), JUDGED_LATENCY_NS),
               ((0.35, 0.65), JUDGED_LATENCY_NS), ((0.45, 0.85), JUDGED_LATENCY_NS),
               ((0.55, 0.15), JUDGED_LATENCY_NS)]
TRACK_NS = 200.0
RECORD_FRAMES = 4096

# Each plan is simulated as separate runs side by side, by frame numbers
FIT_RUNS = {"fit_a": (0, 4), "fit_b": (4, 9), "fit_c": (9, 10)}
JUDGED_RUNS = {"judged_a": (0, 3), "judged_b": (3, 5)}


class BenchError(Exception):
    pass


@dataclass
class Frame:
    """Both cells track levels, sample on one edge and are read in slots."""
    levels: tuple
    start_ns: float
    track_ns: float
    latency_ns: float
    reads: list = field(default_factory=list)

    @property
    def sample_ns(self):
        return self.start_ns + self.track_ns


@dataclass
class Slot:
    cell: int
    start_ns: float
    frame: int
    level: float
    partner: float


def build_timeline(plan, track_ns, first_index=0):
    """Lay out frames back to back from (levels, latency) pairs.

    Both cells sample on one edge, and cell 0 is read first, then cell 1.
    Frames are numbered from first_index, so that the frames of several
    runs of one plan keep their places in it.
    """
    frames = []
    slots = []
    start = 20.0
    for index, (levels, latency_ns) in enumerate(plan, start=first_index):
        frame = Frame(tuple(levels), start, track_ns, latency_ns)
        first = frame.sample_ns + latency_ns
        frame.reads = [(0, first), (1, first + SLOT_NS)]
        for cell, slot_start in frame.reads:
            slots.append(Slot(cell, slot_start, index, levels[cell], levels[1 - cell]))
        frames.append(frame)
        start = frame.reads[-1][1] + SLOT_NS
    return frames, slots, start + 20.0


def pwl(points):
    """PWL text of (time_ns, volts) points, wrapped for SPICE."""
    words = [f"{t:.3f}n {v}" for t, v in points]
    lines = []
    for i in range(0, len(words), 6):
        lines.append(("pwl(" if i == 0 else "+ ") + " ".join(words[i:i + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def step_points(initial, changes):
    """Points of a signal that steps to new values with 1 ns edges."""
    points = [(0.0, initial)]
    value = initial
    for t, new in changes:
        if new == value:
            continue
        points += [(t - EDGE_NS / 2, value), (t + EDGE_NS / 2, new)]
        value = new
    return points


def stimulus(frames):
    """Sources of the pair fixture for a timeline of frames."""
    lines = []

    # Inputs step 10 ns into each frame's track
    for cell in (0, 1):
        changes = [(f.start_ns + 10.0, f.levels[cell]) for f in frames]
        points = step_points(frames[0].levels[cell], changes)
        lines.append(f"vin{cell} insrc{cell} vss " + pwl(points))

    # Sample falls at the sampling edge and rises after the frame's last read
    changes = []
    for f in frames:
        changes += [(f.sample_ns, 0.0), (f.reads[-1][1] + SLOT_NS, "{vdd}")]
    lines.append("vsample samplesrc vss " + pwl(step_points("{vdd}", changes)))

    # Read 0 starts high for 10 ns with flip low, so the follower sets the
    # line at VCM and the operating point has no floating node
    for cell in (0, 1):
        changes = [(10.0, 0.0)] if cell == 0 else []
        for f in frames:
            for c, t in f.reads:
                if c == cell:
                    changes += [(t, "{vdd}"), (t + SLOT_NS, 0.0)]
        initial = "{vdd}" if cell == 0 else 0.0
        lines.append(f"vread{cell} read{cell}src vss " + pwl(step_points(initial, changes)))

    # Each cell runs at full current from one slot before its read to the end of it
    for cell in (0, 1):
        changes = []
        for f in frames:
            for c, t in f.reads:
                if c == cell:
                    changes += [(t - SLOT_NS, "{vdd}"), (t + SLOT_NS, 0.0)]
        lines.append(f"vboost{cell} boost{cell}src vss " + pwl(step_points(0.0, changes)))
    return "\n".join(lines)


def timelines(plan, cuts):
    """Timeline of each run that a plan is cut into, by run name."""
    return {name: build_timeline(plan[first:last], TRACK_NS, first) for name, (first, last) in cuts.items()}


def write_deck(folder, name, frames, stop_ns):
    """Deck of one transistor run of the pair on its line."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = f"""Spemux model bench, {name} run
.include {header}
.include {netlist}
.include {ROOT}/bench/spemux_line.inc
.include {ROOT}/bench/spemux_cell_bias.inc
.include {ROOT}/bench/spemux_pair_fixture.inc

{stimulus(frames)}

.control
set num_threads=1
option klu
save out read0src flip0 read1src flip1 samplesrc
tran 0.2n {stop_ns:.1f}n 0 1n
wrdata {name}.dat v(out) v(read0src) v(flip0) v(read1src) v(flip1) v(samplesrc)
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path


def read_wave(path):
    """Columns of a wrdata file as time in ns and named signals."""
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 12 or raw.shape[0] < 100:
        raise BenchError(f"{path.name}: expected 12 columns of a transient, got {raw.shape}")
    time_ns = raw[:, 0] * 1e9

    # The read and sample columns are the sources ahead of the buffers,
    # where the sequencer's edges would be
    names = ["out", "read0", "flip0", "read1", "flip1", "sample"]
    wave = {name: raw[:, 2 * i + 1] for i, name in enumerate(names)}
    if not np.all(np.isfinite(raw)):
        raise BenchError(f"{path.name} holds values that are not finite")
    return time_ns, wave


def crossing(time_ns, signal, level, after_ns, rising=True):
    """First crossing of a level after a time, interpolated."""
    above = signal > level
    edges = np.nonzero((above[1:] != above[:-1]) & (time_ns[1:] > after_ns))[0]
    for i in edges:
        if above[i + 1] == rising:
            t0, t1 = time_ns[i], time_ns[i + 1]
            v0, v1 = signal[i], signal[i + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after_ns} ns")


def at(time_ns, signal, t):
    return float(np.interp(t, time_ns, signal))


def slew(t, v, start_v, end_v):
    """Slope between 20 % and 80 % of a step, in V/ns."""
    step = end_v - start_v
    early = crossing(t, v, start_v + 0.2 * step, t[0] - 1.0, rising=step > 0)
    late = crossing(t, v, start_v + 0.8 * step, t[0] - 1.0, rising=step > 0)
    return 0.6 * abs(step) / (late - early)


def settle_time(t, v, last):
    """Time from a segment's start until the line stays within 1 mV of its last value."""
    outside = np.nonzero(np.abs(v - last) > SETTLED_V)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        raise BenchError("the line never came within 1 mV of its last value")
    return t[outside[-1] + 1] - t[0]


def model_settle_time(step, rate, tau):
    """Time the model's slew-then-settle law takes to come within 1 mV."""
    step = abs(step)
    linear = rate * tau
    if step <= linear:
        return tau * math.log(step / SETTLED_V)
    return (step - linear) / rate + tau * math.log(linear / SETTLED_V)


def solve_tau(step, rate, settle_ns):
    """Time constant that gives the model a measured settling time, by bisection."""
    low, high = 0.1, 200.0
    if model_settle_time(step, rate, high) < settle_ns:
        raise BenchError(f"no time constant gives {settle_ns:.1f} ns of settling")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if model_settle_time(step, rate, middle) < settle_ns:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def measure_slots(time_ns, wave, slots, vdd):
    """Preset, slews, settling and last value of each slot."""
    results = []
    for slot in slots:
        read = wave[f"read{slot.cell}"]
        flip = wave[f"flip{slot.cell}"]
        start = crossing(time_ns, read, vdd / 2, slot.start_ns - 2.0)
        flip_time = crossing(time_ns, flip, vdd / 2, start)
        end = slot.start_ns + SLOT_NS
        if flip_time > end:
            raise BenchError(f"cell {slot.cell} never flipped in its slot at {slot.start_ns} ns")
        window = (time_ns >= start) & (time_ns <= end)
        t, v = time_ns[window], wave["out"][window]
        preset = t < flip_time
        start_v = at(time_ns, wave["out"], start)
        flip_v = at(time_ns, wave["out"], flip_time)
        last = at(time_ns, wave["out"], end - 0.5)

        # Slews of the large steps, in the preset and after the flip
        slews = []
        for phase, segment, begin_v, end_v in (("preset", preset, start_v, flip_v),
                                               ("read", ~preset, flip_v, last)):
            if abs(end_v - begin_v) > SLEW_STEP_V:
                slews.append((phase, end_v > begin_v, abs(end_v - begin_v),
                              slew(t[segment], v[segment], begin_v, end_v)))

        results.append({
            "slot": slot,
            "start_ns": start,
            "preset_ns": flip_time - slot.start_ns,
            "preset_v": at(time_ns, wave["out"], flip_time - 0.5),
            "slews": slews,
            "step_v": last - flip_v,
            "settle_ns": settle_time(t[~preset], v[~preset], last),
            "last_v": last,
        })
    return results


def level_index(level):
    for i, fitted in enumerate(FIT_LEVELS):
        if abs(level - fitted) < 1e-9:
            return i
    raise BenchError(f"{level} V is not a fitted level")


def fit_model(frames, measured):
    """Model parameters from the slots of the fit runs."""
    params = {
        "preset_ns": float(np.median([m["preset_ns"] for m in measured])),
        "offset_v": float(np.median([m["preset_v"] for m in measured])) - VCM,
    }

    # Slews of the largest step in each phase and direction, then the time
    # constant that reproduces each slot's settling time
    for phase, rising, key in (("preset", True, "preset_rise_v_per_ns"), ("preset", False, "preset_fall_v_per_ns"),
                               ("read", True, "rise_v_per_ns"), ("read", False, "fall_v_per_ns")):
        steps = [(step, rate) for m in measured for p, up, step, rate in m["slews"] if p == phase and up == rising]
        if not steps:
            raise BenchError(f"the fit runs have no {'rising' if rising else 'falling'} {phase} step")
        largest = max(step for step, _ in steps)
        params[key] = float(np.median([rate for step, rate in steps if step > largest - 0.02]))
    taus = []
    for m in measured:
        if abs(m["step_v"]) > 0.05:
            rate = params["rise_v_per_ns"] if m["step_v"] > 0 else params["fall_v_per_ns"]
            taus.append(solve_tau(m["step_v"], rate, m["settle_ns"]))
    params["tau_ns"] = float(np.median(taus))

    # Droop from the mid-range frame read early and late
    early = [m for m in measured if m["slot"].frame == DROOP_FRAMES[0]]
    late = [m for m in measured if m["slot"].frame == DROOP_FRAMES[1]]
    rates = []
    for first, second in zip(early, late):
        rates.append((second["last_v"] - first["last_v"]) / (second["start_ns"] - first["start_ns"]))
    params["droop_v_per_ns"] = float(np.mean(rates))

    # Pedestal and crosstalk by least squares, with the first cell's crosstalk
    # from a mid-range partner taken as zero
    rows = []
    errors = []
    for m in measured:
        slot = m["slot"]
        if slot.frame == DROOP_FRAMES[1]:
            continue
        row = np.zeros(15)
        row[level_index(slot.level)] = 1.0
        row[5 * (1 + slot.cell) + level_index(slot.partner)] = 1.0
        rows.append(row)
        end = slot.start_ns + SLOT_NS
        held = end - frames[slot.frame].sample_ns
        errors.append(m["last_v"] - slot.level - params["offset_v"] - params["droop_v_per_ns"] * held)
    gauge = np.zeros(15)
    gauge[5 + level_index(MID)] = 1.0
    rows.append(gauge)
    errors.append(0.0)
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(errors), rcond=None)
    if rank < 15:
        raise BenchError(f"pedestal and crosstalk fit has rank {rank} of 15")
    solution[5 + level_index(MID)] = 0.0
    params["pedestal_v"] = solution[0:5].tolist()
    params["first_v"] = solution[5:10].tolist()
    params["second_v"] = solution[10:15].tolist()
    params["fit_residual_v"] = float(np.max(np.abs(np.array(rows) @ solution - np.array(errors))))
    return params


def write_fit(folder, params, corner):
    """The model's parameter file, for the model and the record bench."""
    values = [("OFFSET_V", f"{params['offset_v']:.6e}"),
              ("LEVEL_LOW_V", f"{FIT_LEVELS[0]}"),
              ("LEVEL_STEP_V", f"{FIT_LEVELS[1] - FIT_LEVELS[0]:.2f}")]
    for name, key in (("PEDESTAL", "pedestal_v"), ("FIRST", "first_v"), ("SECOND", "second_v")):
        values += [(f"{name}{i}_V", f"{value:.6e}") for i, value in enumerate(params[key])]
    values += [("PRESET_RISE_V_PER_NS", f"{params['preset_rise_v_per_ns']:.6e}"),
               ("PRESET_FALL_V_PER_NS", f"{params['preset_fall_v_per_ns']:.6e}"),
               ("RISE_V_PER_NS", f"{params['rise_v_per_ns']:.6e}"),
               ("FALL_V_PER_NS", f"{params['fall_v_per_ns']:.6e}"),
               ("TAU_NS", f"{params['tau_ns']:.4f}"),
               ("PRESET_NS", f"{params['preset_ns']:.4f}"),
               ("DROOP_V_PER_NS", f"{params['droop_v_per_ns']:.6e}")]
    lines = [f"// Spemux model parameters at {corner}",
             f"// Generated by scripts/model_bench.py from the model bench at {corner}; do not edit."]
    lines += [f"`define SPEMUX_{name:<21} {value}" for name, value in values]
    path = folder / "spemux_model_fit.svh"
    path.write_text("\n".join(lines) + "\n")
    return path


def replay_events(frames):
    """Model events of a transistor timeline: inputs, sample and read enables."""
    events = []
    inputs = [MID] * 8
    for f in frames:
        inputs[0], inputs[1] = f.levels
        events.append((f.start_ns + 10.0, 1, 0, list(inputs)))
        events.append((f.sample_ns, 0, 0, list(inputs)))
        for cell, start in f.reads:
            events.append((start, 0, 1 << cell, list(inputs)))
            events.append((start + SLOT_NS, 0, 0, list(inputs)))
        events[-1] = (events[-1][0], 1, 0, list(inputs))
    return events


def compile_bench(folder, sources, name):
    """Icarus build of the model with a bench, taking the fit in the run folder first."""
    vvp = folder / f"{name}.vvp"
    run_checked(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "model"), "-o", str(vvp),
                 str(ROOT / "model/spemux_model.sv"), *[str(ROOT / source) for source in sources]],
                f"iverilog {name}")
    return vvp


def run_model(folder, vvp, frames, probes, name):
    """Line of the model at the probe times, for the timeline of a transistor run."""
    events_path = folder / f"{name}_events.txt"
    probes_path = folder / f"{name}_probes.txt"
    out_path = folder / f"{name}_line.txt"
    with open(events_path, "w") as f:
        for t, sample, read, inputs in replay_events(frames):
            f.write(f"{t:.4f} {sample} {read:02x} " + " ".join(f"{v:.6f}" for v in inputs) + "\n")
    probes_path.write_text("".join(f"{t:.4f}\n" for t in probes))
    run_checked(["vvp", "-n", str(vvp), f"+events={events_path}", f"+probes={probes_path}",
                 f"+out={out_path}"], "vvp replay")
    line = np.loadtxt(out_path, ndmin=2)
    if line.shape != (len(probes), 2):
        raise BenchError(f"replay wrote {line.shape[0]} probes of {len(probes)}")
    return line[:, 1]


def run_checked(command, what):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.stdout.strip():
        print(result.stdout.strip(), flush=True)
    if result.returncode != 0:
        raise BenchError(f"{what} failed: {result.stderr.strip() or result.stdout.strip()}")
    return result.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Transistor runs, each plan cut into runs that go side by side
    runs = {**timelines(FIT_PLAN, FIT_RUNS), **timelines(JUDGED_PLAN, JUDGED_RUNS)}
    judged_levels = {slot.level for name in JUDGED_RUNS for slot in runs[name][1]}
    if sorted(judged_levels) != JUDGED_LEVELS:
        raise BenchError("the judged runs do not read each of the nine levels")
    decks = [write_deck(folder, name, frames, stop) for name, (frames, _, stop) in runs.items()]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        data = dict(zip(runs, pool.map(lambda deck: run_deck(deck, "model"), decks)))

    # Fit the model
    print("model: fitting the model to the fit runs", flush=True)
    fit_frames = []
    measured = []
    for name in FIT_RUNS:
        frames, slots, _ = runs[name]
        time_ns, wave = read_wave(data[name])
        fit_frames += frames
        measured += measure_slots(time_ns, wave, slots, vdd)
    params = fit_model(fit_frames, measured)
    fit_path = write_fit(folder, params, corner)
    print(f"model: parameters in {fit_path}", flush=True)

    # Judge it against the other runs
    print("model: judging the model against the judged runs", flush=True)
    replay = compile_bench(folder, ["model/spemux_replay_tb.sv"], "replay")
    differences = []
    for name in JUDGED_RUNS:
        frames, slots, stop = runs[name]
        time_ns, wave = read_wave(data[name])
        probes = [slot.start_ns + SLOT_NS - 0.5 for slot in slots]
        transistors = np.array([at(time_ns, wave["out"], t) for t in probes])
        model = run_model(folder, replay, frames, probes, f"{name}_slots")
        for slot, t_v, m_v in zip(slots, transistors, model):
            differences.append(m_v - t_v)
            print(f"model: cell {slot.cell} at {slot.level:.2f} V, partner {slot.partner:.2f} V: "
                  f"transistors {t_v:.6f} V, model {m_v:.6f} V, difference {1e3 * (m_v - t_v):+.3f} mV")

        # Model line through the whole run, for the datasheet's settling plot
        run_model(folder, replay, frames, list(np.arange(1.0, stop, 0.5)), f"{name}_trace")

    # Long record of sines through the sequencer and the fitted model
    print(f"model: record of {RECORD_FRAMES} frames with a coherent sine on every channel", flush=True)
    vvp = compile_bench(folder, ["rtl/spemux_sequencer.sv", "model/spemux_record_tb.sv"], "record")
    record = folder / "record.dat"
    run_checked(["vvp", "-n", str(vvp), f"+record={record}", f"+frames={RECORD_FRAMES}"], "vvp record")
    run_checked([sys.executable, str(ROOT / "scripts/spectrum.py"), str(record)], "spectrum")

    # Figures
    print(f"offset_mv = {1e3 * params['offset_v']:.4f}")
    for i, level in enumerate(FIT_LEVELS):
        tag = f"{round(1000 * level)}"
        print(f"pedestal_{tag}_mv = {1e3 * params['pedestal_v'][i]:.4f}")
        print(f"crosstalk_first_{tag}_mv = {1e3 * params['first_v'][i]:.4f}")
        print(f"crosstalk_second_{tag}_mv = {1e3 * params['second_v'][i]:.4f}")
    spans = {}
    for position, key in (("first", "first_v"), ("second", "second_v")):
        spans[position] = 1e3 * (max(params[key]) - min(params[key])) / (FIT_LEVELS[-1] - FIT_LEVELS[0])
        print(f"crosstalk_{position}_mv_per_v = {spans[position]:.4f}")
    print(f"crosstalk_mv_per_v = {max(spans.values()):.4f}")
    print(f"fit_residual_mv = {1e3 * params['fit_residual_v']:.4f}")
    print(f"preset_rise_v_per_us = {1e3 * params['preset_rise_v_per_ns']:.2f}")
    print(f"preset_fall_v_per_us = {1e3 * params['preset_fall_v_per_ns']:.2f}")
    print(f"rise_v_per_us = {1e3 * params['rise_v_per_ns']:.2f}")
    print(f"fall_v_per_us = {1e3 * params['fall_v_per_ns']:.2f}")
    print(f"tau_ns = {params['tau_ns']:.3f}")
    print(f"preset_ns = {params['preset_ns']:.3f}")
    print(f"droop_mv_per_us = {1e6 * params['droop_v_per_ns']:.5f}")
    print(f"agreement_mv = {1e3 * np.max(np.abs(differences)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RunError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

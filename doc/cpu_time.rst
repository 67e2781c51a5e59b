CPU time of the benches
=======================

A CI run must finish within two hours on a machine of two cores, so the whole of `.ci/run` is held to 120 CPU-minutes, user plus system time with its children, as `/usr/bin/time -v` reports it. One ngspice thread runs a simulation.

Total
-----

The clean-clone run of `.ci/run` on the redrawn design (a fresh clone with an empty HOME and a copy of shared/ beside it, on 8 cores, commit 83d33bc) took 91.2 CPU-minutes (5435 s user and 36 s system) and 14.5 minutes of wall time. Both configurations ended in SIGNOFF PASS. A second clean-clone run, after only documents, the pending list and one reason text had changed, gave the same values.csv for both configurations in 89.7 CPU-minutes and 14.3 minutes. The run before the redraw, measured the same way, took 186 CPU-minutes and 30 to 45 minutes on 8 cores. A machine pinned to two cores was not tried on the redrawn design. At 91 CPU-minutes it should end within about 50 minutes, and no bench runs more than five simulations side by side, so none comes near its time-out.

Runs
----

Each figure below is the CPU time of one run of the redrawn design, taken with `/usr/bin/time -v` around `signoff sim` of that bench at the corner named, or around ngspice alone on the deck that `signoff sim` wrote. They ran while other runs shared the 8 cores, so they may read a little above an idle machine's. The lines follow the Simulation cost table of the architecture.

.. list-table::
   :header-rows: 1

   * - run
     - count in CI
     - CPU of one run
     - CPU-minutes in CI
   * - frame, whole core, 4.0 us at 2.5 MHz (tt, slow, fast, fast at 1.08 V, slow at 85 C)
     - 5
     - 225 s at tt, ngspice alone
     - 19
   * - frame, whole core, 2.5 us at 5 MHz (tt, slow, fast, slow at 85 C)
     - 4
     - 199 s at tt, ngspice alone
     - 13
   * - feedthrough, three one-frame decks a corner
     - 9
     - 214 s (641 s for the three decks at fast)
     - 32
   * - droop
     - 1
     - 126 s at fast
     - 2.1
   * - model bench, five pair runs side by side and the model in Icarus
     - 1, and again for the fault preset_ramp_size
     - 306 s at tt
     - 10.2
   * - transfer
     - 3
     - 71 s at tt
     - 3.5
   * - offset, 40 samples
     - 1
     - 180 s at slow
     - 3.0
   * - loop, noise and pair, each at three corners
     - 9
     - 5, 5 and 18 s at tt
     - 1.4
   * - logic and flow
     - 1 each
     - 61 s together
     - 1.0

The rest of the total is the other faults (each reruns a short bench), the builds, DRC, LVS and extraction of the pair, and the script tests.

Redraw
------

The starting point was one frame at tt of the slot-ahead design, before the redraw: ngspice alone on the deck that `signoff sim signoff/spemux.toml frame --corner tt` wrote took 498 s (8.3 CPU-minutes) for a 4.0 us frame with a 1 ns step. Its extracted pair (the cells.spice of that run) held 560 transistors, 538 wiring capacitors, 10 MIMs and 2 resistors.

The redrawn pair holds 298 transistors, 526 wiring capacitors, 10 MIMs and 2 resistors, from `signoff extract signoff/spemux_pair.toml spemux_pair`. The same frame at tt, now with the lead-in trimmed to HOLD at 0.613 us and the step capped at 10 ns, took 225 s (3.75 CPU-minutes) alone.

The step cap was chosen on the redrawn pair (before the bias block's redraw) by running the frame bench at slow with 1 ns and with 10 ns side by side, every row's frame of that corner. Every printed figure (each slot's level, settle error and time to 1 mV, the preset, history and power) was compared. A 20 ns cap moved one settle time by 0.25 ns, outside the 0.2 ns that the comparison allows, so 10 ns is kept. The feedthrough decks were compared the same way at fast, and every slot's move agreed within 0.0004 mV.

.. list-table::
   :header-rows: 1

   * - frame at slow
     - time points, 1 ns and 10 ns
     - largest change of a settle error
     - largest change of a settle time
     - change of power
   * - 2.5 MHz
     - 8343 and 5765
     - 0.0058 mV
     - 0.11 ns
     - 0.000006 mW
   * - 5 MHz
     - 6934 and 5710
     - 0.0099 mV
     - 0.10 ns
     - 0.000003 mW
   * - 5 MHz at 85 C
     - 6721 and 5511
     - 0.0041 mV
     - 0.18 ns
     - 0.000005 mW
   * - 2.5 MHz at 85 C
     - 8110 and 5571
     - 0.0070 mV
     - 0.18 ns
     - 0.000003 mW

Run alone on a core, the 2.5 MHz frame at slow took 275 s with the 1 ns cap and 225 s with the 10 ns cap.

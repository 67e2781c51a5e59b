CPU time of the benches
=======================

A CI run must finish within two hours on a machine of two cores, so the whole of `.ci/run` is held to 165 CPU-minutes, user plus system time with its children, as `/usr/bin/time -v` reports it, and the sixteen-channel configuration within that to 60. Before the sixteen-channel core the whole was held to 120. One ngspice thread runs a simulation.

Total
-----

The clean-clone run of `.ci/run` with the sixteen-channel core (a fresh clone of commit de8e5fe with an empty HOME and a copy of shared/ beside it, on 8 cores, nothing else running) took 174.2 CPU-minutes (10376 s user and 73 s system) and 36.4 minutes of wall time. All five configurations ended in SIGNOFF PASS and 69 script tests passed. That is 9.2 CPU-minutes over the 165 of the budget, and the overrun stands on the pending list. An earlier clean-clone run of commit c10cc64, whose benches are the same, shared its first ten minutes with the last runs of `make crossings` and took 193.3 CPU-minutes (11521 s user and 79 s system) and 41.9 minutes, so CPU time grows when other simulations share the machine. Two cores were not tried. At 174 CPU-minutes and the 1.07 ratio of wall time to half the CPU that the drawn core's two-core run gave, two cores should take about 93 minutes, within CI's two hours.

The sixteen-channel configuration ran alone in 51.2 CPU-minutes (section Sixteen channels), within its 60. The eight-channel configurations grew by the longer droop deck (2.4 CPU-minutes) and the sixteen-slot logic, flow and fault (about 1.1). The rest of the growth over the 104.3 CPU-minutes of the drawn core's run and the 51.2 measured alone, about 14 CPU-minutes, was not measured run by run in CI. Runs that slow one another are the likely cause, since the earlier run shows how much sharing the machine costs, and the three sixteen-channel frames hold about 1 GB each.

The clean-clone run on the drawn core alone (commit 89ed704) took 104.3 CPU-minutes (6217 s user and 42 s system) and 17.8 minutes, and the run before the core was drawn, on the redrawn pair, 91.2 CPU-minutes and 14.5 minutes.

Runs
----

Each figure below is the CPU time (user plus system) of one run of the drawn core, taken with `/usr/bin/time` around ngspice alone on the deck that the clean-clone run wrote, six such runs side by side on the otherwise idle 8 cores. The model and offset lines are the user time of `make model-run` and of `signoff sim signoff/spemux.toml offset --corner slow`, divided by their runs. The lines follow the Simulation cost table of the architecture.

.. list-table::
   :header-rows: 1

   * - run
     - count in CI
     - CPU of one run
     - CPU-minutes in CI
   * - frame, extracted core, 4.0 us at 2.5 MHz (tt, slow, fast, fast at 1.08 V, slow at 85 C)
     - 5
     - 225 s at tt
     - 18.8
   * - frame, extracted core, 2.5 us at 5 MHz (tt, slow, fast, slow at 85 C)
     - 4
     - 223 s at tt
     - 14.9
   * - feedthrough, three one-frame decks a corner, extracted core
     - 9
     - 219 s (the steady deck at tt)
     - 32.9
   * - droop, two extracted cores, 4.76 us, with the reads 3.2 us apart
     - 1
     - 386 s at fast (before the deck took 100 aF a node)
     - 6.4
   * - model bench, five pair runs side by side and the model in Icarus
     - 1, and again for the fault preset_ramp_size
     - 313 s a corner
     - 10.4
   * - transfer
     - 3
     - 71 s at tt
     - 3.5
   * - offset, 40 samples
     - 1
     - 212 s at slow
     - 3.5
   * - loop, noise and pair, each at three corners
     - 9
     - 5, 5 and 18 s at tt
     - 1.4
   * - logic and flow
     - 1 each
     - 61 s together
     - 1.0
   * - core bench, extracted core, 2.43 us at 2.5 MHz
     - 3
     - 129 s at tt
     - 6.5
   * - bias bench, extracted bias strip
     - 3
     - 3 s at tt
     - 0.2

The rest of the total is the other faults (each reruns a short bench or LVS), the builds, DRC, LVS and extraction of the pair, the bias strip and the core, and the script tests. The core holds 1508 transistors and 3580 wiring capacitors, against 1192 transistors and 2104 capacitors in four extracted pairs, yet a frame takes the same 225 s as on the pairs with schematic control blocks, because those blocks were already in the netlist as transistors.

The droop deck was compared at fast, on the first assembly of the core, with its step capped at 2 ns and at 10 ns. The 10 ns cap took 264 s against 346 s (two runs side by side outside CI), moved the four read levels by 0.02 mV at most and the droop by 0.002 mV, and is kept. The core bench stops 20 ns after slot 2 ends, 2.43 us in, where a first cut ran to 2.63 us.

Sixteen channels
----------------

The sixteen-channel configuration ran alone with `/usr/bin/time -v signoff run signoff/spemux16.toml -j 3` on 8 cores, before its logic and flow rows moved to signoff/spemux.toml: 3070 s (51.2 CPU-minutes, 3057 s user and 13 s system) and 17.2 minutes. Its extracted core holds 2979 transistors and 7521 wiring capacitors, 1.98 times the eight-channel core's transistors. Each figure below is the CPU time of one run, user plus system, from `/usr/bin/time -v` around `signoff sim` with one job, alone on a core while other runs used other cores.

.. list-table::
   :header-rows: 1

   * - run
     - count in CI
     - CPU of one run
     - CPU-minutes in CI
   * - frame16, extracted sixteen-channel core, 5.21 us at 2.5 MHz (tt, slow, fast)
     - 3
     - 807 s at tt
     - 40.4
   * - farend, extracted sixteen-channel core, three slots (tt at 5 MHz, slow at 85 C, fast at 1.08 V)
     - 3
     - 117 s at tt
     - 5.9
   * - loop16 (and its row at slow with bcs passives, signoff/spemux16_bcs.toml)
     - 4
     - 5 s
     - 0.3
   * - bias16, extracted strip of sixteen (three corners and ten mismatch samples)
     - 13
     - 8.4 s at tt
     - 1.8
   * - DRC, LVS, extraction and LEF of the sixteen-channel core and its strip
     - 1
     - 77 s
     - 1.3
   * - logic16 and flow16, in signoff/spemux.toml, and the fault frame_end_eight_slots
     - 1 each
     - 8, 52 and 8 s
     - 1.1
   * - droop over 3.2 us, added to the droop deck of the table above (4.76 us against 2.76 us)
     - 1
     - 386 s at fast, against 241 s before
     - 2.4 of the droop line's 6.4

A whole sixteen-slot frame costs 807 s against 225 s for eight slots on the eight-channel core, 3.6 times, from twice the devices and twice the slots. The design plan's estimate, 2 x (71 + 16 x 19) s, was 750 s. A corner of slow process with bcs passives in signoff/spemux16.toml would rerun the locked frame there too (13.5 CPU-minutes), so that phase-margin row stands in a configuration of its own.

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

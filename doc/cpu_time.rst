CPU time of the benches
=======================

Each bench below was run by `signoff run` in the clean-clone run of `.ci/run` on 8 cores, one ngspice thread a run. The times are the wall time of each run, from its command file to its last log, while signoff ran eight benches at a time and the feedthrough and model benches each ran their decks side by side, so up to fourteen simulations shared the eight cores. They are therefore about twice the CPU time of a run on an idle core. The frame, feedthrough, droop, pair and model benches simulate the extracted pair, the others the schematic.

.. list-table::
   :header-rows: 1

   * - bench
     - what one run simulates
     - time of one run
   * - frame
     - the whole core with the sequencer in d_cosim, 4.0 us at 2.5 MHz, 2.5 us at 5 MHz
     - 26 min at tt, slow and fast among the first eight jobs; 12 to 13 min for the four runs that started once those were done (5 MHz at slow and fast, slow at 85 C, fast at 1.08 V); 20 min at tt and 5 MHz
   * - feedthrough
     - three decks side by side, each one frame of the whole core, 3.6 us
     - 23 to 26 min a corner, for all three decks
   * - model
     - five transient runs of one extracted pair side by side, then the model in Icarus over 4096 frames
     - 7.8 min at tt
   * - droop
     - four pairs on their lines, each read cell with its own bias and flip delay, 2.6 us
     - 10.1 min at fast
   * - transfer
     - one cell on the loaded line at nine levels, 7.2 us, and three AC runs
     - 3.3 to 3.7 min
   * - offset
     - one cell, one mismatch sample, 0.76 us
     - 11 to 21 s a sample, 40 samples at the slow corner
   * - loop and noise
     - operating points, AC and noise runs of the read loop
     - under 0.5 min each
   * - pair
     - one extracted pair on the loaded line, two slots, 0.96 us
     - 0.8 min at each corner
   * - logic
     - the Icarus sequencer test and the bench around the model, at 2.5 and 5 MHz
     - about 6 s
   * - flow
     - synthesis, placement, clock tree, routing and two timing sessions of the sequencer, on two cores
     - 1.5 min

The whole of `.ci/run` took 44.5 minutes (2667 s): 39 minutes for the rows of signoff/spemux.toml, 3.6 minutes for its five planted faults, about 2 minutes for signoff/spemux_pair.toml with its DRC, LVS and fault, and 20 s for the script tests. That misses the 30 minutes that CI aims at. A second clean-clone run, after only documents had changed, gave the same figures and took 45.2 minutes (2711 s).

The cause is the size of the extracted pair. With the slot-ahead amplifier it holds 653 devices and 538 wiring capacitors, against about 300 devices before, because the amplifier's bias mirror, input pair, load and output stage are drawn as 2 um and 5 um fingers (224 in each amplifier), and Magic extracts every finger as a device. A frame of the whole core therefore costs about twice the CPU time it did. The feedthrough bench now runs its three frames side by side, which took its longest run from 18 to 20 minutes in one deck to the length of one frame, but the rows now need seventeen frames of the whole core (eight frame runs and nine feedthrough decks), about 260 CPU minutes in this run, so no schedule on eight cores gets under about 32 minutes. Fewer, wider fingers in the amplifier's mirror devices would cut the extracted netlist, but they change the drawn amplifier and its matching, so the item stands on the pending list.

The crossings run (`make crossings JOBS=7`, outside CI) took 66 minutes while a clean-clone run shared the machine, and one of its frames (fast_cold) ran out of its half hour and was run again alone.

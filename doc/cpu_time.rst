CPU time of the benches
=======================

Each bench was run with `signoff sim CONFIG BENCH --corner CORNER`, one ngspice thread a run. The times are the wall time from the start of the ngspice run to the end of its log, on an 8-core machine that was running two to four other single-threaded simulations at the same time, so they stand close to the CPU time of the run. The frame, feedthrough, droop, pair and model benches simulate the extracted pair, the others the schematic. The logic bench was timed with `time make -s logic`, and the flow time is from its own log.

.. list-table::
   :header-rows: 1

   * - bench
     - what one run simulates
     - time of one run
   * - frame
     - the whole core with the sequencer in d_cosim, 4.0 us
     - 6.9 min at tt with KLU, 7.6 min with the default solver (207 s on the schematic)
   * - feedthrough
     - three frames of the whole core in one transient, 10.0 us
     - 18 min at slow with KLU; the former 10.8 us run took 28 min at tt without it (510 s on the schematic)
   * - pair
     - one extracted pair on the loaded line, two slots, 0.96 us
     - 18 s at each corner
   * - transfer
     - one cell on the loaded line at nine levels, 7.2 us, and three AC runs
     - 40 s at tt
   * - droop
     - four pairs on their lines, 2.4 us
     - 140 s at fast in CI
   * - offset
     - one cell, one mismatch sample, 0.8 us
     - 4 s a sample, 40 samples at the slow corner
   * - loop
     - operating points and AC runs of the read loop at three held levels, the preset follower and the idle follower
     - 5 s at tt
   * - noise
     - operating points and noise runs at three held levels
     - 5 s at tt
   * - model
     - five transient runs of one extracted pair side by side, three that the fit uses (4.4, 5.5 and 2.7 us) and two that judge the model (4.5 and 3.0 us), then the model in Icarus over 4096 frames
     - 2.1 min at tt alone, about 7 CPU minutes, and about 3 s for the record
   * - logic
     - the Icarus sequencer test, 68 us of simulated time, and the bench around the model, 55 us
     - about 4 s for both
   * - flow
     - synthesis, placement, clock tree, routing and two timing sessions of the sequencer, on two cores
     - about 76 s

In the clean-clone run of `.ci/run` on 8 cores, with eight simulations at a time, the feedthrough runs took 20.3 to 20.5 minutes, the frame runs 7.5 to 8.7 minutes, the droop run 140 s and the transfer runs 38 to 59 s. The whole of `.ci/run` took 22.6 minutes, and 22.2 minutes in a second clean-clone run after the loop bench's operating point was mended, which gave the same figures. With the model, logic and flow benches and their two planted faults added, it took 24.5 minutes, of which 22 minutes were the core's rows and 1.6 minutes its three faults, and 22.9 minutes in a second clean-clone run that gave the same figures.

The extracted pair holds about 560 wiring capacitors, and the frame and feedthrough benches need about 2.5 times the CPU time per time point that the schematic did, with the same number of points. The feedthrough bench is the longest run of CI, so its first HOLD comes at 613 ns and the frames are 3.2 us apart, the shortest spacing the pins allow. Both step directions and every corner are kept.

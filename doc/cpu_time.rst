CPU time of the benches
=======================

Each bench was run once at the typical corner with `signoff sim signoff/spemux.toml BENCH --corner tt`, one ngspice thread a run, on the schematic. The times are the wall time from the start of the ngspice run to the end of its log, on an 8-core machine that was running other single-threaded simulations at the same time, so they stand close to the CPU time of the run. The logic bench was timed with `time make -s logic`.

.. list-table::
   :header-rows: 1

   * - bench
     - what one run simulates
     - time of one run at tt
   * - frame
     - the whole core with the sequencer in d_cosim, 4.0 us
     - 207 s
   * - feedthrough
     - three frames of the whole core in one transient, 10.8 us
     - 510 s
   * - transfer
     - one cell on the loaded line at nine levels, 7.2 us, and three AC runs
     - 33 s
   * - droop
     - two pairs on their lines, 2.4 us
     - 20 s
   * - offset
     - one cell, one mismatch sample, 0.8 us
     - 4 s a sample, 40 samples at the slow corner
   * - loop
     - operating points and two AC runs at each of three held levels
     - 6 s
   * - noise
     - operating points and noise runs at three held levels
     - 5 s
   * - logic
     - the Icarus sequencer test, 68 us of simulated time
     - under 1 s

Design notes
============

Each note records a failure met while the design was built, its cause and the fix. Figures are from schematic runs of the benches named, unless a note says extracted.

Circuits
--------

Summing plate above VDD in the read phase
   At ff, 85 C and 1.08 V, the frame bench showed 7.4 mV of error on every cell that held 0.15 V and was flipped onto a line left at 0.95 V, against 3.2 mV on the first cell, whose line was near VCM. The summing plate rose to 1.29 V when D closed, and S2's PMOS conducted to VCM until the line had slewed. Each slot now begins with C and B closed, so the follower takes the line to VCM before the capacitor is flipped (spemux_flipdelay delays flip behind read). The same run then gave 4.6 mV with a 20 ns preset and 2.9 mV with the 40 ns preset that the design keeps.

Channel memory from a short preset
   A 20 ns preset raised the error at typical from 1.7 to 3.8 mV on the 0.15 V cells and the droop bench read 2.5 mV. The follower was still settling from the previous line level when B opened, so the charge left on the inverting input depended on the previous channel. A 40 ns preset removed it (frame bench at typical: 1.63 mV on slot 0 and 1.65 mV on slot 2).

Channel memory through C and B
   Before the preset existed, the first level of the transfer bench read 1.1 mV off when the line's previous level was 0.55 V away. C closed while B was still closed, so the old line level reached the inverting input while B opened. C now waits for B to open (read gate in spemux_cell), and the error at typical fell from 0.67 to 0.065 mV.

Switch fingers
   With two fingers of 5 um, the 10 um transmission gate read 1.10 kOhm at 0.55 V in the slow corner against 0.88 kOhm with one finger, because narrow fingers have a higher threshold. The switches use one finger, and the layout must keep it.

Wide single-finger devices
   A 200 um PMOS drawn as one finger showed a gate voltage of 0.69 V against 0.39 V with 20 fingers. The amplifier keeps its fingers between 5 and 10 um, and its mirror devices at 8 um.

Low crossover when hot
   The first amplifier crossed over at only 10.3 MHz at ss, 1.08 V, 85 C with wcs capacitors, below the 12 MHz of the settling budget. The input pair was doubled to 8 um (120 uS at 27 C) and the nulling resistor raised to 5.2 kOhm to restore the margin.

Held noise with one fixed current
   With every amplifier at 5 uA, a 0.7 pF Miller capacitor and a 5.2 kOhm nulling resistor, the noise bench gave 216, 198 and 249 uV at tt, slow and fast against the stretch row's 150 uV. The read loop's noise is set by the compensation capacitance with an excess factor near 2 from the weak-inversion mirror load, and the resistor added 68 uV. A strong-inversion load would cut the excess factor but costs the offset yield (the first stage's output would sit 0.2 to 0.4 V from the output device's gate). The fix is slot-ahead bias (next note), which pays for a larger Miller capacitor at a full current that only two cells draw at a time. Three attempts were made on the schematic, with the loop and noise benches at each corner (figures tt, slow, fast):

   1. Miller capacitor 2.5 pF, 76 uA tail, input pair 60 um by 0.5 um, rppd 4 um: 137, 141 and 154 uV. The wide pair's gate lowered the feedback factor to 0.851 at fast, and the slow margin fell to 62.8 degrees.
   2. Miller capacitor 3.0 pF, input pair 40 um by 0.35 um, rppd 3.5 um: 130, 131 and 146 uV, crossover 35 MHz at tt. An RC filter between the amplifier's bias diode and its tail and sink took only 1.8 uV off at fast, and a 12 um switch A lowered the feedback factor to 0.837, so neither was kept. A 3.5 pF capacitor gave 141 uV at fast but only a 30 MHz crossover.
   3. Miller capacitor 3.3 pF, 84 uA tail, 164 uA sink, bias fingers 2 um long, rppd 3.2 um (0.89 kOhm): 127, 130 and 143 uV, the design that is kept. The stretch row is met at every corner, and the aim of 130 uV at tt and slow. At fast the output stage (49 uV), the read switches (about 30 uV) and kT/C (79 uV) leave about 100 uV for the part that falls with the Miller capacitor, so 130 uV there would need about 5 pF and about 1.4 mW.

Slot-ahead bias
   Each cell now runs at full current (15.9 uA into the amplifier's diode at tt, about 265 uA of amplifier supply) from one slot before its own to the end of its slot, and idles at 0.66 uA (about 15 uA of supply) otherwise, so at most two cells draw full current. spemux_bias gives each output one always-on mirror finger and twelve more behind a PMOS switch between the mirror and the shared cascode, which keeps the switch's edges off the cell's bias node. The flip delay's sink is one finger of the cell's diode, so the preset shortened with the full current from 43 ns to 23 ns at typical without a change to its ramp. The idle follower keeps 73 to 77 degrees of margin at the idle current and 98 to 103 degrees at full current (loop bench, schematic).

Boost edges on the shared mirror gate
   When one output's boost switch closed, its twelve full fingers took channel charge from the mirror gate that all eight outputs share. In a check deck of the bias block loaded by each cell's diode, the other cells' currents moved by 15 % (full) and 36 % (idle) at typical and took about 150 ns to return within 1 %, longer than the slot ahead in which a cell's bias must settle at 10 MS/s. Shorter cascodes cut the kick to about 6 % but still left 140 ns. Each output now carries two mirror-sized fingers with source and drain on boost and gate on the mirror gate, which put back the opposite charge on every edge. The neighbours then recover within 5 to 10 ns at all five crossings of the check (tt, slow, fast, ss at 85 C, ff at -20 C). Loaded by the amplifier's whole gate, a cell's own bias node still takes 80 to 105 ns to reach 1 % after its boost rises, of which an ideal current step would take 87 to 104 ns, so the rest is the node's own gate capacitance.

Fewer, wider fingers
   The extracted pair held 560 transistors, because every drawn finger is a device and each amplifier was drawn as 224 fingers, 132 of them 2 um by 2 um mirror units. The amplifier is now drawn in 97 fingers: diode, tail and sink as 2, 12 and 24 fingers of 8 um by 2 um in two rows that share one centre, the load and the output stage in fingers of 9.3 and 10 um, and the input pair unchanged. The pair holds 298 transistors. The flip delay's sink became one 8 um finger of the diode and its ramp MIM grew from 7.5 to 15 um square, so the preset stays within 21 to 28 ns. The bias block is drawn in 4 um fingers, 120 in all against 245. The clean-clone CI runs before and after the redraw gave, on the schematic cell benches: phase margin 72.7 and 73.3 deg at typical, held noise 127.3 and 129.3 uV at typical and 142.7 and 143.7 uV at fast, transfer 0.057 and 0.075 mV at slow and 0.147 and 0.141 mV at fast, offset yield 40 of 40 both. On the extracted pairs they gave droop 0.070 and 0.071 mV at fast, settling 0.035 and 0.007 mV at typical, and power 0.528 and 0.614 mW, the last from the larger tail and sink. The model bench at typical gave agreement 0.222 and 0.209 mV, crosstalk 0.184 and 0.184 mV/V, SFDR 74.5 and 74.4 dB and preset 23.7 and 22.1 ns. The slow corner's held noise rose from 129.7 to 135.9 uV, still within the stretch row.

Preset shorter at the fast corner
   With the 8 um sink and the 15 um ramp MIM, the frame bench in the clean-clone CI run gave a preset of 21.8 ns at typical, 26.4 ns at slow, 19.2 ns at fast and 17.2 ns at ff, 85 C and 1.08 V on the extracted pairs, against 23.7, 28.2 and 21.2 ns before (model run of the slot-ahead design). Every corner moved down by 6 to 9 %, and the spread between slow and fast grew from 1.33 to 1.37 times, so no ramp MIM puts both ends within the 21 to 28 ns that the plan gives. The history rows, which a short preset would fail first, read 0.07 mV at fast and 0.11 mV at ff with 1.08 V against 1 mV, and the model_preset row holds at typical. A larger MIM would lengthen the slow corner's preset past 28 ns and take back the time that the 10 MS/s row at the hot slow crossing gained, so the MIM stays at 15 um and the fast end is listed as open. On the drawn core the extracted flip delays add their ramp wiring, and the clean-clone CI run read 22.3 to 22.7 ns at typical, 27.3 to 27.7 ns at slow, 19.7 to 20.1 ns at fast and 17.7 to 18.0 ns at ff with 1.08 V. The fast end is still short and the slow end within 0.3 ns of 28 ns.

10 MS/s at the hot slow crossing
   At ss, 85 C and 1.08 V with CLK at 5 MHz, the frame on the extracted pairs of the slot-ahead design read 1.35 mV 75 ns into its worst slot, which reached 1 mV only at 79 ns. The first attempt re-centred the amplifier's mirror upward while it was redrawn, from 8:42:82 to 2:12:24 fingers (tail 96 uA and sink 192 uA at full current), so the first stage slews and crosses over faster at the same compensation. The clean-clone CI run gives 0.63 mV at 75 ns (own stretch row settling_10msps_slow_hot) and reaches 1 mV at 61.7 ns, and the frame's power at typical rose from 0.528 to 0.614 mW. In a schematic frame at that crossing the line reached VCM about 13 ns after the read edge and waited for the rest of the 24.7 ns preset, so a shorter preset is the next means if more speed is needed.

Open-loop gain below the 70 dB target
   The amplifier gives 46 to 55 dB across the output range and corners, because the kit's NMOS has an intrinsic gain of about 35 to 45 and the output sink cannot be cascoded within the 0.15 V swing. The transfer bench still meets its row with margin (0.15 mV at worst against 1.5 mV), since the error is mostly a gain error that the best-fit line removes.

Tracking lag of S1
   S1 was sized for 0.55 V, but its resistance peaks near 0.65 V. It is now a 7 um NMOS and a 14 um PMOS, 1.8 kOhm at its worst level at slow. The transfer bench prints the tracking lag of each level from S1's resistance, the source and the hold capacitor: 14.1 to 16.1 ns at slow, a spread of 2.0 ns against the 1 ns that the error budget allowed (0.2 mV between channels at 0.1 V/us). A gate held to 2 kOhm cannot get much below 1.6 ns there, because S1 is nearly off at mid-range at 1.08 V and -20 C. The spread is 0.88 ns at tt and 0.62 ns at fast.

Benches
-------

Batch mode runs the transient twice
   A deck with a .tran line and a control block that says run simulated twice, because batch mode runs the netlist's analyses again after the control block. The frame and feedthrough decks end their control blocks with quit.

Reruns inside one deck
   Running the feedthrough frames one after another with alterparam and reset in one ngspice session moved every settled output by about 20 mV in the second and third runs. The three frames were then read in one transient of 10 us, which became the longest run of CI (18 to 20 minutes). The bench is now a command bench that writes one deck a frame (steady taps, steps apart, steps swapped) and runs the three side by side, each from reset with the same timing up to the step, so the steady frame is an exact reference.

Floating line in the transfer bench's AC runs
   With flip now coming from the flip delay, the transfer bench's operating point failed at the slow corner while the line floated through its 1 TOhm tie. The AC runs of the open-loop gain now put 1 GOhm on the line, and the transient keeps 1 TOhm. The deck prints ERROR if the operating point is not in track.

Runs killed by the half-hour limit
   The first clean-clone run of the slot-ahead design shared the machine with the crossings run, and signoff stopped every frame and feedthrough run after 30 minutes, so the rows were not measured. The extracted pair now holds 653 devices, about twice as many as before, and a frame of the whole core with fourteen simulations on eight cores took 26 minutes. The frame, feedthrough and model benches now allow an hour a run (minutes = 60), and the clean-clone run was made again with nothing else on the machine.

DC path of the loop and noise benches
   Through 1 TOhm, the gate current of the input pair railed the amplifier. Through 100 MOhm, the subthreshold leakage of the open switch B at the fast corner (110 to 140 pA) moved the line by 11 mV. The benches use 10 MOhm, which is still a thousand times the hold capacitor's reactance at crossover, and fail when the DC output is more than 10 mV from its held level.

Floating line in the operating point
   At the slow corner, a floating line made the operating point fail, and ngspice fell back to a transient operating point. The cell benches start with read high and flip low, so the follower holds the line at VCM through C.

Noise readout
   ngspice gave wrong per-device noise totals for the OSDI devices, and setplot noise2 always picked the first level's plot. The noise deck reads the named noise components and the plot that is current after each run.

Small figures
   signoff's unit guard reads a figure far below its limit as a missing prefix. The frame, transfer and droop benches name such figures in as_printed, after their units were checked.

Offset samples stopped at the flip
   After the bias block gained its dummy fingers, every mismatch draw of the offset bench changed, and sample 14 at slow stopped with a time step too small at VCM at 576 ns, where the cell flips. A 1 ns cap on the step let that sample run, but sample 22 then stopped at the same point. `.option cshunt=1e-17`, 10 aF on every node, lets all 40 samples run, and it moved the other samples' offsets by 0.021 mV at most.

Boost windows of the sixteen-output bias bench
   With each of the sixteen outputs boosted alone for 200 ns, the extracted strip read 0.278 % of full-current spread at typical, against 0.070 % with 400 ns. The first boost of each half has no opposite edge of a boost ending in the same half, so its current settles with a time constant of about 140 ns. bench/bias16.sp keeps 400 ns a boost, as bench/bias.sp does (0.197, 0.140 and 0.018 % at 250, 300 and 600 ns).

Far-end history across two positions of a pair
   The first far-end deck compared cells 14 and 13, both at 0.95 V, one read first and one after a line at 0.15 V. It read 0.54 mV of history at typical with 1.08 V, because cell 14 is read first in its pair and cell 13 second, and the two positions differ by their pair's crosstalk and pedestal. The deck now holds 0.15 V on cells 15 and 13, both read second in their pairs, one after the 0.95 V that cell 14 left and one after a line at 0.15 V. The same run then read 0.164 mV, and 0.290 mV at ff, 85 C and 1.08 V.

Far-end deck stopping at a flip
   At typical with 1.08 V the far-end deck stopped with "timestep too small" on the line 19 ns into slot 2, at the flip. It now gives every node 10 aF (`.option cshunt=1e-17`), as the offset bench does, and all its runs complete.

Droop deck stopping at ff, -20 C and 1.32 V
   Once the droop deck also read cells 6 and 0 for the 3.2 us hold, its run at the crossing of fast process, -20 C and 1.32 V stopped with "timestep too small" at VCM, at the flip of cell 6 onto the line that cell 4 left at 0.95 V. With 10 aF on every node the run stopped at the flip of cell 0 instead. With 100 aF (`.option cshunt=1e-16`) it ran to its end, and so did a trial with 10 aF and a 2 ns step cap, which costs more CPU. The deck keeps 100 aF.

Instances inside a skipped .if branch
   The loop bench first chose the eight- or sixteen-channel line and cell bias with `.if` on a deck parameter. ngspice still resolved the subcircuit named on the skipped branch, so the eight-channel deck stopped on the undefined spemux_cell_bias16. Each deck (loop.sp, noise.sp, loop16.sp) now places its own cell bias and line, and the shared parts stay in bench/spemux_read_loop.inc and bench/spemux_loop.inc.

Logic
-----

Unknown test in Icarus
   Icarus 13 returns 1 for $isunknown of a concatenation even when every bit is known, which gave 194 false unknowns. The testbench tests the reduction XOR of the outputs for x instead.

vlnggen library name
   ngspice vlnggen names its library only after a .v argument, writes a bare .so for .sv sources, and exits 0 even when Verilator fails. The Makefile checks that the library exists and renames it. vlnggen also takes --top-module as its own option, so that option is not passed.

Time unit
   Icarus warned that the RTL had no time unit, and Verilator needs one in every file or in none. Both RTL files carry a timescale.

Clock-gating checks that OpenSTA does not infer
   The gated CLK of the read enables reaches output ports rather than a register, so OpenSTA infers no clock-gating check on the eight read gates. flow/timing.tcl finds each gate where CLK meets an enable, reads from the Liberty function which CLK level opens it, and adds setup and hold checks with multicycle paths. It stops if a read port is not covered. On a copy with the read2_wrong_flop fault the gating setup slack reads -0.70 ns at slow and -0.41 ns at fast.

Return of sample and busy at the end of a frame
   The clear path from the CLK edge that ends slot 7 through held to sample and busy misses the 2 ns budget of the other outputs by about 0.32 ns at the slow library. It is bounded by 5 ns instead, because the return to track is followed by at least 400 ns of tracking before the next HOLD.

Accuracy check of the logic bench at 5 MHz
   The logic bench checks that its tolerance, derived from the model's fitted parameters, stays under a tenth of the channel spacing. With the fit of the first drawn pair taken at 2.5 MHz it failed at 5 MHz (7.69 mV against 5.71 mV), because that design left several millivolts of settling in a 100 ns slot. With the fit of the slot-ahead design the tolerance is 3.19 mV at both clock rates, and the check gates at both.

Two d_cosim instances in one deck
   The sixteen-slot sequencer drives 35 outputs, and ngspice's Verilator shim reads bits 32 and up of one port wrongly, so the reads and the boosts come from two instances. Two instances of one library, or of two libraries, stopped ngspice with signal 11 after "Duplicate value 1 in cm_irreversible()". Each model now has its own `irreversible` place (1 for the reads and 2 for the boosts). The boost instance then gave the read outputs, because both libraries export the same Verilator symbols and the second bound to the first. The Makefile links each sixteen-slot library again with `-Wl,-Bsymbolic`, and a deck of the logic alone shows every read and boost on its own edge.

Read enables built in a loop
   Building the read enables with a loop, bit by bit or through a function, made adjacent reads overlap for zero time in Icarus and changed the eight-slot check counts. The sequencer uses one explicit concatenation for each slot count, so the eight-slot simulation is the same as before.

Channels too close in the sixteen-channel logic bench
   The logic bench gives every channel its own input triangle so that the bench can tell which channel an ADC conversion read. With the eight-channel triangles of 25 mV, sixteen channels would have left two channels 0 mV apart. At sixteen slots the triangles are 5 mV over 250 ns (the same 0.08 V/us slope), and the closest channels are 42.7 mV apart against a 3.22 mV tolerance.

Layout
------

Via4 too close to the Miller capacitor
   Magic reported MIM.i where the amplifier's first via stack to the Miller capacitor's bottom plate sat in the 0.6 um Metal5 margin round the MIM. Via4 must stay 0.81 um from the MIM, so the bottom plate is now reached through a Metal5 tab on its left side, where the stack lands on the output wire.

Outline read in the wrong unit
   The outline of the amplifier came out 12 mm wide, because Magic read the FIXED_BBOX property in microns while the session's units were microns. Each block now sets its outline while the units are internal (5 nm).

EXTBlock missing over the nulling resistor
   Magic writes the rppd body on PolyRes (128/0) and only its heads on GatPoly, and it writes no EXTBlock. A first fix that grew only the GatPoly shapes left the body uncovered. scripts/add_extblock.py now covers both, and `make layout` runs it on the pair's GDS.

Coupling between the two summing nets
   The first capacitor row gave 10.2 fF from sum0 to sum1, because each TopMetal1 summing bus came within 1.7 um of the other cell's top plates, and keeping each bus to the outer half of its band only brought it to 8.2 fF. The row is now redrawn. Each unit's top plate is contacted by a 2 um TopMetal1 strip down its middle (the generator's ccov option) in place of a full cover, so the two cells' strips stand 12.7 um apart, and each cell's bus keeps to its own side of the row with a 6 um gap to the units. A 0.5 um Metal2 strip tied to VSS runs along each tile edge beside the summing risers. The extraction of the pair now holds no capacitor between the two summing nets and none from either IN to a summing net, and 0.11 fF from each summing net to the partner's signal plate (1.28 fF before). Magic computes no coupling beyond 8 um, and the nearest features of the two summing nets are 8.2 um apart. The same row with narrower gaps extracted 0.38, 0.30 and 0.26 fF at 2.6, 4 and 5 um, so the coupling is about 0.2 fF, inside the 1 fF budget. Each summing net carries about 15 fF to VSS, twice as much as before, of which about 5.5 fF is the uncovered MIM plate that Magic counts against the substrate.

Coupling between neighbouring pairs
   Two tiles placed side by side at the 120 um pitch, extracted once outside CI with a throw-away script, gave 0.22 fF between the summing net of one pair's cell 1 and the next pair's cell 0 (0.65 fF before the edge shield), and the kit's DRC found nothing. The Miller capacitors of neighbouring tiles face each other 0.8 um apart, 3.1 fF between the amplifier outputs and 2.7 fF between the compensation nodes. Only the amplifier that reads drives these, and neither reaches a held summing net.

Miller capacitor clipped by the generator
   magic::gencell of cap_cmim silently clipped a side of 46.8 um to 30 um. The amplifier block calls the kit's own sg13g2::cap_cmim_draw instead, which the kit's DRC and LVS accept at 46.8 um.

Metal2 notch that Magic reports
   Magic reported one M2.e spacing where the amplifier's output wire passed 0.23 um from the last drain strip, which the kit's deck passed. The two shapes are one connected net, and the kit's deck applies that rule only between separate wires (a notch falls under the 0.21 um rule), which a small test layout confirmed. The output wire now stands 0.28 um clear of the strip, and Magic reports no rule.

Stale blocks read back by Magic
   A rerun in a folder where an older top-cell .mag had been saved made Magic load that file, and the generated devices came out empty. `make layout` runs Magic in an emptied build/layout and writes only GDS.

Metal2 risers too close
   The first assembly ran 0.4 um risers from the switch block's vcm and sample stubs, which stand 0.6 um apart, and Magic reported M2.b. The risers of the pair are 0.3 um wide.

Droop through the neighbour's summing net
   On the first drawn pair the droop bench read 0.49 mV at the fast corner against 0.13 mV on the schematic. When S1 and S2 open, their charge drops both plates of a cell holding 0.15 V by about 170 mV, so the signal plate falls to about -0.02 V. S1's NMOS then conducts below threshold and the plates drift back up by about 160 mV over the next 1.7 us, while the held difference barely moves. Each summing net saw 8.2 fF of the other cell's summing net, so the neighbour's drift moved a cell that is read late by about 0.5 mV against one read early. Spacing the capacitor units 4 um apart only cut that coupling to 6.2 fF in a trial extraction, since most of it came from the summing buses. The redrawn row (see the note on coupling between the two summing nets) and the narrower NMOS of S1 remove the path.

pSD missing from the nulling resistor in a second GDS
   The first assembly of the core wrote the GDS of the pair, the bias strip and the core from one Magic session, and LVS of the core found no rppd. Magic gave the kit's rppd cell its pSD only in the first GDS of the session, and the core's GDS, written third, had none. The core's script now writes only the core's GDS, and `make layout` copies the pair and the bias strip out of it with scripts/gds_cell.py, so every configuration judges the same drawn cells.

Input wiring that grew along the row
   The first assembly of the core ran each input on its own Metal3 track from the west edge to its cell, so the tracks ran 65 to 440 um and lay side by side. The extraction gave the inputs 22 to 74 fF, up to 51 fF of it to neighbouring inputs that move the other way in the frame bench. The frame at typical (clean-clone CI run) read slot errors that grew along the row, 4.69 to 5.00 mV for the cells at 0.15 V, and the history row rose from 0.046 to 0.304 mV. Every track now runs the whole row between two vss shields, so each input carries the same 163 fF and 0.6 fF to the other inputs, whichever cell it feeds. The common tracking lag grows by about 1.6 ns with the 10 kOhm source.

Planted faults that lost their context
   The core script now draws any number of tiles, and the sequencer any number of slots, so lines such as `{$cell < 8}` became `{$cell < $cells}`. The layout fault read_logic_swapped_pins then applied only with fuzz, and the two logic faults boost4_wrong_flop and read2_wrong_flop not at all. The three patches were written again against the new lines with the same change, and each applies exactly.

Model
-----

The figures in these notes come from trial runs of the model bench's decks on the extracted pair at typical, made while the bench was written with the timings each note names. CI runs only the bench as it stands.

Droop from a second read of the same cell
   The first fit run read both cells of its last frame a second time, 1.6 us after their first reads, and took the droop from the difference. The second read of a cell at 0.95 V came out 1.7 mV lower than the first, and one at 0.15 V 0.6 mV higher, because A and D inject charge onto the floating plates when a read ends. The fit run now reads the mid-range frame twice as two frames, once 500 ns and once 2.1 us into the hold, and the droop is the difference of the two first reads.

Crosstalk between the two cells of a pair
   A model with one pedestal curve could not follow both cells of the pair. With its partner at 0.15, 0.55 and 0.95 V, the cell read first gave 2.4, 1.8 and 0.8 mV of error at 0.55 V The partner's plates drop by a level-dependent amount when its S1 opens, and that reaches the cell through the 8.2 fF between the two summing nets (see the layout note on droop). The cell read second also moved, by up to 0.5 mV, through the partner's D opening at the end of its read. The model now adds a crosstalk curve for each position in the pair, fitted at the same five levels as the pedestal. The cell read first carries about 1.7 mV per volt of its partner's level, and its SFDR in the model's long record is 55 dB, set by the partner's tone.

One time constant for a tail of two
   The first fit took the settling time constant from the last 5 mV of each slot's tail, which gave 24.5 ns. The tail ends in a slow part of about 1 mV, so that time constant applied to the whole step left 0.9 mV at the end of the slot, and the agreement read 0.97 mV. The time constant is now the one with which the model's slew-then-settle law reaches 1 mV at the same time as the transistors in each slot of the fit run (median 7.4 ns at typical), and the slews are measured between 20 and 80 % of the largest step of each phase and direction.

Crosstalk that changes with hold time
   Fitted 100 ns into the hold and judged 500 ns into it, the model was 0.4 mV off on the cell read first whose partner held 0.15 V. The partner's plates drift back over some 300 ns after the sampling edge, so that cell read 2.44, 2.15 and 2.09 mV of error 100, 500 and 900 ns into the hold. The fit run now reads its slots 500 ns into the hold and the judged run 900 ns into it, and the model keeps a constant crosstalk. Slots of a real frame start 0.8 to 2.6 us into the hold.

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
   A 200 um PMOS drawn as one finger showed a gate voltage of 0.69 V against 0.39 V with 20 fingers. The amplifier keeps its fingers at 5 um or less.

Low crossover when hot
   The first amplifier crossed over at only 10.3 MHz at ss, 1.08 V, 85 C with wcs capacitors, below the 12 MHz of the settling budget. The input pair was doubled to 8 um (120 uS at 27 C) and the nulling resistor raised to 5.2 kOhm to restore the margin.

Open-loop gain below the 70 dB target
   The amplifier gives 45 to 58 dB across the output range and corners, because the kit's NMOS has an intrinsic gain of about 35 to 45 even at 4 um, and the output sink cannot be cascoded within the 0.15 V swing. The transfer bench still meets its row with margin (0.08 mV against 1.5 mV at typical), since the error is mostly a gain error that the best-fit line removes. A cascoded input stage is the next step if the model's agreement needs more gain.

Held noise above the stretch target
   The noise bench gives 198 to 249 uV against 150 uV. Matching the mirror load's gate voltage to the output device keeps the load in weak inversion, so its transconductance is close to the input pair's and its noise nearly doubles the input-referred noise. The nulling resistor adds 68 uV. This is still open.

Benches
-------

Batch mode runs the transient twice
   A deck with a .tran line and a control block that says run simulated twice, because batch mode runs the netlist's analyses again after the control block. The frame and feedthrough decks end their control blocks with quit.

Reruns inside one deck
   Running the feedthrough frames one after another with alterparam and reset in one ngspice session moved every settled output by about 20 mV in the second and third runs, while separate runs of the same frames differed by only 0.4 mV. The feedthrough bench now reads three frames in one transient, the first with steady taps.

DC path of the loop and noise benches
   Through 1 TOhm, the gate current of the input pair railed the amplifier. Through 100 MOhm, the subthreshold leakage of the open switch B at the fast corner (110 to 140 pA) moved the line by 11 mV. The benches use 10 MOhm, which is still a thousand times the hold capacitor's reactance at crossover, and fail when the DC output is more than 10 mV from its held level.

Floating line in the operating point
   At the slow corner, a floating line made the operating point fail, and ngspice fell back to a transient operating point. The cell benches start with read high and flip low, so the follower holds the line at VCM through C.

Noise readout
   ngspice gave wrong per-device noise totals for the OSDI devices, and setplot noise2 always picked the first level's plot. The noise deck reads the named noise components and the plot that is current after each run.

Small figures
   signoff's unit guard reads a figure far below its limit as a missing prefix. The frame, transfer and droop benches name such figures in as_printed, after their units were checked.

Logic
-----

Unknown test in Icarus
   Icarus 13 returns 1 for $isunknown of a concatenation even when every bit is known, which gave 194 false unknowns. The testbench tests the reduction XOR of the outputs for x instead.

vlnggen library name
   ngspice vlnggen names its library only after a .v argument, writes a bare .so for .sv sources, and exits 0 even when Verilator fails. The Makefile checks that the library exists and renames it. vlnggen also takes --top-module as its own option, so that option is not passed.

Time unit
   Icarus warned that the RTL had no time unit, and Verilator needs one in every file or in none. Both RTL files carry a timescale.

Layout
------

Via4 too close to the Miller capacitor
   Magic reported MIM.i where the amplifier's first via stack to the Miller capacitor's bottom plate sat in the 0.6 um Metal5 margin round the MIM. Via4 must stay 0.81 um from the MIM, so the bottom plate is now reached through a Metal5 tab on its left side, where the stack lands on the output wire.

Outline read in the wrong unit
   The outline of the amplifier came out 12 mm wide, because Magic read the FIXED_BBOX property in microns while the session's units were microns. Each block now sets its outline while the units are internal (5 nm).

EXTBlock missing over the nulling resistor
   Magic writes the rppd body on PolyRes (128/0) and only its heads on GatPoly, and it writes no EXTBlock. A first fix that grew only the GatPoly shapes left the body uncovered. scripts/add_extblock.py now covers both, and `make layout` runs it on the pair's GDS.

Coupling between the two summing nets
   The first capacitor row gave 10.2 fF from sum0 to sum1, because each TopMetal1 summing bus came within 1.7 um of the other cell's top plates. Each bus now keeps to the outer half of its band, which gives 8.2 fF. The rest is between neighbouring top plates 2.2 um apart, which the pair's 120 um width leaves no room to widen.

Stale blocks read back by Magic
   A rerun in a folder where an older top-cell .mag had been saved made Magic load that file, and the generated devices came out empty. `make layout` runs Magic in an emptied build/layout and writes only GDS.

Metal2 risers too close
   The first assembly ran 0.4 um risers from the switch block's vcm and sample stubs, which stand 0.6 um apart, and Magic reported M2.b. The risers of the pair are 0.3 um wide.

Droop through the neighbour's summing net
   On the extracted pair the droop bench reads 0.49 mV at the fast corner against 0.13 mV on the schematic. When S1 and S2 open, their charge drops both plates of a cell holding 0.15 V by about 170 mV, so the signal plate falls to about -0.02 V. S1's NMOS then conducts below threshold and the pair of plates drifts back up by about 160 mV over the next 1.7 us, while the held difference barely moves. Each summing net sees 8.2 fF of the other cell's summing net, so the neighbour's drift moves a cell that is read late by about 0.5 mV against one read early. Spacing the capacitor units 4 um apart instead of 1.8 um cut that coupling only to 6.2 fF in a trial extraction of the row, since most of it comes from the summing buses, and would have widened the tile beyond the amplifiers, so the row was kept. The droop row is still met at every corner and crossing (0.41 mV at the worst crossing).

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

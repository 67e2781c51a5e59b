Design review
=============

The plan was reviewed twice before and during the first cut, and the first cut once more before the pair was drawn. The reviewers had only the requirements and the plan, worked concrete cases through it, and reported faults that they could show. The table keeps each failing case, how severe it is, the fix that went into the design, and the test or run that shows the fix. Where that test is not built yet, the row says so and the item stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - If sample is taken as armed and not HOLD, a 200 ns HOLD pulse returns the cells to track before any clock edge sees it, and a 500 ns pulse samples twice.
     - high
     - The held flop is clocked by HOLD itself and drives sample. It is cleared only by RESET or at the end of the frame, and the synchroniser samples held.
     - Icarus sequencer test (HOLD pulses of 50 ns, 300 ns and three periods). The frame bench runs with a 50 ns HOLD pulse.
   * - R2
     - RESET in slot 3 with HOLD still high either leaves the cells in hold or lets the stale HOLD level start a second readout.
     - medium
     - RESET clears held, and a frame starts only from held, so a stale level starts nothing.
     - Icarus sequencer test: RESET mid-frame with HOLD high, then HOLD low and a new edge.
   * - R3
     - In the read configuration the summing node reaches DC only through off switches, so the operating point of the loop and noise benches sits at a rail.
     - high
     - The loop bench closes the DC loop through a large resistor and a source at the held level, and breaks the loop at the inverting input by Tian's method. The noise bench is biased the same way. R15 changes the resistor.
     - loop bench, which prints the output level and output-stage current beside each margin.
   * - R4
     - A 0.3 um read switch of ten squares is several kOhm at 0.55 V in the slow corner. Inside the loop with 2.3 pF it costs about 35 degrees of margin.
     - high
     - C is sized for 1 kOhm or less, A and D for 2 kOhm or less, at 0.55 V in the slow corner. The idle junctions of C and D count in the 0.4 pF line allowance.
     - loop bench at the slow corner, held level 0.55 V included.
   * - R5
     - At 85 C the fixed bias gives less transconductance, so a single-pole budget at the slow corner underestimates settling.
     - medium
     - The budget is made at 85 C with wcs capacitors: 16 uA tail and 0.7 pF compensation. The input pair was built for 120 uS at 27 C, above the plan's 73 uS, to keep the loop crossover above 12 MHz at 85 C.
     - frame bench at every corner, and the crossings run (see R17).
   * - R6
     - At 0.95 V out and 1.08 V the output PMOS has 0.13 V across it and leaves saturation if sized as a mirror multiple.
     - medium
     - The output PMOS is sized near weak inversion (W/L about 400).
     - transfer bench, which prints the open-loop gain at 0.95 V.
   * - R7
     - Reading one cell twice to measure droop injects charge through A between the reads.
     - medium
     - Two identical cells are sampled on one edge and each is read once, one in the first slot and one after 1.6 us.
     - droop bench.
   * - R8
     - A level-dependent switch resistance skews the sampling instant between channels, so a moving input reads over 10 mV off.
     - medium
     - S1 and S2 are sized for 1 kOhm or less at 0.55 V in the slow corner. The frame inputs move at 0.1 V/us through the sampling edge.
     - frame bench at every corner (row function).
   * - R9
     - Held noise at ff and 85 C comes to 157 uV against 150 uV.
     - low
     - Noise is budgeted at 85 C with kT/C over the feedback factor and 0.7 pF of compensation.
     - noise bench at every corner.
   * - R10
     - A model that fits its pedestal at the nine judged levels agrees by construction.
     - low
     - The pedestal and the pair's crosstalk are fitted at five levels in the fit runs, and the model is judged at nine levels against judged runs that the fit does not use, read later in the hold and against other partners.
     - model bench at typical (row model_agreement).
   * - R11
     - The plan gave two to four periods from HOLD to slot 0, but the logic gives two to three.
     - low
     - The plan states two to three periods and a 2.8 us frame.
     - Icarus sequencer test, latency bound.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - At ff, 85 C and 1.08 V, flipping a capacitor that holds 0.15 V onto a line left at 0.95 V lifts the summing plate to about 1.45 V. S2's PMOS then conducts to VCM until the line has slewed, and the lost charge shifts the held value for good.
     - medium
     - Each slot opens with C and B closed for about 40 ns (spemux_flipdelay), so the follower takes the line to VCM before A and D flip the capacitor. In the frame bench on the schematic at ff, 85 C and 1.08 V, the summing plate then peaks at 1.14 V instead of 1.29 V, and the cells read after a 0.95 V line err by 2.9 mV instead of 7.4 mV. A 20 ns preset was too short (see the design notes).
     - frame bench, own rows history (every corner) and history_low_supply (ff, 85 C, 1.08 V).
   * - R13
     - With HOLD edges at their minimum spacing, the next HOLD can be captured before the synchroniser has seen a low. No start edge appears, held stays set and BUSY stays high until RESET.
     - medium
     - At the end of slot 7 the sequencer also clears the synchroniser and the edge flop, and releases the clear on the next falling edge.
     - Icarus sequencer test, HOLD at 3.2 us spacing on both sides of a CLK edge.
   * - R14
     - Slot 0 starts two or three periods after HOLD depending on where HOLD falls against CLK, and no pin marks it, so an ADC that counts edges can file channel 2 as channel 0.
     - medium
     - A new output, FIRST, is high exactly during slot 0. The channel order is defined from it.
     - Icarus sequencer test, and the logic bench around the model, whose ADC finds the slots from CLK and FIRST. The frame and feedthrough scripts find the slots from CLK and FIRST alone.
   * - R15
     - A 1 TOhm DC path cannot carry the summing node's leakage (62 pA at ff and 85 C would need 62 V), so the loop bench biases the amplifier at a rail and reports a margin for a state the cell never uses.
     - high
     - The DC path was built as 10 MOhm, because switch B's leakage at the fast corner moved the line by 11 mV through 100 MOhm. The loop and noise benches fail when a DC output is more than 10 mV from its held level.
     - loop and noise benches.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - The amplifier also runs as a follower with a feedback factor of 1, with B and C closed while it presets the line and with B alone while it idles. No bench measured those loops.
     - low
     - The loop bench measures all three configurations. phase_margin_deg is the worst of the read and preset loops, which both carry the line and 2 pF, and the idle margin is printed beside it as idle_margin_deg.
     - loop bench at every corner.
   * - R17
     - The preset came from a long-channel RC that lengthens at slow process. At slow process, 85 C and 1.08 V the preset lasted about 80 ns and the frame missed settling (5.68 mV at 150 ns), while loop margin and transfer held.
     - high
     - spemux_flipdelay discharges its ramp with a 1 uA copy of the cell's bias current instead of a long NMOS, so the preset follows the MIM and the supply. At that crossing it lasts 46.7 ns, and the frame on the extracted pair reads 0.67 mV in the clean-clone CI run. The frame script prints the preset length (preset_ns) beside the settle error.
     - own row settling_hot_low_supply (slow, 85 C), the crossings run, and the frame bench on the extracted pair at every corner.
   * - R18
     - This table gave 100 MOhm for the DC path of the loop and noise benches and 73 uS for the input pair, where 10 MOhm and 120 uS were built.
     - low
     - R5 and R15 state what was built.
     - this document.
   * - R19
     - spemux_cell held its estimated wire loads as ideal capacitors, which fail LVS of the drawn pair.
     - medium
     - The loads moved to a bench include (spemux_cell_wires) that only schematic runs of one cell add, by the cell's inner net names. The cell and the pair hold devices only.
     - LVS of the pair in its analog configuration.
   * - R20
     - Feedthrough is set by the coupling between each input wire and its summing plate. Each femtofarad costs about 0.4 mV of the 1 mV row.
     - medium
     - In the drawn pair the summing node is the top plate of the hold capacitor, and IN runs away from it.
     - feedthrough bench on the extracted pair at every corner.
   * - R21
     - Between frames no cell drives the line, so it floats. An ADC that samples outside BUSY reads an undefined level.
     - low
     - The datasheet states that OUT is valid only in slots and is undriven between frames.
     - datasheet, section Operation.

Review of the drawn pair, the model and the flow
------------------------------------------------

The landed design was run again in a clean clone, read as netlists, layout and fitted model figures, and the new parts of the plan (slot-ahead bias and the whole drawn core) were then read by one more reviewer. R29 and R30 were closed with the whole drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - The two summing buses of a drawn pair ran side by side across the capacitor row, 8.2 fF apart. The cell read first carried 1.7 mV per volt of its partner's level (55 dB SFDR in the model's record), more than the 1 mV to which a slot settles.
     - high
     - The pair is redrawn with each cell's summing bus on its own side of the capacitor row, 6 um from the units, each top plate contacted by a 2 um strip down its middle, and a Metal2 strip tied to VSS along each tile edge, so the two summing nets stand more than 8 um apart. S1's NMOS is narrowed from 10 um to 7 um so that less charge lands on the floating plates.
     - own rows crosstalk (model bench, crosstalk_mv_per_v, 0.2 mV/V at most) and sfdr_min (74 dB at least) at typical; the trial extraction of two tiles side by side in the design notes.
   * - R23
     - The droop row held with 1.4 % margin at fast (0.493 of 0.5 mV), and that figure was the neighbour's drift through the same 8.2 fF.
     - high
     - Same fix as R22.
     - own row droop_half (0.25 mV at most at fast); the crossings run.
   * - R24
     - Held noise missed its stretch row at every corner (216, 198, 249 uV), with no recorded attempt. The 0.7 pF compensation, an excess factor near 2 from the weak-inversion mirror load and 68 uV from the nulling resistor set it.
     - medium (stretch)
     - A 3.3 pF Miller capacitor, the first stage's transconductance raised with a wider and shorter input pair, and a shorter nulling resistor, paid for by slot-ahead bias. The attempts are recorded in the design notes.
     - noise bench at every corner, printing each contributor (stretch row held_noise).
   * - R25
     - The 10 MS/s stretch row missed by two orders (111 mV at 75 ns). The slot's timeline at 5 MS/s could not fit 75 ns.
     - medium (stretch)
     - Slot-ahead bias: a cell runs at full current only in its own slot and the one before, the others idle, so the preset, the slew and the crossover all speed up within the power row.
     - frame at 5 MHz at typical (stretch row settling_10msps) and, as own rows, at slow and fast; own row power_10msps; settle_time_ns at every frame run.
   * - R26
     - The transfer, offset and droop benches drove flip a fixed 40 ns after read, while spemux_flipdelay gives a preset that depends on the corner.
     - medium
     - The cell benches take the cell's bias from spemux_bias with its boost driven as the sequencer drives it, and flip through spemux_flipdelay fed from that bias (bench include spemux_cell_bias).
     - transfer, offset and droop benches.
   * - R27
     - The read enables are CLK gated, and the flow timed no clock-gating check on them, nor the end-of-frame clear arcs.
     - medium
     - The flow's timing script adds setup and hold checks at each read gate and enables the clear arcs, adds both to the reported slack and prints them as figures of their own.
     - flow bench (setup_slack_ns and hold_slack_ns include gating_* and clear_*).
   * - R28
     - A strong-inversion mirror load puts the first stage's output 0.2 to 0.4 V from the output device's gate, 6 to 11 mV of systematic offset at ss, -20 C, 1.08 V, which costs the offset yield.
     - high
     - No strong-inversion load. The load's source-gate voltage is matched to the output device's at full current.
     - offset bench at slow; loop bench printing systematic_offset_mv.
   * - R29
     - The feedthrough deck took 18 to 20 minutes, the longest run of CI, and the core's extraction and the 10 MS/s rows add more.
     - medium
     - The feedthrough bench runs its three frames as three decks side by side. The drawn core's frames were timed before the placement was committed, and the droop deck's step cap was raised to 10 ns after a comparison with 2 ns.
     - CI wall and CPU time in doc/cpu_time.rst.
   * - R30
     - The droop bench holds pairs, so giving the core a layout would leave the coupling between pairs out of the droop row.
     - medium
     - Two extracted cores with their read and boost enables driven directly. Cell 2 (holding 0.15 V) and cell 4 (0.95 V), each the first cell of its pair beside the boundary with the pair before, are read in the first slots of one core and 1.6 us later in the other, so every cell is read once.
     - droop bench on two extracted cores at fast (rows droop and droop_half).
   * - R31
     - At 10 MS/s cell 0, with no earlier slot, would start its bias at its own slot, and the pair's transconductance rises less than the current.
     - low
     - Each cell's boost rises with the flop that is set one slot ahead of its slot. Cell 0's comes from the flop that starts slot 0, half a period before it. The input pair is wide and short, sized at its real inversion level.
     - logic bench checking every boost edge at 2.5 and 5 MHz; frame at 5 MHz printing the preset and settle_time_ns of each slot.
   * - R32
     - With equal NMOS and PMOS widths, S1's resistance peaks near 0.65 to 0.7 V, so the tracking lag differs between channels by about 6 ns.
     - low
     - S1 is sized at its worst level over 0.15 to 0.95 V, 7 um NMOS and 14 um PMOS.
     - transfer bench, printing the tracking lag at each level including 0.7 V.

Review of the simulation cost
-----------------------------

The slot-ahead design was run again in a clean clone under `/usr/bin/time`, and one more reviewer read the plan's sections on simulation cost, the whole drawn core and sixteen channels against the netlists and the CI figures. R35 and R37 plan the sixteen-channel core, which the last section covers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - `.ci/run` cost 186 CPU-minutes (user plus system with its children) and took 91 minutes on a machine pinned to two cores. The drawn core and sixteen channels would take it past the two hours that CI allows. The cost was the extracted pair (560 transistors and 538 wiring capacitors, because every drawn finger is a device) and a 1 ns cap on every time step.
     - high
     - Budgets of 300 transistors in the extracted pair, 4 CPU-minutes a whole-core frame and 120 CPU-minutes for `.ci/run`, with no row, corner or frame dropped. The amplifier is redrawn in fingers of 8 to 10 um, the frame and feedthrough decks cap their step at 10 ns, and the frame's lead-in is trimmed to 0.6 us.
     - doc/cpu_time.rst: 298 transistors in the pair, one frame at 3.75 CPU-minutes alone, and 91.2 CPU-minutes for the clean-clone run of `.ci/run`.
   * - R34
     - With the amplifier's diode in wider fingers, the flip delay's sink, one 2 um finger, would carry a smaller share of the cell's current or lose its match through the narrow-width threshold shift, and the preset would leave its 21 to 28 ns.
     - high
     - The sink is one 8 um by 2 um finger of the new diode and the ramp MIM is 15 um square, four times the area. The bias block's outputs are redrawn in whole fingers of one width (4 um). The preset spans 19.2 to 26.4 ns over the corners, so its fast end stands on the pending list.
     - own row model_preset (22.1 ns at typical in CI), preset_ns printed by every frame run, the history rows.
   * - R35
     - Sixteen-channel rows at every corner, feedthrough included, would add about 195 CPU-minutes.
     - high
     - Sixteen channels get a configuration of their own with settling and phase margin at every corner, 10 MS/s and power at typical and droop at fast. Feedthrough, transfer and offset stay on the eight-channel core, whose tile and cell are the same.
     - signoff/spemux16.toml holds settling, function and history at every corner, power at typical, phase margin at every corner and the far-end deck's crossing rows, and signoff/spemux.toml holds the droop over 3.2 us at fast. Its CPU line is in doc/cpu_time.rst.
   * - R36
     - A pair of 250 transistors cannot hold the switches, flip gates and dummies, and fewer fingers alone cut a frame's devices by only 1.4 to 1.75 times.
     - medium
     - A pair budget of 300 transistors, and the time step and the lead-in timed on one frame at one corner before the budget was counted on.
     - doc/cpu_time.rst: the frame timed at 1 ns and at 10 ns, and the extracted pair's device count.
   * - R37
     - The sixteen-channel line was costed like the eight-channel one. Fifteen idle cells and 1 mm of line add about 0.8 pF, so both loop poles fall by about 15 % with no phase-margin row on that line.
     - medium
     - The loop bench gets a sixteen-channel line and a phase-margin row at every corner, power at typical, and 10 MS/s at typical only.
     - own row phase_margin16 on bench/loop16.sp (fifteen idle cells, 210 fF more line and the extracted bias strip of sixteen) at every corner, 66.1 deg at slow in the signoff run of signoff/spemux16.toml; power16 (0.941 mW at typical) and the 10 MS/s stretch row at typical on the far-end deck.
   * - R38
     - At ss, 85 C and 1.08 V with CLK at 5 MHz, the frame on the extracted pairs read 1.35 mV 75 ns into its worst slot. None of the 10 MS/s rows ran that crossing.
     - medium (stretch)
     - The amplifier's mirror is re-centred upward to 2:12:24 fingers of 8 um (96 uA tail and 192 uA sink at full current, against 84 and 164 uA) while it is redrawn. The first attempt met the row (see the design notes).
     - own stretch row settling_10msps_slow_hot, the frame at slow with 85 C and CLK at 5 MHz.

Review of the drawn core and the sixteen-channel plan
-----------------------------------------------------

The drawn core was run again in a clean clone, and the plan's section on sixteen channels was read against the built eight-channel design. R44 and R45 come from the landed design's frame waveforms and runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R39
     - The sixteen-slot sequencer has 35 outputs. ngspice's Verilator shim reads bits 32 and up of one port wrongly, so boost13 to boost15 would never rise, cells 13 to 15 would be read at the idle current and their presets would outlast the slot, while the Icarus bench still passed.
     - high
     - Two d_cosim instances of the sixteen-slot sequencer on one input vector, one for first, busy, sample and the sixteen reads (19 bits) and one for the sixteen boosts. Each has its own irreversible place, and each library is linked with -Bsymbolic (design notes). scripts/settling.py fails any slot whose flip never rises.
     - frame16 at every corner, which prints all sixteen presets (21.8 to 22.3 ns at typical); tests/test_settling.py with flip14 held low in a sixteen-slot frame.
   * - R40
     - A whole sixteen-slot frame costs about 12.6 CPU-minutes, not 10, so four frames and the crossing rows would exceed the configuration's budget.
     - medium
     - Whole sixteen-slot frames only for the three corners of the locked row. The crossing and 10 MS/s rows run on a three-slot deck of the extracted core with the far-end enables driven directly. Slow process with bcs passives runs the loop alone, in signoff/spemux16_bcs.toml, because a corner in signoff/spemux16.toml would rerun the locked frame there.
     - doc/cpu_time.rst: frame16 timed alone at typical (807 CPU-s) before its rows were added, and the configuration's total.
   * - R41
     - The sixteen-channel rows left out the two 1.08 V crossings: the shortest preset at ff, 85 C and 1.08 V, and the slowest amplifier at ss, 85 C and 1.08 V.
     - medium
     - Own rows on the far-end deck (cells 14, 15 and 13): history16_low_supply at ff, 85 C, 1.08 V and settling16_hot_low_supply at ss, 85 C, 1.08 V.
     - bench farend of signoff/spemux16.toml: 0.289 mV and 0.018 mV in its signoff run.
   * - R42
     - At ss, -20 C and 1.08 V with bcs passives the eight-channel line read 62.5 degrees, and the longer line would leave about 58.
     - low
     - The loop bench with the sixteen-channel line runs at every corner, and at that crossing as a row of its own.
     - phase_margin16 (66.1 deg at slow) and phase_margin16_slow_bcs in signoff/spemux16_bcs.toml (57.8 deg).
   * - R43
     - The two halves of the bias strip take their references from two sinks of the IBIAS diode, whose mismatch shifts one half against the other, and a nominal spread row cannot see it.
     - low
     - Diode and sinks are 4 um by 8 um fingers, two for each sink, in one row of ten about a single centroid (ibias, ref0, ref1, cascode, ibias, ibias, cascode, ref1, ref0, ibias). The bias bench prints the half-to-half ratio.
     - own stretch row bias16_half_ratio, the sigma over ten fixed-seed mismatch samples at typical: 1.21 %, which stands on the pending list. The figure also holds each half's own reference branch against its outputs, which the samples do not separate.
   * - R44
     - The crossings had not run on the redrawn amplifier or the drawn core.
     - low
     - `make crossings` was run on the finished design, with the sixteen-channel loop, bias and far-end benches added.
     - doc/crossings.rst.
   * - R45
     - The largest slot error, 6.19 mV at fast, is mostly gain error, and the datasheet gave no gain error or offset to budget.
     - medium
     - The transfer bench prints the gain error and the offset at VCM of its best-fit line, and the datasheet states them at each corner with the frame's errors at both ends of the range.
     - datasheet, from the transfer and frame benches of the CI run.
   * - R46
     - Neither document asked for RESET at power-up, where some states lock BUSY high, and both put the idle line near VCM, not at the last slot's level.
     - low
     - Both ask for it and state that level.
     - README and datasheet.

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

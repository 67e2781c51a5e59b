Spemux datasheet
================

Spemux samples eight analog inputs at one instant and then reads them, one at a time, onto a single line that drives your ADC's 2 pF sampling capacitor. A rising edge of HOLD samples every channel. The sequencer then reads one channel on each CLK edge, so at 2.5 MHz the eight channels take 1.6 us, each settled to 1 mV of its final value 150 ns into its 200 ns slot. With CLK at 5 MHz the same frame runs at 10 MS/s. Spemux is built on IHP SG13G2 with sg13_lv devices only and runs from one supply of 1.08 to 1.32 V.

Each channel is a flip-around sample-and-hold cell with its own two-stage Miller amplifier, after the multiplexer in "Low Power, High Dynamic Range Analogue Multiplexer for Multi-Channel Parallel Recording of Neuronal Signals Using Multi-Electrode Arrays" (sections II.A and II.B). In track, the cell's 1 pF hold capacitor follows its input. On HOLD, the summing plate is released first, which is the sampling instant. When its slot comes, the cell flips the capacitor around its amplifier and drives the line to the held level.

Block diagram
-------------

::

    IN0..IN7 ──► spemux_cell ×8 (four drawn pairs) ──► OUT, the line
    VCM ───────► summing plates and amplifier inputs
    IBIAS ─────► spemux_bias ── 0.66 uA idle or 16 uA full to each cell
    CLK HOLD RESET ──► input buffers ──► spemux_sequencer ──► sample, track, read0..7, flip0..7
                                          spemux_sequencer ──► boost0..7 into spemux_bias
                                          spemux_sequencer ──► BUSY, FIRST

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - range
     - what you connect
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - the core supply
   * - IN0 to IN7
     - analog input
     - 0.15 to 0.95 V
     - your signals, from source impedances of 10 kOhm or less
   * - VCM
     - analog input
     - 0.70 V
     - a reference from 100 Ohm or less
   * - IBIAS
     - current input
     - 10 uA
     - a current source into the NMOS diode of the bias block
   * - CLK
     - digital input
     - 2.5 MHz, or 5 MHz for 10 MS/s
     - your ADC's conversion clock; each edge starts a slot
   * - HOLD
     - digital input
     - asynchronous
     - a rising edge samples every channel
   * - RESET
     - digital input
     - asynchronous, active high
     - assert after power-up; ends any frame and returns the cells to track
   * - OUT
     - analog output
     - 0.15 to 0.95 V
     - your ADC's sampling capacitor, 2 pF
   * - BUSY
     - digital output
     -
     - high from the sampling edge until the last slot ends
   * - FIRST
     - digital output
     -
     - high exactly during slot 0, which reads IN0

Operation
---------

A frame starts on a rising edge of HOLD. Slot 0 starts on a rising CLK edge two or three periods later, depending on where HOLD falls against CLK, and slot k reads INk. Slot 1 starts on the next falling edge and the slots alternate edges from there. BUSY falls at the end of slot 7, and the cells return to track.

You must take the channel order from FIRST. Count CLK edges from the one that ends the slot in which FIRST was high, not from HOLD or BUSY, because the latency from HOLD to slot 0 varies by one period. The value of a slot is the line just before the CLK edge that ends it. Convert there, or anywhere after 150 ns into the slot.

Each slot opens with the cell's amplifier as a follower, which drives the line to VCM for about 22.5 ns at typical (19.7 to 27.7 ns over the corners, 17.7 ns at ff with 1.08 V) before the capacitor is flipped. The line therefore dips to VCM at the start of every slot, whatever the previous channel held.

OUT is valid only during slots. Between frames no cell drives the line, so it keeps the level of the last slot, changed only by whatever charge your ADC leaves on it. An ADC that samples outside BUSY reads an undefined level.

Successive rising edges of HOLD must be at least 3.2 us apart at 2.5 MHz and 1.8 us apart at 5 MHz, which leaves every input at least 400 ns of track. A HOLD edge during a frame is ignored, and so is one in the half period after BUSY falls, because the end-of-frame clear is still asserted then. HOLD has no minimum width, and a HOLD level left high after a frame starts nothing. RESET clears the sequencer at once and leaves the cells tracking. You must assert RESET after power-up, before the first HOLD, because the sequencer's flops start in any state, and in some of those states BUSY stays high and every HOLD is ignored until RESET. A frame cut by RESET delivers only the slots before it, and you must discard them.

.. figure:: frame_tt.png

   One frame at typical, from the frame bench on the extracted core with the sequencer acting, in the clean-clone CI run, plotted with scripts/plot_frame.py as `make frame-plot` does. The line presets to VCM at the start of each slot and then settles to the channel's level.

Slot-ahead bias and 10 MS/s
---------------------------

Only the cell that drives the line needs a fast amplifier. Each amplifier therefore runs at its full current, 16 uA into its bias diode at typical, from one slot before its own slot to the end of it, and idles at 0.66 uA otherwise, enough to hold its follower at VCM. The sequencer gives each cell its enable (boost0 to boost7) straight from the slot flop that is set one slot ahead, and cell 0's from the flop that starts slot 0, half a period before it. At most two cells run at full current at any time, so the power is nearly the same at 5 and 10 MS/s. The cell's bias settles in the slot ahead, and the line preset, timed from the same bias, shortens with it. Each output of the bias block also carries two mirror-sized fingers switched by its own boost, which put back the charge that its switch takes from the mirror gate shared by all eight outputs, so a neighbour's boost edge moves a reading cell's current for only 5 to 10 ns (a check deck of the bias block on the schematic, outside CI).

At 10 MS/s you clock CLK at 5 MHz. Each slot is then 100 ns, and the line is within 1 mV of its final value 75 ns into the slot. Slot 0 starts 400 to 600 ns after HOLD, the readout takes 0.8 us and the frame at most 1.4 us, so HOLD edges must be at least 1.8 us apart. The boost enables and the timing are the same at both rates, and nothing else in the IP changes.

Timing
------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - condition
   * - CLK frequency
     - 2.5 MHz (5 MHz)
     - each slot 200 ns (100 ns)
   * - HOLD to the start of slot 0
     - 2 to 3 CLK periods
     - depends on the phase of HOLD against CLK
   * - HOLD spacing
     - 3.2 us (1.8 us) or more
     - rising edge to rising edge
   * - frame, HOLD to the end of slot 7
     - 2.4 to 2.8 us (1.2 to 1.4 us)
     -
   * - full current of a cell
     - from one slot before its slot to the end of it
     - boost enable of the sequencer
   * - line preset at the start of a slot
     - 22.3 to 22.7 ns typical, 27.3 to 27.7 ns slow, 19.7 to 20.1 ns fast
     - CI, frame (extracted core)
   * - worst slot's time to within 1 mV for good, at 2.5 MHz
     - 54.9 ns typical, 65.9 ns slow, 66.4 ns fast
     - CI, frame (extracted core)
   * - the same at 5 MHz
     - 55.5 ns typical, 66.7 ns slow, 61.6 ns fast, 63.9 ns slow at 85 C
     - CI, frame (extracted core)

Electrical characteristics
--------------------------

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The source column says what produced each figure. "CI" is the clean-clone run of `make check` whose values the README lists. "Model run" is `make model-run`, which runs the model bench at the three corners on the extracted pair. "Extracted" means the netlist that signoff extracts from the drawn layout: the whole core for the frame, feedthrough and droop benches, the pair for the model bench. "Schematic" means one cell with estimated wiring, and "model" means the real-number model. Every figure is at 2.5 MHz unless the row says 10 MS/s.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
     - limit
     - source
   * - largest error of a slot, any input
     - 5.74 mV
     - 4.90 mV
     - 6.19 mV
     - 10 mV
     - CI, frame, extracted
   * - amplifier offset, follower level less VCM
     - 0.756 mV
     - -0.165 mV
     - 1.43 mV
     -
     - model run, extracted
   * - systematic offset of the follower at full current
     - 0.404 mV
     - -0.226 mV
     - 1.09 mV
     -
     - CI, loop, schematic
   * - transfer error, distance from the best-fit line
     - 0.073 mV
     - 0.075 mV
     - 0.141 mV
     - 1.5 mV
     - CI, transfer, schematic
   * - open-loop gain at 0.95 V
     - 50.8 dB
     - 44.6 dB
     - 53.2 dB
     -
     - CI, transfer, schematic
   * - error of the slots that read 0.13 V and 0.97 V, inputs moving 0.1 V/us at the sampling edge
     - 5.72 to 5.74 mV and -1.06 to -1.09 mV
     - 4.89 to 4.90 mV and -2.26 to -2.28 mV
     - 6.14 to 6.19 mV and -0.80 to -0.90 mV
     -
     - CI, frame, extracted
   * - gain error, slope of the best-fit line less one, nine static levels
     - -0.235 %
     - -0.257 %
     - -0.215 %
     -
     - CI, transfer, schematic
   * - offset of the best-fit line at VCM
     - -1.05 mV
     - -1.36 mV
     - -1.97 mV
     -
     - CI, transfer, schematic
   * - tracking lag, spread over 0.15 to 0.95 V
     - 0.878 ns
     - 2.00 ns
     - 0.618 ns
     -
     - CI, transfer, schematic
   * - settling error 150 ns into a slot, 0.8 V between neighbours
     - 0.008 mV
     - 0.0045 mV
     - 0.013 mV
     - 1 mV
     - CI, frame, extracted
   * - settling error 75 ns into a slot at 10 MS/s
     - 0.542 mV
     - 0.355 mV
     - 0.500 mV
     - 1 mV (stretch)
     - CI, frame at 5 MHz, extracted
   * - the same at ss, 85 C and 1.08 V
     -
     - 0.560 mV
     -
     - 1 mV (stretch)
     - CI, frame at 5 MHz, extracted
   * - feedthrough of a 0.4 V input step in hold
     - 0.016 mV
     - 0.014 mV
     - 0.052 mV
     - 1 mV
     - CI, feedthrough, extracted
   * - droop over a 1.6 us frame
     -
     -
     - 0.085 mV
     - 0.5 mV
     - CI, droop on two cores, extracted
   * - phase margin of the read loop, worst of 0.15, 0.55, 0.95 V and the preset
     - 73.3 deg
     - 70.3 deg
     - 73.8 deg
     - 55 deg
     - CI, loop, schematic
   * - phase margin of the idle follower at the idle current
     - 75.8 deg
     - 77.3 deg
     - 73.9 deg
     -
     - CI, loop, schematic
   * - read loop crossover at 0.55 V
     - 40.1 MHz
     - 35.2 MHz
     - 39.4 MHz
     -
     - CI, loop, schematic
   * - power at 5 MS/s, whole frame, bias included
     - 0.614 mW
     -
     -
     - 1.6 mW
     - CI, frame, extracted
   * - power at 10 MS/s
     - 0.618 mW
     -
     -
     - 1.6 mW
     - CI, frame at 5 MHz, extracted
   * - held noise, estimate from .noise and kT/C
     - 129.3 uV
     - 135.9 uV
     - 143.7 uV
     - 150 uV (stretch)
     - CI, noise, schematic
   * - feedback factor of the read loop at 0.55 V
     - 0.889
     - 0.910
     - 0.875
     -
     - CI, noise, schematic
   * - lowest SFDR of the eight channels
     - 75.1 dB
     - 74.0 dB
     - 73.0 dB
     -
     - model run, model
   * - offset yield, 40 mismatch samples within 10 mV
     -
     - 40 of 40
     -
     - 38 of 40
     - CI, offset, schematic

The error of a slot depends on the level that it holds. The transfer bench holds its inputs still, and its best-fit line has a slope 0.21 to 0.26 % below one with an offset of -1.0 to -2.0 mV at VCM, so the held difference from VCM reads about 0.2 % small. In the frame the inputs move at 0.1 V/us through the sampling edge, the 0.13 V inputs falling and the 0.97 V inputs rising, so the tracking lag of about 12 ns reads about 1.2 mV high on the first and low on the second. The rest of the difference between the two levels in the frame, about 2.5 mV at typical, is not shown by the transfer bench, a schematic cell with still inputs, and was not split further. The finite open-loop gain at the ends of the output range (44.6 dB at 0.95 V at slow) adds a few tenths of a millivolt more at the ends. Each cell also carries its own offset from mismatch (offset bench, 40 samples at slow), so a calibration of gain and offset in the ADC is done per channel.

The held noise is an estimate, because ngspice has no periodic noise analysis. It adds the kT/C noise of the hold capacitor, over the loop's feedback factor, to the .noise of the read loop biased at full current as in a slot. At typical and 0.55 V the noise bench splits it into the input pair (48.3 uV), the mirror load (57.0 uV), the output stage (39.5 uV), the nulling resistor (37.6 uV) and kT/C (68.2 uV).

The SFDR comes from the model's long record: 4096 frames at the minimum HOLD spacing, with a coherent sine of 0.39 V amplitude about 0.55 V on every channel, each at its own frequency, converted at the end of each slot. No window is applied, since the record is coherent. The two cells of a pair differ (next section).

Crosstalk within a pair
-----------------------

The two summing nets of a drawn pair are kept apart by the layout: each cell's summing bus runs on its own side of the capacitor row, the top plates are contacted by narrow strips far from the other cell's, and a grounded strip runs along each tile edge. The extraction finds no capacitance between the two summing nets (Magic's extraction counts none beyond 8 um, and narrower trial gaps put it near 0.2 fF) and 0.08 and 0.11 fF from each summing net to its partner's signal plate. The model bench fits 0.054 mV per volt of the partner's level into the cell read first and 0.167 mV per volt into the cell read second at typical, so a full-scale tone on one channel appears on its partner about 75 dB down or lower. The model run at the fast corner fits 0.232 mV per volt into the cell read second and gives 73.0 dB, which the typical-only own rows do not judge. The model bench holds one extracted pair, so these figures leave out the neighbouring pairs. The extraction of the whole core puts 0.22 fF between the summing nets across each tile boundary (cell 1 and cell 2, 3 and 4, 5 and 6), and the frame, feedthrough and droop benches simulate the whole extracted core, so that coupling is in their figures.

Curves
------

.. figure:: settling_tt.png

   Settling of the slot that reads 0.15 V after a channel at 0.55 V, at typical: the extracted pair (a judged run of the model bench) and the model (the same timeline replayed through the fitted model). The right panel shows the last 3 mV. Plotted by `make datasheet-plots` from the model run.

.. figure:: static_error_tt.png

   OUT less the input at the nine levels of the model bench's judged runs at typical, read 0.9 us into the hold, for the extracted pair and the model. The error falls with the level, which is the pedestal of the sampling switches, and the two cells of the pair agree within a few tenths of a millivolt. Plotted by `make datasheet-plots` from the model run.

.. figure:: spectrum_tt.png

   Spectrum of IN0 in the model's long record at typical. The largest spur is IN0's own third harmonic, 85.3 dB down, from the level dependence of the pedestal. On IN1, the cell read second, the largest spur is IN0's tone, 75.1 dB down. Plotted by `make datasheet-plots` from the model run.


Layout and integration
----------------------

The analog core is delivered as the drawn block spemux_core, 538.6 um by 200.3 um (0.108 mm²), with its GDS and an abstract LEF (build/layout/spemux_core.gds and .lef, from `make layout`). The analog pins (IN0 to IN7, VCM, IBIAS and OUT on Metal3, VDD and VSS on Metal4 straps) are on its west edge, and every logic pin is on Metal2 on its south edge: the read and boost enables under each cell's column, and the pin and sample buffers' pins at the east end. The routed sequencer, 98.75 um square from the stock flow at 20 % utilisation (66 cells), goes below the core's south edge, under its east half. Its sixteen read and boost outputs fan out along that edge to the columns, and its pin and sample nets meet the buffers at the east end, so no digital route crosses the analog rows. Route CLK, HOLD, RESET, BUSY and FIRST from their pads to the same east end.

.. figure:: spemux_core.png

   The drawn core. From the south edge: the eight control columns and the shared logic, the bias strip, the input channel and the four pair tiles. Written by `make layout-plot` from the GDS that `make layout` draws.

.. figure:: spemux_pair.png

   The drawn pair, 120 um by 135.4 um, which repeats four times along the line.

These figures come from the core's own configuration (signoff/spemux_core.toml) in the CI run, on the extracted core or the extracted bias strip.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - source
   * - settling 150 ns into the slots that read IN1 then IN2, 0.8 V apart, across a pair boundary (limit 1 mV)
     - 0.003 mV
     - 0.0004 mV
     - 0.008 mV
     - CI, core, extracted core
   * - summing-net coupling across a tile boundary, and inside a pair (own rows, 1 fF)
     - 0.22 and 0 fF
     -
     -
     - CI, wiring, extracted core
   * - wiring capacitance of OUT, VCM, sample and track, and of each input
     - 133, 214, 125 and 104 fF, and 162 to 164 fF
     -
     -
     - CI, wiring, extracted core
   * - full current of a cell, mean of eight (idle current)
     - 16.11 uA (0.676 uA)
     - 15.58 uA (0.661 uA)
     - 16.48 uA (0.689 uA)
     - CI, bias, extracted bias strip
   * - spread of the eight full currents, in percent of their mean (own row, 1 %)
     - 0.085 %
     - 0.072 %
     - 0.100 %
     - CI, bias, extracted bias strip

The spread of the cell currents is what the extracted strip gives with identical devices. It comes from the settling of each output's boost step in its 400 ns window, not from mismatch, which the extraction does not hold. The interleaved mirror row gives every output the reference's centroid, so a linear gradient across the strip moves every full current alike. The idle fingers stand one to an output in a row of their own, so a gradient does reach the idle currents, which only hold the followers at VCM.

Sixteen channels
----------------

Spemux16 reads sixteen inputs onto one line. It is delivered as the drawn block spemux_core16: eight pair tiles along a line of about 1 mm, sixteen control columns, the bias strip spemux_bias16 and the shared logic, driven by the sequencer built with SLOTS = 16. The cell, the pair tile, the control column and the flip delay are those of the eight-channel core. Feedthrough, transfer and offset are properties of the tile and the cell, so the eight-channel figures above apply.

The pins are those of the eight-channel core, with IN0 to IN15 and the core's logic pins read_logic0 to read_logic15 and boost_logic0 to boost_logic15. Slot k reads INk.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - condition
   * - HOLD to the start of slot 0
     - 2 to 3 CLK periods
     - as for eight channels
   * - readout, slots 0 to 15
     - 3.2 us (1.6 us)
     - CLK at 2.5 MHz (5 MHz)
   * - HOLD spacing
     - 4.8 us (2.6 us) or more
     - rising edge to rising edge
   * - BUSY
     - falls at the end of slot 15
     -
   * - hold of the last cell before its slot ends
     - 3.2 us
     - CLK at 2.5 MHz

The bias strip is split in two halves of eight outputs, each with its own reference branch under its own eight cells, so the shared mirror gate and the reference's centroid each span 480 um, as in the eight-channel strip. The IBIAS diode and its three 5 uA sinks (one reference for each half and the cascode bias) are ten 4 um by 8 um fingers in one row about a single centroid. A mismatch between the two reference sinks still moves one half's currents against the other's. Over ten fixed-seed mismatch samples of the extracted strip at typical, the mean full current of outputs 8 to 15 differs from that of outputs 0 to 7 by 1.21 % at one sigma. That figure also holds each half's own reference branch against its outputs.

These figures come from the signoff run of signoff/spemux16.toml in the CI run, on the extracted sixteen-channel core (frame16 and farend), on one schematic cell with the sixteen-channel line and the extracted bias strip (loop16), or on the extracted bias strip (bias16). The far-end deck reads cells 14, 15 and 13 with their enables driven directly: cell 15 at 0.15 V flips onto the line that cell 14 left at 0.95 V, and cell 13 at 0.15 V follows a line at 0.15 V.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
     - limit
     - source
   * - settling error 150 ns into a slot, 0.8 V between neighbours
     - 0.0073 mV
     - 0.0042 mV
     - 0.0118 mV
     - 1 mV
     - CI, frame16
   * - worst slot's time to within 1 mV for good
     - 67.2 ns
     - 61.2 ns
     - 65.6 ns
     -
     - CI, frame16
   * - largest error of a slot
     - 6.58 mV
     - 5.56 mV
     - 7.45 mV
     - 10 mV
     - CI, frame16
   * - history, spread of error among cells at one level
     - 0.036 mV
     - 0.023 mV
     - 0.196 mV
     - 1 mV
     - CI, frame16
   * - line preset, over the sixteen slots
     - 21.8 to 22.3 ns
     - 26.9 to 27.5 ns
     - 19.1 to 19.6 ns
     -
     - CI, frame16
   * - power over a whole frame, bias input included
     - 0.941 mW
     -
     -
     - 1.6 mW
     - CI, frame16
   * - phase margin, worst of read and preset, on the sixteen-channel line
     - 69.0 deg
     - 66.1 deg
     - 69.6 deg
     - 55 deg
     - CI, loop16
   * - far-end history at ff, 85 C and 1.08 V
     -
     -
     - 0.289 mV
     - 1 mV
     - CI, farend
   * - far-end settling 150 ns into the slot at ss, 85 C and 1.08 V
     -
     - 0.018 mV (1 mV within 81.6 ns)
     -
     - 1 mV
     - CI, farend
   * - far-end settling 75 ns into the slot at 10 MS/s
     - 0.528 mV
     -
     -
     - 1 mV (stretch)
     - CI, farend at 5 MHz
   * - full current of a cell, mean of sixteen (idle current)
     - 16.53 uA (0.693 uA)
     - 15.84 uA (0.673 uA)
     - 17.03 uA (0.711 uA)
     -
     - CI, bias16
   * - spread of the sixteen full currents
     - 0.070 %
     - 0.059 %
     - 0.083 %
     - 1 %
     - CI, bias16
   * - hold droop over 3.2 us
     -
     -
     - 0.168 mV
     - 0.5 mV
     - CI, droop, two extracted eight-channel cores

The phase margin at slow process, -20 C and 1.08 V with bcs passives is 57.8 degrees (signoff/spemux16_bcs.toml in the CI run), where the read switch's pole sits nearest the crossover. The droop row reads a second pair of cells of the eight-channel core 3.2 us after their twins, because the hold of a cell depends on its tile, which is the same in both cores.

A whole sixteen-slot frame at 10 MS/s (CLK at 5 MHz) was run once outside CI on the extracted core, with `signoff sim signoff/spemux16.toml frame16 --at clk_mhz=5`. At typical, the worst slot was 0.536 mV from its final value 75 ns into the slot and within 1 mV from 62.4 ns, at 0.948 mW. At ss, 85 C and 1.08 V it was 0.975 mV at 75 ns, within 1 mV from 74.6 ns (slot 0), with a preset of 24.7 to 25.3 ns. That crossing therefore holds the 10 MS/s aim with almost no margin.

The drawn block is 1018.6 um by 210.7 um (0.215 mm²), from `make layout` with layout/spemux_core16.tcl, which draws with the procedures of the eight-channel core and a tile count of eight. Its pins lie on the same edges as the eight-channel core's. The input channel holds sixteen Metal3 tracks between seventeen vss shields. From the extraction of the CI run's layout, the line carries 266 fF of wiring, VCM 426 fF, sample 229 fF and track 190 fF, each input 307 to 311 fF, and the summing nets of neighbouring pairs 0.22 fF. The extracted core holds 2979 transistors, 97 MIMs, 16 nulling resistors and 7521 wiring capacitors. VDD and VSS are strapped at both ends only, so the middle cells sit about 500 um of Metal1 rail from a strap. The extraction holds no resistance, so no bench shows that rail's drop, and you should strap the rails at the middle as well when you place the block.

.. figure:: spemux_core16.png

   The drawn sixteen-channel core. Written by `make layout-plot` from the GDS that `make layout` draws.

The sixteen-slot sequencer goes through the stock flow as its own run (`make flow16`): 112 cells in 115.65 um square, no routing or antenna violation, and 0.654 ns of setup and 0.061 ns of hold slack at the slow and fast libraries with the 5 % derate, the gating checks of its sixteen read enables included (CI run). In ngspice it acts as two d_cosim instances of the same design on one input vector, one for first, busy, sample and the reads and one for the boosts, because ngspice reads output bits 32 and up of one instance wrongly. The real-number model takes CHANNELS = 16 with the eight-channel fit. The logic bench (`make logic16`) runs the sixteen-slot sequencer test and the bench around the model at 2.5 and 5 MHz, with HOLD at its minimum spacing on both sides of a CLK edge and RESET in mid-frame, and reported no failure and no unknown output in the CI run.

Real-number model
-----------------

model/spemux_model.sv is a real-number SystemVerilog model of the eight cells and the line, for system simulations and long records. It runs in Icarus. Each cell holds its input at the falling edge of sample, plus the offset, a pedestal that depends on its level and the crosstalk of its pair partner, and loses charge at the droop rate. In its slot the line moves toward VCM at the follower's slew rates for the preset time, then slews toward the held value at the read loop's rates and settles exponentially. The model computes the line in closed form at each event, and `line_at(t)` gives it at any time. Its output keeps its last value between slots.

The model bench (`model` in signoff/spemux.toml) fits the parameters to transient runs of the extracted pair on its loaded line, and judges the model at the nine levels 0.15 to 0.95 V against other transient runs that the fit does not use, read later in the hold and against other partners. The runs go side by side, each on its own core. model/spemux_model_fit.svh holds the typical fit, written by `make model-fit`. Each cell of the pair is raised to full current one slot before its read, as the sequencer does.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - offset
     - 0.756 mV
     - -0.165 mV
     - 1.43 mV
   * - pedestal at 0.15 and 0.95 V
     - 1.80 and -1.17 mV
     - 1.93 and -1.09 mV
     - 1.24 and -1.96 mV
   * - crosstalk into the cell read first, partner at 0.15 and 0.95 V
     - 0.040 and 0.043 mV
     - 0.053 and 0.077 mV
     - 0.003 and 0.023 mV
   * - crosstalk into the cell read second, partner at 0.15 and 0.95 V
     - -0.559 and -0.426 mV
     - -0.408 and -0.260 mV
     - -0.696 and -0.510 mV
   * - preset
     - 22.1 ns
     - 26.8 ns
     - 19.5 ns
   * - slew of the follower, rising and falling
     - 249.8 and 52.2 V/us
     - 89.3 and 30.7 V/us
     - 322.9 and 68.1 V/us
   * - slew of the read loop, rising and falling
     - 21.8 and 25.3 V/us
     - 21.2 and 23.4 V/us
     - 23.9 and 28.7 V/us
   * - settling time constant
     - 3.88 ns
     - 5.58 ns
     - 3.55 ns
   * - droop
     - -0.00057 mV/us
     - -0.00004 mV/us
     - -0.076 mV/us
   * - largest difference from the transistors, nine levels
     - 0.178 mV
     - 0.230 mV
     - 0.213 mV

The specification holds the agreement to 0.5 mV at typical. The pedestal and crosstalk are fitted at 0.15, 0.35, 0.55, 0.75 and 0.95 V with the crosstalk of a mid-range partner into the cell read first taken as zero, and the model interpolates linearly between them. The droop is taken at mid-range. The model takes no bias state, because every read happens at full current. It also leaves out the tracking lag of the input, a delay of about 12 ns common to all channels.

Sequencer
---------

rtl/spemux_sequencer.sv is synthesisable SystemVerilog. It acts in the frame bench through ngspice's d_cosim with Verilator, and goes through the kit's stock OpenROAD flow for sg13g2_stdcell by flow/run.sh (`make flow`). The flow is timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate on cells and nets, one corner at a time, on the routed block with the flow's own extraction, which has one nominal RC set for both corners. The boost enables are flop outputs and are constrained like the read enables.

The read enables are CLK gated, and OpenSTA infers no clock-gating check where the gated clock reaches an output port. flow/timing.tcl therefore finds each of the eight gates, adds setup and hold checks on its enable against the CLK level that opens it, and times the end-of-frame clear from the CLK edge that ends slot 7 to sample and busy. Both are included in the worst slacks below and printed on their own. The return of sample and busy at the end of a frame is held to 5 ns, not the 2 ns of the other outputs, because at least 400 ns of tracking follow it before the next HOLD.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - worst setup slack, slow and fast
     - 0.667 ns
     - CI, flow, routed block
   * - worst hold slack, slow and fast
     - 0.114 ns
     - CI, flow, routed block
   * - clock-gating setup and hold slack of the read enables
     - 199.3 and 0.114 ns
     - CI, flow, routed block
   * - end-of-frame clear, setup and hold slack
     - 2.68 and 0.724 ns
     - CI, flow, routed block
   * - routing and antenna violations
     - 0
     - CI, flow, routed block
   * - standard cells, fill left out
     - 66
     - CI, flow, routed block

The logic bench (`make logic`) runs the sequencer's own test and a bench around the model that converts every slot as an ADC would, from CLK and FIRST, and discards a frame cut by RESET, through HOLD widths, HOLD during a frame, HOLD at its minimum spacing on both sides of both CLK edges, and RESET in mid-frame with HOLD high. Both run with CLK at 2.5 and at 5 MHz, and both check every edge of the boost enables: each rises exactly one slot before its read, falls as its slot ends, never more than two are high, and none is high outside a frame. In the CI run, both reported no failure and no unknown output. The sequencer's test also keeps one case with HOLD edges 2 ns inside the minimum spacing, which is outside the pin rules and is reported on its own.

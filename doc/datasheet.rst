Spemux datasheet
================

Spemux samples eight analog inputs at one instant and then reads them, one at a time, onto a single line that drives your ADC's 2 pF sampling capacitor. A rising edge of HOLD samples every channel. The sequencer then reads one channel on each CLK edge, so at 2.5 MHz the eight channels take 1.6 us, each settled to 1 mV of its final value 150 ns into its 200 ns slot. Spemux is built on IHP SG13G2 with sg13_lv devices only and runs from one supply of 1.08 to 1.32 V.

Each channel is a flip-around sample-and-hold cell with its own two-stage Miller amplifier, after the multiplexer in "Low Power, High Dynamic Range Analogue Multiplexer for Multi-Channel Parallel Recording of Neuronal Signals Using Multi-Electrode Arrays" (sections II.A and II.B). In track, the cell's 1 pF hold capacitor follows its input. On HOLD, the summing plate is released first, which is the sampling instant. When its slot comes, the cell flips the capacitor around its amplifier and drives the line to the held level.

Block diagram
-------------

::

    IN0..IN7 ──► spemux_cell ×8 (four drawn pairs) ──► OUT, the line
    VCM ───────► summing plates and amplifier inputs
    IBIAS ─────► spemux_bias ── 5 uA to each cell
    CLK HOLD RESET ──► input buffers ──► spemux_sequencer ──► sample, track, read0..7, flip0..7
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
     - 2.5 MHz
     - your ADC's conversion clock; each edge starts a slot
   * - HOLD
     - digital input
     - asynchronous
     - a rising edge samples every channel
   * - RESET
     - digital input
     - asynchronous, active high
     - ends any frame and returns the cells to track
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

Each slot opens with the cell's amplifier as a follower, which drives the line to VCM for about 43 ns at typical (39 to 51 ns over the corners) before the capacitor is flipped. The line therefore dips to VCM at the start of every slot, whatever the previous channel held.

OUT is valid only during slots. Between frames no cell drives the line, so it floats near VCM and keeps whatever charge your ADC leaves on it. An ADC that samples outside BUSY reads an undefined level.

Successive rising edges of HOLD must be at least 3.2 us apart at 2.5 MHz, which leaves every input at least 400 ns of track. A HOLD edge during a frame is ignored, and so is one in the half period after BUSY falls, because the end-of-frame clear is still asserted then. HOLD has no minimum width, and a HOLD level left high after a frame starts nothing. RESET clears the sequencer at once and leaves the cells tracking. A frame cut by RESET delivers only the slots before it, and you must discard them.

.. figure:: frame_tt.png

   One frame at typical, from the frame bench on the extracted pairs with the sequencer acting (the clean-clone run of `make check` that the README's results come from, plotted by `make frame-plot`). The line presets to VCM at the start of each slot and then settles to the channel's level.

Timing
------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - condition
   * - CLK frequency
     - 2.5 MHz
     - each slot 200 ns
   * - HOLD to the start of slot 0
     - 2 to 3 CLK periods
     - depends on the phase of HOLD against CLK
   * - HOLD spacing
     - 3.2 us or more
     - rising edge to rising edge
   * - frame, HOLD to the end of slot 7
     - 2.4 to 2.8 us
     -
   * - line preset at the start of a slot
     - 43 ns typical, 39 to 51 ns over the corners
     - model bench fits (extracted pair)
   * - OUT within 1 mV of its final value
     - 150 ns into the slot
     - every corner, frame bench (extracted pairs)

Electrical characteristics
--------------------------

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The source column says what produced each figure. "CI" is the clean-clone run of `make check` whose values the README lists. "Model run" is `make model-run`, which runs the model bench at the three corners on the extracted pair. "Transfer run" is `signoff sim signoff/spemux.toml transfer --corner tt,slow,fast`, one schematic cell on a loaded line. "Extracted" means the four pairs are the netlist extracted from the drawn pair, "schematic" means one cell with estimated wiring, and "model" means the real-number model.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
     - limit
     - source
   * - largest error of a slot, any input
     - 3.35 mV
     - 2.91 mV
     - 3.43 mV
     - 10 mV
     - CI, frame, extracted
   * - amplifier offset, follower level less VCM
     - 0.87 mV
     - 0.62 mV
     - 1.40 mV
     -
     - model run, extracted
   * - static error (OUT less input), 0.15 to 0.95 V
     - -0.8 to 2.5 mV
     -
     -
     -
     - model run, extracted (see the curve below)
   * - gain error
     - -0.15 %
     - -0.17 %
     - -0.15 %
     -
     - transfer run, schematic
   * - transfer error, distance from the best-fit line
     - 0.075 mV
     - 0.062 mV
     - 0.096 mV
     - 1.5 mV
     - CI, transfer, schematic
   * - settling error 150 ns into a slot, 0.8 V between neighbours
     - 0.155 mV
     - 0.384 mV
     - 0.181 mV
     - 1 mV
     - CI, frame, extracted
   * - feedthrough of a 0.4 V input step in hold
     - 0.085 mV
     - 0.075 mV
     - 0.345 mV
     - 1 mV
     - CI, feedthrough, extracted
   * - droop over a 1.6 us frame
     -
     -
     - 0.493 mV
     - 0.5 mV
     - CI, droop, extracted
   * - phase margin of the read loop, worst of 0.15, 0.55, 0.95 V and the preset
     - 68.8 deg
     - 67.5 deg
     - 67.9 deg
     - 55 deg
     - CI, loop, schematic
   * - power, whole frame, bias included
     - 0.96 mW
     -
     -
     - 1.6 mW
     - CI, frame, extracted
   * - held noise, estimate from .noise and kT/C
     - 216 uV
     - 198 uV
     - 249 uV
     - 150 uV (stretch, not met)
     - CI, noise, schematic
   * - SFDR of a channel read first in its pair (IN0, IN2, IN4, IN6)
     - 55.0 dB
     - 57.3 dB
     - 57.9 dB
     -
     - model run, model
   * - SFDR of a channel read second in its pair (IN1, IN3, IN5, IN7)
     - 67.4 dB
     - 69.8 dB
     - 65.2 dB
     -
     - model run, model

The held noise is an estimate, because ngspice has no periodic noise analysis. It adds the kT/C noise of the hold capacitor, over the loop's feedback factor, to the .noise of the read loop biased as in a slot.

The SFDR comes from the model's long record: 4096 frames at the minimum HOLD spacing, with a coherent sine of 0.39 V amplitude about 0.55 V on every channel, each at its own frequency, converted at the end of each slot. No window is applied, since the record is coherent. The channels of a pair differ because of crosstalk between the two cells of a drawn pair (next section).

Crosstalk within a pair
-----------------------

The two cells of each drawn pair (IN0 and IN1, IN2 and IN3, and so on) couple through about 8 fF between their summing nets. The cell read first in the pair carries about 1.7 mV of error per volt of its partner's level at typical, so a full-scale tone on one channel appears on its partner at about -55 dBc. The cell read second sees a nearly constant shift of -1.1 to -1.6 mV. Each pair is extracted alone, so coupling between neighbouring pairs is not in these figures.

The coupling also drifts for some 300 ns after the sampling edge, because the plates of a cell that holds a level near 0.15 V are pushed below ground by the switches' charge and drift back. That drift is what the droop row measures at the fast corner.

Curves
------

.. figure:: settling_tt.png

   Settling of the slot that reads 0.15 V after a channel at 0.55 V, at typical: the extracted pair (a judged run of the model bench) and the model (the same timeline replayed through the fitted model). The right panel shows the last 3 mV. Plotted by `make datasheet-plots` from the model run.

.. figure:: static_error_tt.png

   OUT less the input at the nine levels of the model bench's judged runs at typical, read 0.9 us into the hold, for the extracted pair and the model. The two cells of the pair sit about 2 mV apart, which is their crosstalk. Plotted by `make datasheet-plots` from the model run.

.. figure:: spectrum_tt.png

   Spectrum of IN0 in the model's long record at typical. The largest spur is IN1's tone, through the pair's crosstalk. Plotted by `make datasheet-plots` from the model run.

.. figure:: spemux_pair.png

   The drawn pair, 120 um by 99.3 um, which repeats four times along the line. Written by `make layout-plot` from the GDS that `make layout` draws.

Real-number model
-----------------

model/spemux_model.sv is a real-number SystemVerilog model of the eight cells and the line, for system simulations and long records. It runs in Icarus. Each cell holds its input at the falling edge of sample, plus the offset, a pedestal that depends on its level and the crosstalk of its pair partner, and loses charge at the droop rate. In its slot the line moves toward VCM at the follower's slew rates for the preset time, then slews toward the held value at the read loop's rates and settles exponentially. The model computes the line in closed form at each event, and `line_at(t)` gives it at any time. Its output keeps its last value between slots.

The model bench (`model` in signoff/spemux.toml) fits the parameters to transient runs of the extracted pair on its loaded line, and judges the model at the nine levels 0.15 to 0.95 V against other transient runs that the fit does not use, read later in the hold and against other partners. The runs go side by side, each on its own core. model/spemux_model_fit.svh holds the typical fit, written by `make model-fit`.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - offset
     - 0.87 mV
     - 0.62 mV
     - 1.40 mV
   * - pedestal at 0.15 and 0.95 V
     - 1.94 and -0.29 mV
     - 1.38 and -0.89 mV
     - 1.86 and -0.90 mV
   * - crosstalk into the cell read first, partner at 0.15 and 0.95 V
     - 0.53 and -0.82 mV
     - 0.60 and -0.52 mV
     - -0.76 and -1.21 mV
   * - crosstalk into the cell read second, partner at 0.15 and 0.95 V
     - -1.65 and -1.47 mV
     - -1.14 and -0.98 mV
     - -2.26 and -2.08 mV
   * - preset
     - 43.4 ns
     - 50.4 ns
     - 39.5 ns
   * - slew of the follower, rising and falling
     - 166 and 26 V/us
     - 84 and 22 V/us
     - 181 and 29 V/us
   * - slew of the read loop, rising and falling
     - 14.9 and 14.8 V/us
     - 15.3 and 13.1 V/us
     - 15.2 and 16.7 V/us
   * - settling time constant
     - 7.4 ns
     - 8.9 ns
     - 8.3 ns
   * - droop
     - -0.002 mV/us
     - -0.001 mV/us
     - -0.099 mV/us
   * - largest difference from the transistors, nine levels
     - 0.27 mV
     - 0.21 mV
     - 0.29 mV

The specification holds the agreement to 0.5 mV at typical. The pedestal and crosstalk are fitted at 0.15, 0.35, 0.55, 0.75 and 0.95 V with the crosstalk of a mid-range partner into the cell read first taken as zero, and the model interpolates linearly between them. The droop is taken at mid-range, so the model leaves out the drift of the crosstalk described above, which reaches about 0.35 mV at typical between 100 and 900 ns into the hold. It also leaves out the tracking lag of the input, a delay of about 12 ns common to all channels.

Sequencer
---------

rtl/spemux_sequencer.sv is synthesisable SystemVerilog. It acts in the frame bench through ngspice's d_cosim with Verilator, and goes through the kit's stock OpenROAD flow for sg13g2_stdcell by flow/run.sh (`make flow`). The flow is timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate on cells and nets, one corner at a time, on the routed block with the flow's own extraction, which has one nominal RC set for both corners.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - worst setup slack, slow and fast
     - 0.71 ns
     - CI, flow, routed block
   * - worst hold slack, slow and fast
     - 0.12 ns
     - CI, flow, routed block
   * - routing and antenna violations
     - 0
     - CI, flow, routed block
   * - standard cells, fill left out
     - 58
     - CI, flow, routed block

The logic bench (`make logic`) runs the sequencer's own test and a bench around the model that converts every slot as an ADC would, from CLK and FIRST, and discards a frame cut by RESET, through HOLD widths, HOLD during a frame, HOLD at its minimum spacing on both sides of both CLK edges, and RESET in mid-frame with HOLD high. In the CI run, both reported no failure and no unknown output. The sequencer's test also keeps one case with HOLD edges 2 ns inside the minimum spacing, which is outside the pin rules and is reported on its own.

# Spemux

Spemux is an eight-channel simultaneous sample-and-hold multiplexer for the telemetry ADC of a multi-phase power-management chip, on IHP SG13G2 with sg13_lv devices and one 1.2 V supply. Spemux16 is its sixteen-channel variant on a line twice as long. A rising edge of HOLD samples all eight taps at one instant. The cells are then read one at a time onto a single line, the ADC's 2 pF sampling capacitor, one channel on each CLK edge at 5 MS/s, each settled to 1 mV.

Each channel is a flip-around sample-and-hold cell with its own two-stage Miller amplifier, after the multiplexer in "Low Power, High Dynamic Range Analogue Multiplexer for Multi-Channel Parallel Recording of Neuronal Signals Using Multi-Electrode Arrays" (sections II.A and II.B), moved to a 1.2 V supply and an amplifier input fixed at VCM. A SystemVerilog sequencer opens the sampling switches on HOLD and walks one read enable through the cells on both clock edges, so the line changes channel only on a clock edge. Each amplifier runs at full current only in its own slot and the slot before it, and idles otherwise, so one design meets 5 MS/s and 10 MS/s (CLK at 5 MHz) at about 0.6 mW.

```
 IN0..IN7 (10 kOhm) ──► spemux_cell ×8 (as 4 × spemux_pair) ──► OUT, the line (2 pF)
 VCM ───────────────► summing plates and amplifier inputs
 IBIAS 10 uA ──► spemux_bias ── 8 × (0.66 uA idle or 16 uA full) ──► one per cell
 CLK HOLD RESET ──► spemux_buffer ──► spemux_sequencer (d_cosim) ──► spemux_buffer, spemux_delay,
                                                                      spemux_flipdelay ──► sample, track, read, flip
 spemux_sequencer ──► boost0..7 ──► spemux_bias
 spemux_sequencer ──► BUSY, FIRST
```

The datasheet, doc/datasheet.rst, tells you how to use the IP: pins, frame timing, electrical characteristics at the three corners, the real-number model and the sequencer's implementation.

## Results

Every figure below comes from one run of `make check` in a clean clone (the whole of `.ci/run`), which left them in the values.csv of build/signoff/spemux/spec, build/signoff/spemux_core/spec and build/signoff/spemux_pair/spec (and of the two sixteen-channel configurations, below). The run was on commit de8e5fe. The netlist column says what the bench simulated. "Extracted core" means the netlist that signoff extracts from the drawn core, pairs, bias strip, control columns, shared logic and all the wiring between them; the run's cells.spice begins with "spemux_core, extracted by Magic". "Extracted pair" and "extracted bias strip" are the netlists of those blocks alone, taken from the same drawing, with the other blocks as schematics. "Schematic" benches hold one cell with the estimated wiring of bench/spemux_wires.inc. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

| row | limit | tt | slow | fast | bench | netlist |
|---|---|---|---|---|---|---|
| function, largest slot error | 10 mV | 5.74 mV | 4.90 mV | 6.19 mV | frame | extracted core |
| settling, 150 ns into the slot | 1 mV | 0.008 mV | 0.0045 mV | 0.013 mV | frame | extracted core |
| settling at ss, 85 C, 1.08 V, own row | 1 mV | | 0.026 mV | | frame | extracted core |
| settling at 10 MS/s, 75 ns into the slot (stretch, and own rows at slow and fast) | 1 mV | 0.542 mV | 0.355 mV | 0.500 mV | frame at 5 MHz | extracted core |
| settling at 10 MS/s at ss, 85 C, 1.08 V, own stretch row | 1 mV | | 0.560 mV | | frame at 5 MHz | extracted core |
| power at 5 MS/s | 1.6 mW | 0.614 mW | | | frame | extracted core |
| power at 10 MS/s, own row | 1.6 mW | 0.618 mW | | | frame at 5 MHz | extracted core |
| history, own row | 1 mV | 0.027 mV | 0.016 mV | 0.094 mV | frame | extracted core |
| history at ff, 85 C, 1.08 V, own row | 1 mV | | | 0.079 mV | frame | extracted core |
| feedthrough, largest move of a read output | 1 mV | 0.016 mV | 0.014 mV | 0.052 mV | feedthrough | extracted core |
| hold droop over 1.6 us (and own row at half of it) | 0.5 mV (0.25 mV) | | | 0.085 mV | droop, two cores | extracted core |
| core settling, IN1 then IN2 across a pair boundary | 1 mV | 0.003 mV | 0.0004 mV | 0.008 mV | core | extracted core |
| summing-net coupling between pairs, own row | 1 fF | 0.22 fF | | | wiring | extracted core |
| summing-net coupling inside a pair, own row | 1 fF | 0 fF | | | wiring | extracted core |
| spread of the eight full cell currents, own row | 1 % | 0.085 % | 0.072 % | 0.100 % | bias | extracted bias strip |
| pair settling, the pair alone | 1 mV | 0.009 mV | 0.006 mV | 0.015 mV | pair | extracted pair |
| transfer, distance from the best-fit line | 1.5 mV | 0.072 mV | 0.073 mV | 0.143 mV | transfer | schematic |
| offset yield, 40 mismatch samples within 10 mV | 38 of 40 | | 40 of 40 | | offset | schematic |
| phase margin, worst of read and preset | 55 deg | 73.3 deg | 70.3 deg | 73.8 deg | loop | schematic |
| held noise, estimate (stretch) | 150 uV | 129.3 uV | 135.8 uV | 143.7 uV | noise | schematic |
| model agreement, nine levels | 0.5 mV | 0.178 mV | | | model | extracted pair and model |
| crosstalk into a pair's cell, per volt of its partner, own row | 0.2 mV/V | 0.167 mV/V | | | model | extracted pair |
| lowest SFDR of the eight channels, own row | 74 dB | 75.1 dB | | | model | model |
| line preset that the model fits, own row | 17.8 to 29.6 ns | 22.1 ns | | | model | extracted pair |
| sequencer bench failures and unknown outputs | 0 | 0 and 0 | | | logic | RTL and model |
| setup and hold slack, slow and fast libraries, 5 % derate, gating checks included | 0 ns | 0.667 and 0.114 ns | | | flow | routed |
| routing and antenna violations | 0 | 0 | | | flow | routed |

### Sixteen channels

These figures come from the same run, in build/signoff/spemux16/spec, build/signoff/spemux16_bcs/spec and build/signoff/spemux/spec. "Extracted sixteen-channel core" means the netlist that signoff extracts from the drawn spemux_core16 (its cells.spice begins with "spemux_core16, extracted by Magic"). The far-end deck reads cells 14, 15 and 13 of that core with their enables driven directly. The loop bench holds one schematic cell on the sixteen-channel line, fed by the extracted bias strip of sixteen.

| row | limit | tt | slow | fast | bench | netlist |
|---|---|---|---|---|---|---|
| settling16, 150 ns into the slot | 1 mV | 0.0073 mV | 0.0042 mV | 0.0118 mV | frame16 | extracted sixteen-channel core |
| function, largest slot error, own row | 10 mV | 6.58 mV | 5.56 mV | 7.45 mV | frame16 | extracted sixteen-channel core |
| history, own row | 1 mV | 0.036 mV | 0.023 mV | 0.196 mV | frame16 | extracted sixteen-channel core |
| power, own row | 1.6 mW | 0.941 mW | | | frame16 | extracted sixteen-channel core |
| far-end history at ff, 85 C, 1.08 V, own row | 1 mV | | | 0.289 mV | farend | extracted sixteen-channel core |
| far-end settling at ss, 85 C, 1.08 V, own row | 1 mV | | 0.018 mV | | farend | extracted sixteen-channel core |
| far-end settling at 10 MS/s, 75 ns, own stretch row | 1 mV | 0.528 mV | | | farend at 5 MHz | extracted sixteen-channel core |
| phase margin on the sixteen-channel line, own row | 55 deg | 69.0 deg | 66.1 deg | 69.6 deg | loop16 | schematic cell, extracted bias strip |
| the same at ss, -20 C, 1.08 V with bcs passives, own row | 55 deg | | 57.8 deg | | loop16 (spemux16_bcs) | schematic cell, extracted bias strip |
| spread of the sixteen full cell currents, own row | 1 % | 0.070 % | 0.059 % | 0.083 % | bias16 | extracted bias strip of sixteen |
| half-to-half ratio, sigma of ten mismatch samples, own stretch row | 1 % | 1.21 % | | | bias16 | extracted bias strip of sixteen |
| hold droop over 3.2 us, own row | 0.5 mV | | | 0.168 mV | droop, two cores | extracted eight-channel core |
| sixteen-slot sequencer bench failures and unknown outputs, own rows | 0 | 0 and 0 | | | logic16 | RTL and model |
| sixteen-slot setup and hold slack, own rows | 0 ns | 0.654 and 0.061 ns | | | flow16 | routed |
| sixteen-slot routing and antenna violations, own row | 0 | 0 | | | flow16 | routed |

The half-to-half ratio misses its stretch aim and stands on the pending list. A whole sixteen-slot frame at 10 MS/s, run once outside CI on the extracted core, gave 0.536 mV 75 ns into the worst slot at typical and 0.975 mV at ss, 85 C and 1.08 V (doc/datasheet.rst, Sixteen channels).

The worst slot reaches 1 mV for good 54.9 ns into its 200 ns slot at typical, 65.9 ns at slow and 66.4 ns at fast, and with CLK at 5 MHz 55.5 ns into its 100 ns slot at typical, 66.7 ns at slow, 61.6 ns at fast and 63.9 ns at slow with 85 C, so the same design serves 10 MS/s. `make crossings` runs the shortest benches at the crossings of the ranges, outside CI, and doc/crossings.rst holds its figures.

![One frame at typical](doc/frame_tt.png)

The picture is the frame bench at typical in the clean-clone run, on the extracted core, plotted from its frame.dat with scripts/plot_frame.py as `make frame-plot` does. It shows the line, the eight slot enables and the pins, with a dotted line at each slot boundary.

## Layout

The drawn block is spemux_core, the whole analog core, 538.6 um wide and 200.3 um high (0.108 mm²). `make layout` draws it with layout/spemux_core.tcl in batch Magic from the kit's device generators, joined by straight wires and vias, writes build/layout/spemux_core.gds and its abstract view build/layout/spemux_core.lef (Magic's `lef write -hide -toplayer`), copies the pair and the bias strip out of the core's GDS as GDS files of their own, and adds the EXTBlock that Magic leaves out over the nulling resistors. GDS and LEF are never committed.

![The drawn core](doc/spemux_core.png)

From the south edge, which faces the sequencer, the core holds these rows:

| row | size | contents |
|---|---|---|
| control columns | 8 × 60 um by 17.4 um | one under each cell: its read buffer, boost buffer and flip delay (a 15 um MIM ramp); cell 1 of each pair takes the mirror image |
| shared logic | 36.6 um by 17.4 um, east of the columns | the buffers of CLK, HOLD, RESET, BUSY and FIRST, the sample buffer, the track delay and the track buffer |
| bias strip | 480 um by 30 um | the mirror of spemux_bias, described below |
| input channel | 12 um | IN0 to IN7, each on a Metal3 track the length of the row between two vss shields, rising on Metal4 to its cell |
| pair tiles | 4 × 120 um by 135.4 um | the drawn pair, described below |

The bias strip's mirror is one row of 50 fingers of 4 um by 2 um between a dummy at each end. Each output's six full-current fingers and the reference's two are interleaved so that every output has the reference's centroid. The cancel fingers (two an output) stand in a row of their own, in the order 0 to 7 then 7 to 0 between dummies, and the eight idle fingers (4 um by 8 um) in a third row. Each output's boost switch, cascode and inverter sit within 6 um of its output riser, which runs straight up to its cell and down to its flip delay on Metal2. Read and flip of each cell rise from its column on Metal4 through the bias strip, which holds no Metal4, and the line, VCM, sample and track run the length of the row on the buses of the pair tiles. Metal4 straps at both ends join every row's VDD and VSS rails.

| port | layer | edge |
|---|---|---|
| in0 to in7, vcm, ibias, out | Metal3 | west |
| vdd, vss | Metal4 straps | west (and east, unlabelled) |
| clk, hold, reset, busy, first, clk_logic, hold_logic, reset_logic, sample_logic, busy_logic, first_logic | Metal2 | south, at the shared logic |
| read_logic0 to read_logic7, boost_logic0 to boost_logic7 | Metal2 | south, at each cell's column |

The extracted core holds 1508 transistors, 49 MIMs, 8 nulling resistors and 3580 wiring capacitors, because every drawn finger becomes a device of the netlist that the benches simulate.

The pair tile holds two adjacent cells, 120 um by 135.4 um. From the bottom, it holds the two amplifiers as mirror images, the two switch blocks, a routing channel and the row of hold capacitors. Each hold capacitor is four unit MIMs of 12.86 um, and the eight units of the pair stand in one common-centroid row in the order A B B A B A A B. The summing node is the top plate of each unit, so the signal plate shields it from the substrate. Each top plate is contacted by a 2 um strip down its middle, each cell's summing bus runs on its own side of the row, and a Metal2 strip tied to vss runs along each tile edge, so the two summing nets of a pair stay more than 8 um apart. Each amplifier's bias mirror is two rows of 8 um by 2 um fingers, each row sink, tail, diode, tail, sink about one centre, so the 2:12:24 ratio of diode, tail and sink is set by whole fingers. Its input pair is placed dummy, A B B A A B B A, dummy, its load and output stage are drawn in fingers of 9.3 and 10 um, and its 3.3 pF Miller capacitor takes the lower outer corner of the tile. Every switch is one finger. The extracted pair holds 298 transistors.

![The drawn pair](doc/spemux_pair.png)

signoff/spemux_core.toml checks the core: DRC in the kit's KLayout deck, LVS against ip/spemux_core.sp, extraction, the LEF, the row core_settling and the own rows on summing-net coupling and the spread of the cell currents, and the planted fault read_logic_swapped_pins, which LVS must catch. signoff/spemux_pair.toml checks the drawn pair alone the same way, with its row pair_settling and its planted fault. From the extraction of the core, 0.22 fF joins the summing nets of neighbouring pairs at each of the three tile boundaries and none joins the two summing nets of a pair (wiring bench). The line carries 133 fF of wiring, VCM 214 fF, sample 125 fF and track 104 fF, and every input 162 to 164 fF, 0.6 fF of it to the other inputs (the same extraction, read outside CI).

The sixteen-channel block spemux_core16 is drawn by layout/spemux_core16.tcl with the same procedures and a tile count of eight: eight pair tiles, sixteen control columns, the two-half bias strip spemux_bias16 (960 um by 30 um) and the shared logic, 1018.6 um by 210.7 um. Its input channel holds sixteen tracks between seventeen vss shields, and its line carries 266 fF of wiring. signoff/spemux16.toml checks its DRC, LVS, extraction and LEF with its rows.

![The drawn sixteen-channel core](doc/spemux_core16.png)

## Pins

| pin | kind | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | sg13_lv devices only |
| IN0 to IN7 | analog input | 0.15 to 0.95 V | from 10 kOhm sources |
| VCM | analog input | 0.70 V | from 100 Ohm or less |
| IBIAS | current input | 10 uA | sunk by an NMOS diode |
| CLK | digital input | 2.5 MHz, or 5 MHz for 10 MS/s | each edge starts a slot |
| HOLD | digital input | asynchronous | a rising edge samples every channel |
| RESET | digital input | asynchronous, active high | assert after power-up; ends any frame and returns the cells to track |
| OUT | analog output | 0.15 to 0.95 V | the line |
| BUSY | digital output | | high from the sampling edge until the last slot ends |
| FIRST | digital output | | high exactly during slot 0, which reads IN0 |

Slot k reads INk. Slot 0 starts on a rising CLK edge two or three periods after HOLD, depending on where HOLD falls against CLK, so you must take the channel order from FIRST, not from a count of edges after HOLD or BUSY. Slot 1 starts on the next falling edge and the slots alternate edges from there. The value of a slot is the line just before the edge that ends it.

Successive rising edges of HOLD must be at least 3.2 us apart at 2.5 MHz and 1.8 us apart at 5 MHz. A HOLD edge in the half period after BUSY falls is not seen, because the end-of-frame clear is still asserted then.

Each slot opens with the cell's amplifier as a follower driving the line to VCM before its capacitor is flipped. The preset lasts 22.3 to 22.7 ns at typical, 27.3 to 27.7 ns at slow and 19.7 to 20.1 ns at fast (frame bench on the extracted core), timed by a copy of the cell's full bias current that discharges a small MIM. Without it, a cell that holds 0.15 V and is flipped onto a line left at 0.95 V lifts its summing plate above VDD at low supply and loses charge.

The sixteen-channel core has IN0 to IN15 and reads them in slots 0 to 15, 3.2 us at 2.5 MHz. BUSY falls at the end of slot 15, and successive rising edges of HOLD must be at least 4.8 us apart at 2.5 MHz and 2.6 us at 5 MHz.

OUT is valid only during slots. Between frames no cell drives the line, so it keeps the level of the last slot, changed only by whatever charge your ADC leaves on it. An ADC that samples outside BUSY reads an undefined level.

## Use

You need the tools that the chip machines carry: ngspice 45 with Verilator for d_cosim, Icarus Verilog, Magic and KLayout, the SG13G2 PDK in `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. Every row that binds has a bench. The pending list holds three items: the preset's span over the corners, which the redraw in wider fingers left outside the 21 to 28 ns that the plan gives, the own stretch row on the half-to-half ratio of the bias strip of sixteen (1.21 % at one sigma against 1 %), and the CPU time of CI. In the last clean-clone run of `make check`, signoff/spemux.toml (the specification on the extracted core), signoff/spemux16.toml and signoff/spemux16_bcs.toml (the sixteen-channel core), signoff/spemux_core.toml (the drawn core) and signoff/spemux_pair.toml (the drawn pair) all ended in `SIGNOFF PASS`, with every row of the specification and every binding own row met, all seven planted faults caught and 69 script tests passed. The run took 36.4 minutes on 8 cores and 174.2 CPU-minutes, 9.2 over the 165 CPU-minutes that keep CI within about 90 minutes on 2 cores (see doc/cpu_time.rst).

These commands build and check everything:

```
make layout       # draw both cores in batch Magic: build/layout/spemux_core.gds, spemux_core16.gds and their LEFs
make layout-plot  # doc/spemux_core.png, doc/spemux_core16.png and doc/spemux_pair.png from those GDS files
make frame-plot   # one frame at typical, and doc/frame_tt.png
make crossings    # the shortest benches at the crossings of the ranges, outside CI
make logic        # the sequencer test and the sequencer bench around the model
make logic16      # the same at sixteen slots
make flow         # the sequencer through the stock OpenROAD flow, build/flow
make flow16       # the sixteen-slot sequencer through the same flow, build/flow16
make model-run    # the model bench at tt, slow and fast, build/model
make model-fit    # model/spemux_model_fit.svh from the typical model run
make datasheet-plots  # the datasheet's curves from the typical model run
make check        # signoff run on every configuration in signoff/, then the script tests
```

`make check` prints the pending list first. `.ci/run` installs the Python packages of requirements.txt and runs `make check`.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, from spemux_core and spemux_core16 down |
| layout/ | the Magic scripts that draw spemux_core and spemux_core16, and their block files: the pair and its amplifier and switches, the bias strip, the control columns and shared logic, and their leaf blocks |
| rtl/ | the sequencer, with its slot count as a parameter, and its d_cosim wrappers of eight and sixteen slots |
| model/ | the real-number model, its typical fit, and the record and replay benches that run it |
| flow/ | the OpenROAD flow script, configuration and constraints of the sequencer |
| bench/ | ngspice decks, one a bench, and their shared fixtures |
| scripts/ | the measurement scripts that the frame, core and feedthrough benches run, the feedthrough and model benches, which run their decks side by side, the core's wiring figures, the spectrum script, the logic bench script, and the GDS post-processing and picture scripts |
| signoff/ | the locked limits, the configurations of the specification, of the drawn core, of the drawn pair and of the sixteen-channel core, and the pending list |
| tests/ | tests of the scripts and the sequencer, with their cases, and the planted faults |
| doc/ | the datasheet, design review, design notes, crossings, CPU times and pictures |

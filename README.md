# Spemux

Spemux is an eight-channel simultaneous sample-and-hold multiplexer for the telemetry ADC of a multi-phase power-management chip, on IHP SG13G2 with sg13_lv devices and one 1.2 V supply. A rising edge of HOLD samples all eight taps at one instant. The cells are then read one at a time onto a single line, the ADC's 2 pF sampling capacitor, one channel on each CLK edge at 5 MS/s, each settled to 1 mV.

Each channel is a flip-around sample-and-hold cell with its own two-stage Miller amplifier, after the multiplexer in "Low Power, High Dynamic Range Analogue Multiplexer for Multi-Channel Parallel Recording of Neuronal Signals Using Multi-Electrode Arrays" (sections II.A and II.B), moved to a 1.2 V supply and an amplifier input fixed at VCM. A SystemVerilog sequencer opens the sampling switches on HOLD and walks one read enable through the cells on both clock edges, so the line changes channel only on a clock edge.

```
 IN0..IN7 (10 kOhm) ──► spemux_cell ×8 (as 4 × spemux_pair) ──► OUT, the line (2 pF)
 VCM ───────────────► summing plates and amplifier inputs
 IBIAS 10 uA ──► spemux_bias ── 8 × 5 uA ──► one per cell
 CLK HOLD RESET ──► spemux_buffer ──► spemux_sequencer (d_cosim) ──► spemux_buffer, spemux_delay,
                                                                      spemux_flipdelay ──► sample, track, read, flip
 spemux_sequencer ──► BUSY, FIRST
```

## Results

Every figure below comes from `signoff sim signoff/spemux.toml BENCH --corner CORNER`, on the schematic with estimated wire loads. Nothing is extracted yet. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function, largest slot error | 10 mV | 2.02 mV | 2.73 mV | 2.26 mV | frame |
| settling, 150 ns into the slot | 1 mV | 0.056 mV | 0.19 mV | 0.084 mV | frame |
| power | 1.6 mW | 0.96 mW | | | frame |
| history, own row | 1 mV | 0.024 mV | 0.007 mV | 0.098 mV | frame |
| history at ff, 85 C, 1.08 V, own row | 1 mV | | | 0.064 mV | frame |
| transfer, distance from the best-fit line | 1.5 mV | 0.076 mV | 0.061 mV | 0.096 mV | transfer |
| feedthrough, largest move of a read output | 1 mV | 0.40 mV | 0.37 mV | 0.46 mV | feedthrough |
| offset yield, 40 mismatch samples within 10 mV | 38 of 40 | | 40 of 40 (sigma 1.9 mV) | | offset |
| hold droop over 1.6 us | 0.5 mV | 0.041 mV | | 0.136 mV | droop |
| phase margin, worst held level | 55 deg | 68.8 deg | 67.5 deg | 67.9 deg | loop |
| held noise, estimate (stretch) | 150 uV | 216 uV | 198 uV | 249 uV | noise |
| settling at 10 MS/s, 75 ns into the slot (stretch) | 1 mV | 91 mV | | | frame at 5 MHz |

The feedthrough figure is set by the estimated 1 fF between each input wire and its summing plate, which the layout must keep. `make check` makes the whole table again, and its report is build/signoff/spemux/report.json.

![One frame at typical](doc/frame_tt.png)

The picture is written by `make frame-plot` from the frame bench at typical. It shows the line, the eight slot enables and the pins, with a dotted line at each slot boundary.

## Pins

| pin | kind | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | sg13_lv devices only |
| IN0 to IN7 | analog input | 0.15 to 0.95 V | from 10 kOhm sources |
| VCM | analog input | 0.70 V | from 100 Ohm or less |
| IBIAS | current input | 10 uA | sunk by an NMOS diode |
| CLK | digital input | 2.5 MHz | each edge starts a slot |
| HOLD | digital input | asynchronous | a rising edge samples every channel |
| RESET | digital input | asynchronous, active high | ends any frame and returns the cells to track |
| OUT | analog output | 0.15 to 0.95 V | the line |
| BUSY | digital output | | high from the sampling edge until the last slot ends |
| FIRST | digital output | | high exactly during slot 0, which reads IN0 |

Slot k reads INk. Slot 0 starts on a rising CLK edge two or three periods after HOLD, depending on where HOLD falls against CLK, so you must take the channel order from FIRST, not from a count of edges after HOLD or BUSY. Slot 1 starts on the next falling edge and the slots alternate edges from there. The value of a slot is the line just before the edge that ends it.

Successive rising edges of HOLD must be at least 3.2 us apart at 2.5 MHz. A HOLD edge in the half period after BUSY falls is not seen, because the end-of-frame clear is still asserted then.

Each slot opens with the cell's amplifier as a follower driving the line to VCM for about 40 ns before its capacitor is flipped. Without this preset, a cell that holds 0.15 V and is flipped onto a line left at 0.95 V lifts its summing plate above VDD at low supply and loses charge.

## Use

You need the tools that the chip machines carry: ngspice 45 with Verilator for d_cosim, Icarus Verilog, the SG13G2 PDK in `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and that is the verdict `make check` gives now, with 12 of the 17 items of its spec check met and the five rows that have no bench yet pending.

Two commands do everything:

```
make frame-plot   # one frame at typical, and doc/frame_tt.png
make check        # signoff run on every configuration in signoff/, then the script tests
```

`make check` prints the pending list first. `.ci/run` installs the Python packages of requirements.txt and runs `make check`.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, from spemux_core down |
| rtl/ | the sequencer and its d_cosim wrapper |
| bench/ | ngspice decks, one a bench, and their shared fixtures |
| scripts/ | the measurement scripts that the frame and feedthrough benches run |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the scripts and the sequencer, with their cases |
| doc/ | design review, design notes and CPU times |

## Not done yet

These parts are not built, and each stands in signoff/pending with its reason:

- the drawn pair (layout/spemux_pair.tcl), its configuration of kind analog, and the extracted pair in the frame and feedthrough benches
- the run at the crossings that the specification's ranges allow
- the real-number model, its model bench and the sequencer bench around it
- the sequencer through the OpenROAD flow
- the datasheet
- the four planted faults

Crossings
=========

The three sign-off corners join each process extreme to its own extremes of temperature, supply and passives: slow process with -20 C, 1.08 V and wcs passives, fast process with 85 C, 1.32 V and bcs passives. The specification allows any combination within its ranges, so the crossings run also pairs them the other way. bench/crossings.toml includes signoff/spemux.toml and adds the corners below. CI never runs it.

The first section below holds the run on the finished design, the drawn eight-channel core and the sixteen-channel core. The sections after it keep the earlier runs.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - supply
     - passives
   * - slow_hot
     - ss
     - 85 C
     - 1.08 V
     - wcs
   * - slow_hot_bcs
     - ss
     - 85 C
     - 1.08 V
     - bcs
   * - fast_low
     - ff
     - 85 C
     - 1.08 V
     - bcs
   * - fast_low_wcs
     - ff
     - 85 C
     - 1.08 V
     - wcs
   * - fast_cold
     - ff
     - -20 C
     - 1.32 V
     - bcs
   * - slow_bcs
     - ss
     - -20 C
     - 1.08 V
     - bcs
   * - fast_wcs
     - ff
     - 85 C
     - 1.32 V
     - wcs

Results on the finished design
------------------------------

These figures come from one run of ``make crossings JOBS=4`` on the finished design (116.7 CPU-minutes and 39.7 minutes on 8 cores). The frames and the droop bench simulate the extracted eight-channel core, the far-end deck the extracted sixteen-channel core, and the bias bench the extracted strip of sixteen. The loop, transfer and offset benches hold one schematic cell, and the sixteen-channel loop bench one schematic cell on the sixteen-channel line fed by the extracted strip of sixteen. Each figure is as the bench printed it in the run folder of its crossing.

Every row was met at every crossing but one case. The droop deck at fast_cold, which now also reads cells 6 and 0 for the 3.2 us hold, stopped with "timestep too small" at the flip of cell 6. The deck now carries 100 aF on every node (see the design notes), and the same command run again on it (``signoff sim bench/crossings.toml droop --corner fast_cold``) met every droop row. That rerun's figures stand in the table, marked. The other six droop runs of the table were made before that change. At the fast corner the change moved the droop from 0.0847 to 0.0851 mV and the droop over 3.2 us from 0.167 to 0.168 mV.

.. list-table:: Cell benches (loop, transfer and offset on one schematic cell, droop on two extracted cores)
   :header-rows: 1

   * - corner
     - phase_margin_deg
     - idle_margin_deg
     - systematic_offset_mv
     - error_mv
     - lag_spread_ns
     - gain_error_pct
     - transfer offset_mv
     - offset_mv
     - droop_mv
     - droop_3200_mv
   * - slow_hot
     - 73.9
     - 75.8
     - 0.56
     - 0.155
     - 1.42
     - -0.341
     - -0.54
     - 0.08
     - 0.045
     - 0.085
   * - slow_hot_bcs
     - 66.7
     - 74.4
     - 0.56
     - 0.149
     - 1.22
     - -0.345
     - -0.78
     - -0.14
     - 0.055
     - 0.102
   * - fast_low
     - 72.2
     - 74.1
     - 1.07
     - 0.206
     - 0.75
     - -0.354
     - -0.33
     - 0.34
     - 0.073
     - 0.127
   * - fast_low_wcs
     - 78.9
     - 75.7
     - 1.07
     - 0.196
     - 0.83
     - -0.350
     - -0.07
     - 0.57
     - 0.061
     - 0.104
   * - slow_bcs
     - 62.4
     - 75.6
     - -0.23
     - 0.072
     - 1.70
     - -0.262
     - -1.64
     - -1.18
     - 0.002
     - 0.008
   * - fast_cold
     - 74.3
     - 75.4
     - 0.28
     - 0.101
     - 0.65
     - -0.159
     - -2.44
     - -2.11
     - 0.007 (rerun)
     - 0.004 (rerun)
   * - fast_wcs
     - 81.4
     - 75.5
     - 1.08
     - 0.145
     - 0.66
     - -0.213
     - -1.40
     - -1.04
     - 0.068
     - 0.136

.. list-table:: Frame at 2.5 MHz on the extracted eight-channel core, at each crossing's own supply and temperature
   :header-rows: 1

   * - corner
     - max_error_mv
     - settle_error_mv
     - settle_time_ns
     - history_mv
     - power_mw
     - preset, ns
   * - slow_hot
     - 6.00
     - 0.026
     - 78.1
     - 0.062
     - 0.530
     - 25.0 to 25.4
   * - slow_hot_bcs
     - 6.12
     - 0.014
     - 72.0
     - 0.065
     - 0.530
     - 20.7 to 21.0
   * - fast_low
     - 6.86
     - 0.024
     - 67.1
     - 0.079
     - 0.584
     - 17.7 to 18.0
   * - fast_low_wcs
     - 6.65
     - 0.030
     - 59.0
     - 0.068
     - 0.584
     - 21.4 to 21.8
   * - slow_bcs
     - 5.10
     - 0.004
     - 65.7
     - 0.021
     - 0.513
     - 22.7 to 23.1
   * - fast_cold
     - 5.69
     - 0.004
     - 46.1
     - 0.028
     - 0.708
     - 19.8 to 20.2
   * - fast_wcs
     - 6.09
     - 0.024
     - 61.8
     - 0.076
     - 0.733
     - 23.9 to 24.4

The worst phase margin is again at slow_bcs, 62.4 degrees, and the largest slot error 6.86 mV at fast_low. The shortest preset, 17.7 ns at fast_low, still keeps history at 0.079 mV.

.. list-table:: Sixteen channels: loop on the sixteen-channel line, bias strip of sixteen, and the far-end deck at 2.5 MHz
   :header-rows: 1

   * - corner
     - phase_margin_deg
     - full_spread_pct
     - max_error_mv
     - settle_error_mv
     - settle_time_ns
     - history_mv
     - preset, ns
   * - slow_hot
     - 69.9
     - 0.077
     - 4.28
     - 0.018
     - 81.6
     - 0.263
     - 24.7 to 25.0
   * - slow_hot_bcs
     - 62.4
     - 0.077
     - 4.64
     - 0.008
     - 69.2
     - 0.291
     - 20.5 to 20.8
   * - fast_low
     - 68.1
     - 0.071
     - 5.71
     - 0.018
     - 65.0
     - 0.289
     - 17.4 to 17.7
   * - fast_low_wcs
     - 75.2
     - 0.071
     - 5.29
     - 0.023
     - 73.4
     - 0.264
     - 21.1 to 21.4
   * - slow_bcs
     - 57.8
     - 0.059
     - 3.32
     - 0.002
     - 65.3
     - 0.090
     - 22.5 to 22.9
   * - fast_cold
     - 69.7
     - 0.066
     - 4.24
     - 0.003
     - 54.9
     - 0.035
     - 19.4 to 19.8
   * - fast_wcs
     - 77.7
     - 0.083
     - 4.88
     - 0.014
     - 57.4
     - 0.118
     - 23.5 to 23.9

The sixteen-channel line leaves 57.8 degrees at slow_bcs, 2.8 degrees above the row, which signoff/spemux16_bcs.toml holds in CI as an own row. The far-end deck's worst slot reaches 1 mV for good 81.6 ns into its slot at slow_hot, and the far-end history stays within 0.29 mV at every crossing.

Running the crossings
---------------------

You run the whole set with::

   make crossings JOBS=3 SIM_FLAGS=--schematic

It runs the shortest bench of each block once at every crossing. The loop, transfer, droop and offset benches write to build/crossings/cells, and the frame to build/crossings/frame_low (the five corners at 1.08 V) and build/crossings/frame_high (the two at 1.32 V). bench/crossings16.toml adds the same corners to signoff/spemux16.toml, and the sixteen-channel loop and bias benches write to build/crossings/cells16 and the far-end deck to build/crossings/farend_VDD_TEMP, with supply, temperature and clock pinned to each crossing's own. Without SIM_FLAGS, the frame and droop benches simulate the drawn pair wherever signoff/spemux.toml names its layout. The target fails if any row is missed, after every command has run. It takes about 40 minutes on 8 cores.

Two things differ from a sign-off run:

- signoff sim takes no single mismatch sample, so offset runs once with ``--samples 0``. That leaves out the yield row and simulates one cell without mismatch.
- The rows history_low_supply and the 10 MS/s rows move the supply and the clock. The frame commands pin both to the corner's own values (``--at vdd=1.08 --at clk_mhz=2.5`` or ``--at vdd=1.32 --at clk_mhz=2.5``), so each crossing runs one frame at 2.5 MHz. The row settling_hot_low_supply still adds a frame at 85 C to each slow-process crossing, which at slow_hot and slow_hot_bcs repeats the same condition.

Results with slot-ahead bias, before the redraw
-----------------------------------------------

Every row was met at every crossing. The figures are as the benches printed them, each from the run folder of its crossing under build/crossings. The frame at fast_cold ran out of signoff's half hour while a clean-clone CI run shared the machine, and its figures come from the same command run again alone (``signoff sim bench/crossings.toml frame --corner fast_cold --at vdd=1.32 --at clk_mhz=2.5 --out build/crossings/frame_rerun``), which met every row.

.. list-table:: Cell benches (loop, transfer and offset on one schematic cell, droop on the extracted pairs)
   :header-rows: 1

   * - corner
     - phase_margin_deg
     - idle_margin_deg
     - systematic_offset_mv
     - error_mv
     - lag_spread_ns
     - offset_mv
     - droop_mv
   * - slow_hot
     - 73.1
     - 75.1
     - 0.62
     - 0.145
     - 1.42
     - 0.12
     - 0.046
   * - slow_hot_bcs
     - 66.4
     - 73.8
     - 0.62
     - 0.150
     - 1.22
     - -0.09
     - 0.055
   * - fast_low
     - 71.4
     - 73.2
     - 1.12
     - 0.173
     - 0.75
     - 0.38
     - 0.096
   * - fast_low_wcs
     - 77.8
     - 74.7
     - 1.12
     - 0.179
     - 0.83
     - 0.61
     - 0.079
   * - slow_bcs
     - 62.5
     - 75.1
     - -0.17
     - 0.061
     - 1.70
     - -1.13
     - 0.001
   * - fast_cold
     - 73.6
     - 74.5
     - 0.29
     - 0.098
     - 0.65
     - -2.11
     - 0.007
   * - fast_wcs
     - 80.1
     - 74.5
     - 1.10
     - 0.140
     - 0.66
     - -1.03
     - 0.055

.. list-table:: Frame on the extracted pairs
   :header-rows: 1

   * - corner
     - preset_min_ns
     - settle_error_mv
     - settle_time_ns
     - history_mv
     - max_error_mv
     - power_mw
   * - slow_hot
     - 25.4
     - 0.037
     - 86.2
     - 0.113
     - 5.02
     - 0.458
   * - slow_hot_bcs
     - 21.2
     - 0.042
     - 75.6
     - 0.112
     - 5.05
     - 0.458
   * - fast_low
     - 18.4
     - 0.042
     - 70.2
     - 0.136
     - 6.01
     - 0.497
   * - fast_low_wcs
     - 22.1
     - 0.039
     - 77.7
     - 0.148
     - 5.91
     - 0.498
   * - slow_bcs
     - 22.9
     - 0.032
     - 69.7
     - 0.072
     - 3.58
     - 0.443
   * - fast_cold
     - 20.8
     - 0.034
     - 61.1
     - 0.095
     - 3.57
     - 0.607
   * - fast_wcs
     - 24.9
     - 0.030
     - 61.7
     - 0.098
     - 4.61
     - 0.625

The least margins are these. The read loop's phase margin falls to 62.5 degrees at slow_bcs (slow process, -20 C, bcs passives, whose smaller Miller capacitor moves the crossover up), above the 55 degree row but below the 65 degrees that the amplifier is sized for at the sign-off corners. The worst slot reaches 1 mV for good 86 ns into its 200 ns slot at slow_hot, so settling at 150 ns holds with a wide margin, and the largest slot error rises to about 6 mV at fast process and 1.08 V against 10 mV. The droop stays under 0.1 mV, less than half of the own row droop_half.

Earlier results with one fixed current
--------------------------------------

The sections below were made before slot-ahead bias, on the first drawn pair, whose amplifiers ran at 5 uA each with a 0.7 pF Miller capacitor and a preset of about 43 ns. They are kept as the record of that design.

Line preset
~~~~~~~~~~~

Each slot opens with switches C and B of the reading cell closed, so the amplifier as a follower takes the line to VCM before A and D flip the hold capacitor. spemux_flipdelay sets the length of this preset. While read is low a PMOS holds an 86 fF MIM at VDD. When read rises, a 1 uA sink discharges it, and flip rises once the ramp crosses the threshold of the late inverter, near half the supply. The sink is one 2 um by 2 um finger mirrored from the bias net of the cell that the delay flips (biasK in spemux_core), and IBIAS is fixed. The preset then depends mainly on the MIM and the supply. Temperature moves it by less than a tenth, through the inverter threshold (50.6 ns at slow process and -20 C, 46.6 ns at 85 C). The line's load is the ADC's MIM, so the preset follows the wcs and bcs corners as the slewing of the line does.

scripts/settling.py prints the preset of every slot as ``slotK_preset_ns``, from the rise of readK through VDD/2 to the rise of flipK through VDD/2. ``preset_ns`` is the longest of the eight and ``preset_min_ns`` the shortest. The frame bench writes flip0 to flip7 into frame.dat for this.

The former delay discharged a 10 um MIM through a long weak NMOS (0.3 um by 18 um), so its length followed that device's mobility and gate drive. The table compares it with the present delay. The figures before the change were made with the former spemux_flipdelay by ``signoff sim signoff/spemux.toml frame --corner tt --at clk_mhz=2.5 --at vdd=1.2`` and ``signoff sim signoff/spemux.toml frame --corner slow --at temp=85 --at clk_mhz=2.5 --at vdd=1.08``, at a time when no pair layout was configured. The figures after it come from the same commands with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - condition
     - delay
     - preset_ns
     - settle_error_mv
     - history_mv
     - max_error_mv
   * - tt
     - long NMOS
     - 42.39
     - 0.0697
     - 0.0237
     - 1.9573
   * - tt
     - current sink
     - 42.67
     - 0.1016
     - 0.0212
     - 1.9677
   * - slow, 85 C
     - long NMOS
     - 72.69
     - 3.6775
     - 0.0481
     - 2.5882
   * - slow, 85 C
     - current sink
     - 46.65
     - 0.3894
     - 0.0669
     - 2.6894

The design review gives 5.68 mV for the former delay at slow process and 85 C. That run still had the cell's estimated wiring on the line.

Sign-off corners
~~~~~~~~~~~~~~~~

The frame bench was run once at each sign-off corner and at the two conditions of the own rows, with the present delay. Each figure is as the bench printed it.

.. list-table::
   :header-rows: 1

   * - condition
     - command
     - preset_ns (shortest)
     - settle_error_mv
     - history_mv
     - max_error_mv
     - power_mw
   * - tt
     - ``signoff sim signoff/spemux.toml frame --corner tt --schematic --at clk_mhz=2.5 --at vdd=1.2``
     - 42.67 (42.64)
     - 0.1016
     - 0.0212
     - 1.9677
     - 0.9613
   * - slow
     - ``signoff sim signoff/spemux.toml frame --corner slow --schematic --at clk_mhz=2.5 --at vdd=1.08``
     - 50.60 (50.57)
     - 0.2070
     - 0.0052
     - 2.6460
     - 0.8174
   * - fast
     - ``signoff sim signoff/spemux.toml frame --corner fast --schematic --at clk_mhz=2.5 --at vdd=1.32``
     - 38.23 (38.20)
     - 0.1161
     - 0.0776
     - 2.2933
     - 1.1110
   * - slow, 85 C
     - ``signoff sim signoff/spemux.toml frame --corner slow --schematic --at temp=85 --at vdd=1.08 --at clk_mhz=2.5``
     - 46.65 (46.59)
     - 0.3894
     - 0.0669
     - 2.6894
     - 0.8306
   * - fast, 1.08 V
     - ``signoff sim signoff/spemux.toml frame --corner fast --schematic --at vdd=1.08 --at clk_mhz=2.5``
     - 33.96 (33.92)
     - 0.1014
     - 0.0301
     - 2.9522
     - 0.8868

Power is judged at tt only. Its figures at the other conditions are printed for reference.

Results at the crossings on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row that the benches carry was met at every crossing, except offset_yield, which ``--samples 0`` leaves out. The frame figures come from ``make crossings JOBS=3 SIM_FLAGS=--schematic``, that is from the two frame commands of the target with ``--schematic``.

.. list-table:: Frame
   :header-rows: 1

   * - corner
     - preset_ns (shortest)
     - settle_error_mv
     - history_mv
     - max_error_mv
     - power_mw
   * - slow_hot
     - 46.65 (46.59)
     - 0.3894
     - 0.0669
     - 2.6894
     - 0.8306
   * - slow_hot_bcs
     - 38.79 (38.73)
     - 0.0948
     - 0.0368
     - 2.1979
     - 0.8303
   * - fast_low
     - 33.96 (33.92)
     - 0.1014
     - 0.0301
     - 2.9522
     - 0.8868
   * - fast_low_wcs
     - 40.91 (40.87)
     - 0.2391
     - 0.1082
     - 3.4280
     - 0.8873
   * - fast_cold
     - 38.54 (38.51)
     - 0.0324
     - 0.0119
     - 2.6815
     - 1.1084
   * - slow_bcs
     - 42.20 (42.16)
     - 0.0327
     - 0.0180
     - 2.6394
     - 0.8171
   * - fast_wcs
     - 46.08 (46.04)
     - 0.2835
     - 0.0505
     - 2.0810
     - 1.1119

The cell benches come from the first command of the target, ``signoff sim bench/crossings.toml loop transfer droop offset --corner slow_hot,slow_hot_bcs,fast_low,fast_low_wcs,slow_bcs,fast_cold,fast_wcs --samples 0 --schematic -j 3 --out build/crossings/cells``. None of them contains the flip delay.

.. list-table:: Cell benches
   :header-rows: 1

   * - corner
     - phase_margin_deg
     - idle_margin_deg
     - transfer error_mv
     - droop_mv
     - offset_mv
     - in_window
   * - slow_hot
     - 70.15
     - 94.16
     - 0.1256
     - 0.2116
     - 0.5987
     - 1
   * - slow_hot_bcs
     - 63.86
     - 85.85
     - 0.0816
     - 0.0566
     - 0.4027
     - 1
   * - fast_low
     - 68.00
     - 88.88
     - 0.1350
     - 0.0660
     - 0.6445
     - 1
   * - fast_low_wcs
     - 74.02
     - 97.47
     - 0.1629
     - 0.1550
     - 0.8509
     - 1
   * - fast_cold
     - 67.27
     - 95.49
     - 0.1246
     - 0.0260
     - -1.8358
     - 1
   * - slow_bcs
     - 60.45
     - 87.26
     - 0.0469
     - 0.0362
     - -0.6408
     - 1
   * - fast_wcs
     - 74.54
     - 99.72
     - 0.1045
     - 0.1436
     - -0.7449
     - 1

The least phase margin is 60.45 degrees, at slow_bcs, against the 55 degrees of the row. The droop row is judged at fast only. Droop at slow_hot (0.21 mV) is the largest of the crossings and still under its 0.5 mV limit.

Results at the crossings on the extracted pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the pair was drawn, the frame figures were made again with ``make crossings JOBS=7``, which simulates the extracted pair, and the droop figures with ``signoff sim bench/crossings.toml droop --corner slow_hot,slow_hot_bcs,fast_low,fast_low_wcs,fast_cold,slow_bcs,fast_wcs -j 4 --out build/crossings/droop`` after the droop bench was changed to compare cell 0 of two identical pairs (see the design notes). Every row was met at every crossing. The least margin is the settle error at slow_hot, 0.67 mV against 1 mV, and the droop at fast_low and fast_wcs, 0.41 mV against 0.5 mV.

.. list-table:: Frame and droop on the extracted pair
   :header-rows: 1

   * - corner
     - preset_ns (shortest)
     - settle_error_mv
     - history_mv
     - max_error_mv
     - power_mw
     - droop_mv
   * - slow_hot
     - 46.73 (46.65)
     - 0.6725
     - 0.0869
     - 4.0309
     - 0.8308
     - 0.2205

   * - slow_hot_bcs
     - 38.87 (38.78)
     - 0.1543
     - 0.0383
     - 3.8299
     - 0.8304
     - 0.2644

   * - fast_low
     - 34.01 (33.95)
     - 0.1623
     - 0.1242
     - 4.6916
     - 0.8870
     - 0.4129

   * - fast_low_wcs
     - 40.97 (40.90)
     - 0.3734
     - 0.2016
     - 4.8430
     - 0.8875
     - 0.3451

   * - fast_cold
     - 38.56 (38.51)
     - 0.0506
     - 0.0121
     - 2.5639
     - 1.1087
     - 0.2630

   * - slow_bcs
     - 42.27 (42.21)
     - 0.0477
     - 0.0264
     - 2.7344
     - 0.8173
     - 0.0014

   * - fast_wcs
     - 46.11 (46.06)
     - 0.4303
     - 0.0780
     - 3.6538
     - 1.1122
     - 0.4129


Design notes
~~~~~~~~~~~~

Preset stretched at slow process when hot
   At slow process, 85 C and 1.08 V the former delay held flip back for 72.7 ns, so the falling line was within 1 mV of its value only 163 ns into the slot and the frame read 3.68 mV at 150 ns. The length followed the mobility and gate drive of the long NMOS that discharged the ramp. The ramp is now discharged by 1 uA mirrored from the cell's bias, which IBIAS fixes, and the same run gives a 46.7 ns preset and 0.39 mV.

Choice of the ramp capacitor
   A shorter preset helps settling at slow process and 85 C, and a longer one keeps the follower out of slewing at fast process and 1.08 V, where the preset is shortest. Three sizes were tried with the frame bench at those two conditions on the schematic (slow with ``--at temp=85`` or the corner slow_hot, and fast with ``--at vdd=1.08``). With a 7 um MIM the fast preset fell to 29.9 ns and history rose from 0.030 to 0.166 mV, because the follower had barely left slewing when B opened. With an 8 um MIM the slow preset grew to 52.6 ns and settling to 0.60 mV. The 7.5 um MIM holds settling to 0.39 mV and history to 0.07 mV or less at both conditions, and it keeps the typical preset at the 42 ns of the former delay.

.. list-table::
   :header-rows: 1

   * - ramp MIM
     - slow, 85 C: preset_ns
     - settle_error_mv
     - history_mv
     - fast, 1.08 V: preset_ns
     - history_mv
   * - 7 um
     - 41.05
     - 0.2598
     - 0.1769
     - 29.90
     - 0.1660
   * - 7.5 um
     - 46.65
     - 0.3894
     - 0.0669
     - 33.96
     - 0.0301
   * - 8 um
     - 52.63
     - 0.5966
     - 0.0288
     - not run
     - not run

Rows that move a condition
   A plain ``signoff sim ... frame --corner slow --at temp=85`` runs three frames, because history_low_supply adds one at 1.08 V and settling_10msps one at 5 MHz. Pinning ``vdd`` and ``clk_mhz`` to the corner's own values with further ``--at`` options leaves one frame, since an ``--at`` option overrides the row's own value.

Droop bench read the pair's two cells as one
   On the extracted pair the droop bench first read 1.1 to 2.4 mV at the crossings and 1.36 mV at the fast corner, because it compared cell 0, read first, with cell 1, read 1.6 us later. The two cells of the drawn pair differ in their wiring (the summing net sees 0.77 fF of sample and 0.52 fF of track in cell 0, and 0.57 and 0.18 fF in cell 1), so their pedestals differ by about 1 mV at fast. The bench now holds four identical pairs and compares cell 0 of one pair read first with cell 0 of another read last, so the two reads differ by hold time alone. It gives 0.49 mV at the fast corner on the extracted pair against 0.13 mV on the schematic.

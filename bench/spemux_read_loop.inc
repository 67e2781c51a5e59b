* Spemux read loop of one cell

* The bench supplies vdd, vss and vcm, places the amplifier between vcm,
* inn, aout and cellbias, the cell's bias (xcellbias, from boostdrv into
* biasport) and the line with its idle cells (xline). The switch gates start
* in read.

* bias of the cell
* The boost source starts high, so the read loop runs at full current.
vboost boostsrc vss {vdd}
rboost boostsrc boostdrv 500
vbias biasport cellbias 0

* hold capacitor, as in spemux_cell
xhold0 sum sig cap_cmim w=12.86u l=12.86u
xhold1 sum sig cap_cmim w=12.86u l=12.86u
xhold2 sum sig cap_cmim w=12.86u l=12.86u
xhold3 sum sig cap_cmim w=12.86u l=12.86u

* switches, as in spemux_cell, with a gate source each
xs1 in sig gate_s1 vdd vss spemux_switch wn=7u wp=14u l=0.3u
xs2 vcm sum gate_s2 vdd vss spemux_switch wn=10u wp=10u l=0.3u
xa inn sum gate_ad vdd vss spemux_switch wn=7u wp=7u l=0.3u
xd sig line gate_ad vdd vss spemux_switch wn=7u wp=7u l=0.3u
xc aout line gate_c vdd vss spemux_switch wn=10u wp=10u l=0.3u
xb aout inn gate_b vdd vss spemux_switch wn=2u wp=2u l=0.3u
vgate_s1 gate_s1 vss 0
vgate_s2 gate_s2 vss 0
vgate_ad gate_ad vss {vdd}
vgate_c gate_c vss {vdd}
vgate_b gate_b vss 0

* cell wire loads, estimated
xwires in sum sig inn aout line gate_s2 gate_s1 gate_c gate_ad vss spemux_cell_wires

* input tap
vin insrc vss 0.55
rin insrc in 10k

* held charge
* The summing plate reaches DC only through junctions and off switches. A
* source that sets the held level closes the loop at DC through 10 MOhm.
* At 85 C the off switch B leaks over 100 pA onto the plate, which would move
* the line by 10 mV through 100 MOhm, and 10 MOhm is still 1000 times the
* hold capacitor's reactance at crossover. It is noiseless because it stands
* in for held charge, not for a device.
rheld sum held 10meg noisy=0
vheld sig held dc -0.15

* load of the idle follower
* The idle follower drives no line, so rline stands in for the cell that
* would. It is left open in the other configurations.
rline line vcm 1t noisy=0

* Spemux flip delay

.subckt spemux_flipdelay read flip ibias vdd vss

* ramp current
* The sink is one 8 um by 2 um finger of the cell's own bias diode, so it
* draws about 8 uA while the cell runs at full current and the preset follows
* C/I, as the follower's slewing does, rather than a long channel's mobility.
* A narrower sink would lose the match to the diode's fingers through the
* narrow-width threshold shift.
xsink tap ibias vss vss sg13_lv_nmos w=8u l=2u

* read switch
* It gates the sink's drain, not its gate, to keep the read edges off the
* amplifier's bias. At minimum size it drops only millivolts at 1 uA.
xgate ramp read tap vss sg13_lv_nmos w=1u l=0.13u

* ramp reset
* A minimum PMOS recharges the MIM within a few nanoseconds of read falling.
xrampp ramp read vdd vdd sg13_lv_pmos w=1u l=0.13u

* ramp capacitor
* 15 um square is 338 fF, four times the ramp of the old 2 um sink, which
* 8 uA takes to the late inverter's threshold in about 22 ns at typical, so
* the preset fits a 100 ns slot. A MIM follows the line's own MIM load
* through the wcs and bcs corners, and it is about eighty times the
* junctions on the ramp.
xramp ramp vss cap_cmim w=15u l=15u

* late copy
xlaten late ramp vss vss sg13_lv_nmos w=0.5u l=0.13u
xlatep late ramp vdd vdd sg13_lv_pmos w=1u l=0.13u

* AND of read and late copy
xnanda nand read stack vss sg13_lv_nmos w=1u l=0.13u
xnandb stack late vss vss sg13_lv_nmos w=1u l=0.13u
xnandc nand read vdd vdd sg13_lv_pmos w=1u l=0.13u
xnandd nand late vdd vdd sg13_lv_pmos w=1u l=0.13u

* output inverter
xoutn flip nand vss vss sg13_lv_nmos w=1u l=0.13u
xoutp flip nand vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends spemux_flipdelay

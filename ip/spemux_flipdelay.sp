* Spemux flip delay

.subckt spemux_flipdelay read flip vdd vss

* slow-falling ramp
* A long weak NMOS discharges the MIM slowly after read rises, so flip waits
* about 40 ns while the follower takes the line to VCM and settles. The PMOS recharges
* the MIM at once when read falls, so flip opens with read.
xrampn ramp read vss vss sg13_lv_nmos w=0.3u l=18u
xrampp ramp read vdd vdd sg13_lv_pmos w=1u l=0.13u
xramp ramp vss cap_cmim w=10u l=10u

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

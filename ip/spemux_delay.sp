* Spemux track delay

.subckt spemux_delay in out vdd vss

* slow-rising ramp
* The long weak PMOS charges the 4 um MIM (25 fF) slowly, so only the falling
* edge of in is delayed, by 1.8 to 3.4 ns over the corners. The NMOS
* discharges it at once on the rising edge.
xrampn ramp in vss vss sg13_lv_nmos w=1u l=0.13u
xrampp ramp in vdd vdd sg13_lv_pmos w=0.3u l=1u
xramp ramp vss cap_cmim w=4u l=4u

* delayed copy
* small input keeps the ramp's load below the MIM's
xlaten late ramp vss vss sg13_lv_nmos w=0.5u l=0.13u
xlatep late ramp vdd vdd sg13_lv_pmos w=1u l=0.13u

* OR of input and delayed copy
* double-width series PMOS balance the parallel NMOS
xnora nor in vss vss sg13_lv_nmos w=0.5u l=0.13u
xnorb nor late vss vss sg13_lv_nmos w=0.5u l=0.13u
xnorc stack in vdd vdd sg13_lv_pmos w=2u l=0.13u
xnord nor late stack vdd sg13_lv_pmos w=2u l=0.13u

* output inverter
* drives one spemux_buffer input
xoutn out nor vss vss sg13_lv_nmos w=1u l=0.13u
xoutp out nor vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends spemux_delay

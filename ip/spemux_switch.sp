* Spemux transmission gate

.subckt spemux_switch a b on vdd vss wn=10u wp=10u l=0.3u

* local inverter
* 1 um and 2 um turn the 10 um PMOS within 100 ps of the NMOS at the slow corner
xinvn onb on vss vss sg13_lv_nmos w=1u l=0.13u
xinvp onb on vdd vdd sg13_lv_pmos w=2u l=0.13u

* gate pair
* Widths are sized by the caller for resistance at 0.55 V in the slow corner.
* Keep one finger. Fingers of 5 um raise the threshold by narrow-width effect
* and the 10 um gate rises from 0.88 to 1.1 kOhm.
xn b on a vss sg13_lv_nmos w={wn} l={l}
xp b onb a vdd sg13_lv_pmos w={wp} l={l}

.ends spemux_switch

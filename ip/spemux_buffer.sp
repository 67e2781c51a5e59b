* Spemux control buffer

* The defaults drive one cell's read or flip net, or eight switch gates and
* 110 fF in 0.74 ns at the slow corner. wn2=8u wp2=16u halves that.
.subckt spemux_buffer in out vdd vss wn1=0.5u wp1=1u wn2=2u wp2=4u l=0.13u

* input stage
xn1 mid in vss vss sg13_lv_nmos w={wn1} l={l}
xp1 mid in vdd vdd sg13_lv_pmos w={wp1} l={l}

* output stage
xn2 out mid vss vss sg13_lv_nmos w={wn2} l={l}
xp2 out mid vdd vdd sg13_lv_pmos w={wp2} l={l}

.ends spemux_buffer

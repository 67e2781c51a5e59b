* Wiring of a core, written for the test of scripts/core_wiring.py
.subckt spemux_core in0 out vcm vdd vss
Cw1 xpair0_xcell1_sum xpair1_xcell0_sum 0.25f
Cw2 xpair1_xcell1_sum xpair2_xcell0_sum 0.5f
Cw3 xpair2_xcell1_sum xpair3_xcell0_sum 0.125f
Cw4 xpair0_xcell0_sum xpair0_xcell1_sum 0.0625f
Cw5 xpair0_xcell0_sum xpair1_xcell1_sum 0.75f
Cw6 xpair3_xcell1_sum vss 15f
Cw7 out vss 100f
Cw8 out xpair0_xcell0_sum 0.5f
Cw9 vcm vss 0.2p
Cw10 out vss 20f
.ends spemux_core
.subckt other out vss
C1 out vss 1p
.ends other

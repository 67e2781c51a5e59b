* Spemux bias distribution

.subckt spemux_bias ibias out0 out1 out2 out3 out4 out5 out6 out7 vdd vss

* input diode and its two 5 uA sinks
* Each sink is one finger of the two-finger diode. Long channels in strong
* inversion keep the output conductance low, because the sinks' drains sit
* up to 0.35 V away from the diode's.
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=2
xsinkref ref ibias vss vss sg13_lv_nmos w=1u l=4u
xsinkcas cascode ibias vss vss sg13_lv_nmos w=1u l=4u

* cascode gate bias
* A narrow diode sets the cascode gates low enough to leave every mirror
* device 0.23 V or more across it at the slow corner.
xcasdiode cascode cascode vdd vdd sg13_lv_pmos w=2u l=4u

* reference branch
* Every mirror and cascode device is two fingers of 4 um by 2 um, with 0.16
* to 0.2 V of saturation voltage at 5 uA.
xref refmid ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xrefcas ref cascode refmid vdd sg13_lv_pmos w=8u l=2u ng=2

* cell outputs
xmirror0 mid0 ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xcas0 out0 cascode mid0 vdd sg13_lv_pmos w=8u l=2u ng=2
xmirror1 mid1 ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xcas1 out1 cascode mid1 vdd sg13_lv_pmos w=8u l=2u ng=2
xmirror2 mid2 ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xcas2 out2 cascode mid2 vdd sg13_lv_pmos w=8u l=2u ng=2
xmirror3 mid3 ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xcas3 out3 cascode mid3 vdd sg13_lv_pmos w=8u l=2u ng=2
xmirror4 mid4 ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xcas4 out4 cascode mid4 vdd sg13_lv_pmos w=8u l=2u ng=2
xmirror5 mid5 ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xcas5 out5 cascode mid5 vdd sg13_lv_pmos w=8u l=2u ng=2
xmirror6 mid6 ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xcas6 out6 cascode mid6 vdd sg13_lv_pmos w=8u l=2u ng=2
xmirror7 mid7 ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xcas7 out7 cascode mid7 vdd sg13_lv_pmos w=8u l=2u ng=2

.ends spemux_bias

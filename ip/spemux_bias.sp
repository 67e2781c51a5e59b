* Spemux bias distribution

.subckt spemux_bias ibias boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ out0 out1 out2 out3 out4 out5 out6 out7 vdd vss

* input diode and its two 5 uA sinks
* Each sink is one finger of the two-finger diode. Long channels in strong
* inversion keep the output conductance low, because the sinks' drains sit
* up to 0.35 V away from the diode's.
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=2
xsinkref ref ibias vss vss sg13_lv_nmos w=1u l=4u
xsinkcas cascode ibias vss vss sg13_lv_nmos w=1u l=4u

* cascode gate bias
* A narrow diode sets the cascode gates low enough to leave every mirror
* device 0.2 V or more across it at the slow corner.
xcasdiode cascode cascode vdd vdd sg13_lv_pmos w=2u l=4u

* reference branch
* Every mirror finger is 2 um by 2 um at 1.25 uA, so the 5 uA reference is
* four fingers.
xref refmid ref vdd vdd sg13_lv_pmos w=8u l=2u ng=4
xrefcas ref cascode refmid vdd sg13_lv_pmos w=8u l=2u ng=4

* cell outputs
* A finger of twice the length idles a cell at 0.65 uA, enough to hold its
* follower at VCM. Twelve more fingers behind a PMOS switch bring it to
* 15.7 uA while its boost is high. The switch sits between mirror and
* cascode, so the cascode shields the cell's bias node from its edges, and
* it drops under 35 mV at 15 uA.
xidle0 mid0 ref vdd vdd sg13_lv_pmos w=2u l=4u
xfull0 fullmid0 ref vdd vdd sg13_lv_pmos w=24u l=2u ng=12
xswitch0 mid0 boostb0 fullmid0 vdd sg13_lv_pmos w=2u l=0.13u
xcas0 out0 cascode mid0 vdd sg13_lv_pmos w=26u l=2u ng=13
xinvn0 boostb0 boost0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp0 boostb0 boost0 vdd vdd sg13_lv_pmos w=1u l=0.13u

xidle1 mid1 ref vdd vdd sg13_lv_pmos w=2u l=4u
xfull1 fullmid1 ref vdd vdd sg13_lv_pmos w=24u l=2u ng=12
xswitch1 mid1 boostb1 fullmid1 vdd sg13_lv_pmos w=2u l=0.13u
xcas1 out1 cascode mid1 vdd sg13_lv_pmos w=26u l=2u ng=13
xinvn1 boostb1 boost1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp1 boostb1 boost1 vdd vdd sg13_lv_pmos w=1u l=0.13u

xidle2 mid2 ref vdd vdd sg13_lv_pmos w=2u l=4u
xfull2 fullmid2 ref vdd vdd sg13_lv_pmos w=24u l=2u ng=12
xswitch2 mid2 boostb2 fullmid2 vdd sg13_lv_pmos w=2u l=0.13u
xcas2 out2 cascode mid2 vdd sg13_lv_pmos w=26u l=2u ng=13
xinvn2 boostb2 boost2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp2 boostb2 boost2 vdd vdd sg13_lv_pmos w=1u l=0.13u

xidle3 mid3 ref vdd vdd sg13_lv_pmos w=2u l=4u
xfull3 fullmid3 ref vdd vdd sg13_lv_pmos w=24u l=2u ng=12
xswitch3 mid3 boostb3 fullmid3 vdd sg13_lv_pmos w=2u l=0.13u
xcas3 out3 cascode mid3 vdd sg13_lv_pmos w=26u l=2u ng=13
xinvn3 boostb3 boost3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp3 boostb3 boost3 vdd vdd sg13_lv_pmos w=1u l=0.13u

xidle4 mid4 ref vdd vdd sg13_lv_pmos w=2u l=4u
xfull4 fullmid4 ref vdd vdd sg13_lv_pmos w=24u l=2u ng=12
xswitch4 mid4 boostb4 fullmid4 vdd sg13_lv_pmos w=2u l=0.13u
xcas4 out4 cascode mid4 vdd sg13_lv_pmos w=26u l=2u ng=13
xinvn4 boostb4 boost4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp4 boostb4 boost4 vdd vdd sg13_lv_pmos w=1u l=0.13u

xidle5 mid5 ref vdd vdd sg13_lv_pmos w=2u l=4u
xfull5 fullmid5 ref vdd vdd sg13_lv_pmos w=24u l=2u ng=12
xswitch5 mid5 boostb5 fullmid5 vdd sg13_lv_pmos w=2u l=0.13u
xcas5 out5 cascode mid5 vdd sg13_lv_pmos w=26u l=2u ng=13
xinvn5 boostb5 boost5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp5 boostb5 boost5 vdd vdd sg13_lv_pmos w=1u l=0.13u

xidle6 mid6 ref vdd vdd sg13_lv_pmos w=2u l=4u
xfull6 fullmid6 ref vdd vdd sg13_lv_pmos w=24u l=2u ng=12
xswitch6 mid6 boostb6 fullmid6 vdd sg13_lv_pmos w=2u l=0.13u
xcas6 out6 cascode mid6 vdd sg13_lv_pmos w=26u l=2u ng=13
xinvn6 boostb6 boost6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp6 boostb6 boost6 vdd vdd sg13_lv_pmos w=1u l=0.13u

xidle7 mid7 ref vdd vdd sg13_lv_pmos w=2u l=4u
xfull7 fullmid7 ref vdd vdd sg13_lv_pmos w=24u l=2u ng=12
xswitch7 mid7 boostb7 fullmid7 vdd sg13_lv_pmos w=2u l=0.13u
xcas7 out7 cascode mid7 vdd sg13_lv_pmos w=26u l=2u ng=13
xinvn7 boostb7 boost7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp7 boostb7 boost7 vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends spemux_bias

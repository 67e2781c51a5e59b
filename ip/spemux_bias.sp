* Spemux bias distribution

* One cell's output
* Every mirror and cascode device is drawn in fingers 4 um wide, so their
* ratios are finger counts and the narrow-width threshold shift cancels.
.subckt spemux_bias_output ref cascode boost out vdd vss

* idle and full current
* One finger four times as long as the mirror's idles the cell at 0.66 uA,
* enough to hold its follower at VCM. Six mirror fingers behind the switch
* add about 15 uA while boost is high.
xidle mid ref vdd vdd sg13_lv_pmos w=4u l=8u
xfull fullmid ref vdd vdd sg13_lv_pmos w=24u l=2u ng=6

* boost switch
* It sits between mirror and cascode, so the cascode shields the cell's bias
* node from its edges. It drops 36 mV or less at 15 uA.
xswitch mid boostb fullmid vdd sg13_lv_pmos w=2u l=0.13u

* cascode
* A short cascode carries little gate charge, so the mid node's swing between
* idle and full kicks the shared cascode gate line only a few millivolts.
xcas out cascode mid vdd sg13_lv_pmos w=8u l=0.5u ng=2

* gate charge cancel
* The full fingers give up a third of their channel charge to the shared
* mirror gate when the switch closes, and take it back when it opens. Alone,
* that moved every other cell's current by about 6 % for 140 ns. Two fingers
* of the mirror's size, switched by boost itself, carry the opposite charge
* and track it over the corners.
xcancel boost ref boost vdd sg13_lv_pmos w=8u l=2u ng=2

* boost inverter
xinvn boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp boostb boost vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends spemux_bias_output

.subckt spemux_bias ibias boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ out0 out1 out2 out3 out4 out5 out6 out7 vdd vss

* input diode and its two 5 uA sinks
* Each sink is one finger of the two-finger diode. Long channels keep the
* output conductance low, because the sinks' drains sit up to 0.35 V away
* from the diode's.
xdiode ibias ibias vss vss sg13_lv_nmos w=8u l=8u ng=2
xsinkref ref ibias vss vss sg13_lv_nmos w=4u l=8u
xsinkcas cascode ibias vss vss sg13_lv_nmos w=4u l=8u

* cascode gate bias
* A long diode sets the cascode gates low enough to leave every mirror
* device 0.2 V or more across it at the slow corner.
xcasdiode cascode cascode vdd vdd sg13_lv_pmos w=4u l=8u

* reference branch
* Each mirror finger is 4 um by 2 um at 2.5 uA. The reference cascode is
* one finger of the cells' cascode.
xref refmid ref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xrefcas ref cascode refmid vdd sg13_lv_pmos w=4u l=0.5u

* matched-row dummies
* One finger closes each end of the mirror, cancel and idle rows. Its gate
* stays on the row's ref bus and both sides go to vdd. Those are shorted
* source and drain but not a shorted gate, so LVS keeps them, and they are
* listed here.
xdummyfull vdd ref vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xdummyidle vdd ref vdd vdd sg13_lv_pmos w=8u l=8u ng=2

* cell outputs
xoutput0 ref cascode boost0 out0 vdd vss spemux_bias_output
xoutput1 ref cascode boost1 out1 vdd vss spemux_bias_output
xoutput2 ref cascode boost2 out2 vdd vss spemux_bias_output
xoutput3 ref cascode boost3 out3 vdd vss spemux_bias_output
xoutput4 ref cascode boost4 out4 vdd vss spemux_bias_output
xoutput5 ref cascode boost5 out5 vdd vss spemux_bias_output
xoutput6 ref cascode boost6 out6 vdd vss spemux_bias_output
xoutput7 ref cascode boost7 out7 vdd vss spemux_bias_output

.ends spemux_bias

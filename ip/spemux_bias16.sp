* Spemux sixteen-channel bias distribution

.include spemux_bias.sp

.subckt spemux_bias16 ibias boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15
+ out0 out1 out2 out3 out4 out5 out6 out7
+ out8 out9 out10 out11 out12 out13 out14 out15 vdd vss

* input diode and its three 5 uA sinks
* Diode and sinks are 4 um by 8 um fingers at 2.5 uA each, so every sink
* has two fingers to place about the diode's centroid. The two reference
* sinks then differ by random mismatch alone, which sets the current of one
* half against the other.
xdiode ibias ibias vss vss sg13_lv_nmos w=16u l=8u ng=4
xsinkref0 ref0 ibias vss vss sg13_lv_nmos w=8u l=8u ng=2
xsinkref1 ref1 ibias vss vss sg13_lv_nmos w=8u l=8u ng=2
xsinkcas cascode ibias vss vss sg13_lv_nmos w=8u l=8u ng=2

* cascode gate bias, shared by both halves
xcasdiode cascode cascode vdd vdd sg13_lv_pmos w=4u l=8u

* reference branch and dummies of outputs 0 to 7
xref0 refmid0 ref0 vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xrefcas0 ref0 cascode refmid0 vdd sg13_lv_pmos w=4u l=0.5u
xdummyfull0 vdd ref0 vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xdummyidle0 vdd ref0 vdd vdd sg13_lv_pmos w=8u l=8u ng=2

* outputs 0 to 7
xoutput0 ref0 cascode boost0 out0 vdd vss spemux_bias_output
xoutput1 ref0 cascode boost1 out1 vdd vss spemux_bias_output
xoutput2 ref0 cascode boost2 out2 vdd vss spemux_bias_output
xoutput3 ref0 cascode boost3 out3 vdd vss spemux_bias_output
xoutput4 ref0 cascode boost4 out4 vdd vss spemux_bias_output
xoutput5 ref0 cascode boost5 out5 vdd vss spemux_bias_output
xoutput6 ref0 cascode boost6 out6 vdd vss spemux_bias_output
xoutput7 ref0 cascode boost7 out7 vdd vss spemux_bias_output

* reference branch and dummies of outputs 8 to 15
xref1 refmid1 ref1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xrefcas1 ref1 cascode refmid1 vdd sg13_lv_pmos w=4u l=0.5u
xdummyfull1 vdd ref1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xdummyidle1 vdd ref1 vdd vdd sg13_lv_pmos w=8u l=8u ng=2

* outputs 8 to 15
xoutput8 ref1 cascode boost8 out8 vdd vss spemux_bias_output
xoutput9 ref1 cascode boost9 out9 vdd vss spemux_bias_output
xoutput10 ref1 cascode boost10 out10 vdd vss spemux_bias_output
xoutput11 ref1 cascode boost11 out11 vdd vss spemux_bias_output
xoutput12 ref1 cascode boost12 out12 vdd vss spemux_bias_output
xoutput13 ref1 cascode boost13 out13 vdd vss spemux_bias_output
xoutput14 ref1 cascode boost14 out14 vdd vss spemux_bias_output
xoutput15 ref1 cascode boost15 out15 vdd vss spemux_bias_output

.ends spemux_bias16

* Spemux line load

* C and D of one idle cell, sized as in spemux_cell
.subckt spemux_idle_cell line vcm vdd vss
xc vcm line vss vdd vss spemux_switch wn=10u wp=10u l=0.3u
xd vcm line vss vdd vss spemux_switch wn=7u wp=7u l=0.3u
* estimated wire load
cwline line vss 20f
.ends spemux_idle_cell

* line and ADC seen by one cell
* The other seven cells are idle. 36.47 um square gives the ADC's 2.00 pF at typical.
.subckt spemux_line_of_cell line vcm vdd vss
xidle1 line vcm vdd vss spemux_idle_cell
xidle2 line vcm vdd vss spemux_idle_cell
xidle3 line vcm vdd vss spemux_idle_cell
xidle4 line vcm vdd vss spemux_idle_cell
xidle5 line vcm vdd vss spemux_idle_cell
xidle6 line vcm vdd vss spemux_idle_cell
xidle7 line vcm vdd vss spemux_idle_cell
* estimated wire load between the pairs
cwires line vss 40f
xadc line vss cap_cmim w=36.47u l=36.47u
.ends spemux_line_of_cell

* line and ADC seen by one pair
.subckt spemux_line_of_pair line vcm vdd vss
xidle1 line vcm vdd vss spemux_idle_cell
xidle2 line vcm vdd vss spemux_idle_cell
xidle3 line vcm vdd vss spemux_idle_cell
xidle4 line vcm vdd vss spemux_idle_cell
xidle5 line vcm vdd vss spemux_idle_cell
xidle6 line vcm vdd vss spemux_idle_cell
* estimated wire load between the pairs
cwires line vss 40f
xadc line vss cap_cmim w=36.47u l=36.47u
.ends spemux_line_of_pair

* line and ADC seen by one cell of the sixteen-channel core
* Eight more idle cells hang on the line, which runs about 1 mm along eight
* tiles. Its wiring is about twice the eight-channel core's extracted 133 fF,
* so 210 fF is added to the 40 fF above.
.subckt spemux_line16_of_cell line vcm vdd vss
xeight line vcm vdd vss spemux_line_of_cell
xidle8 line vcm vdd vss spemux_idle_cell
xidle9 line vcm vdd vss spemux_idle_cell
xidle10 line vcm vdd vss spemux_idle_cell
xidle11 line vcm vdd vss spemux_idle_cell
xidle12 line vcm vdd vss spemux_idle_cell
xidle13 line vcm vdd vss spemux_idle_cell
xidle14 line vcm vdd vss spemux_idle_cell
xidle15 line vcm vdd vss spemux_idle_cell
cwires16 line vss 210f
.ends spemux_line16_of_cell

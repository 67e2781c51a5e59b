* Spemux pair fixture

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100

* inputs from 10 kOhm taps
rin0 insrc0 in0 10k
rin1 insrc1 in1 10k

* control drivers of 500 Ohm
rsample samplesrc sampledrv 500
rread0 read0src read0drv 500
rread1 read1src read1drv 500
rboost0 boost0src boost0drv 500
rboost1 boost1src boost1drv 500

* control buffers and track delay, as in spemux_core
xbsample sampledrv sample vdd vss spemux_buffer
xdtrack sample trackdly vdd vss spemux_delay
xbtrack trackdly track vdd vss spemux_buffer
xbread0 read0drv read0 vdd vss spemux_buffer
xbread1 read1drv read1 vdd vss spemux_buffer

* bias with its boost, and the flip delays timed from it
xbias0 boost0drv read0 flip0 ibias0 vdd vss spemux_cell_bias
xbias1 boost1drv read1 flip1 ibias1 vdd vss spemux_cell_bias

* pair on the line that a pair sees
xpair in0 in1 vcm out sample track read0 flip0 read1 flip1 ibias0 ibias1 vdd vss spemux_pair
xline out vcm vdd vss spemux_line_of_pair

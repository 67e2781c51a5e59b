* Spemux pair fixture

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100
iibias0 vdd ibias0 5u
ribias0 vdd ibias0 20meg
iibias1 vdd ibias1 5u
ribias1 vdd ibias1 20meg

* inputs from 10 kOhm taps
rin0 insrc0 in0 10k
rin1 insrc1 in1 10k

* control drivers of 500 Ohm
rsample samplesrc sampledrv 500
rread0 read0src read0drv 500
rread1 read1src read1drv 500

* control buffers, track delay and flip delays, as in spemux_core
xbsample sampledrv sample vdd vss spemux_buffer
xdtrack sample trackdly vdd vss spemux_delay
xbtrack trackdly track vdd vss spemux_buffer
xbread0 read0drv read0 vdd vss spemux_buffer
xbread1 read1drv read1 vdd vss spemux_buffer
xflip0 read0 flip0 ibias0 vdd vss spemux_flipdelay
xflip1 read1 flip1 ibias1 vdd vss spemux_flipdelay

* pair on the line that a pair sees
xpair in0 in1 vcm out sample track read0 flip0 read1 flip1 ibias0 ibias1 vdd vss spemux_pair
xline out vcm vdd vss spemux_line_of_pair

* Spemux core
.include spemux_pair.sp
.include spemux_bias.sp
.include spemux_buffer.sp
.include spemux_delay.sp
.include spemux_flipdelay.sp

.subckt spemux_core in0 in1 in2 in3 in4 in5 in6 in7 vcm ibias out clk hold reset busy first
+ clk_logic hold_logic reset_logic sample_logic busy_logic first_logic
+ read_logic0 read_logic1 read_logic2 read_logic3 read_logic4 read_logic5 read_logic6 read_logic7
+ boost_logic0 boost_logic1 boost_logic2 boost_logic3 boost_logic4 boost_logic5 boost_logic6 boost_logic7 vdd vss

* pin input buffers to the sequencer
xclk clk clk_logic vdd vss spemux_buffer
xhold hold hold_logic vdd vss spemux_buffer
xreset reset reset_logic vdd vss spemux_buffer

* sample and track nets shared by all cells
xsample sample_logic sample vdd vss spemux_buffer
xdelay sample track_early vdd vss spemux_delay
xtrack track_early track vdd vss spemux_buffer

* read enables, one buffer a cell
xread0 read_logic0 read0 vdd vss spemux_buffer
xread1 read_logic1 read1 vdd vss spemux_buffer
xread2 read_logic2 read2 vdd vss spemux_buffer
xread3 read_logic3 read3 vdd vss spemux_buffer
xread4 read_logic4 read4 vdd vss spemux_buffer
xread5 read_logic5 read5 vdd vss spemux_buffer
xread6 read_logic6 read6 vdd vss spemux_buffer
xread7 read_logic7 read7 vdd vss spemux_buffer

* full-current enables, one buffer a cell
xboost0 boost_logic0 boost0 vdd vss spemux_buffer
xboost1 boost_logic1 boost1 vdd vss spemux_buffer
xboost2 boost_logic2 boost2 vdd vss spemux_buffer
xboost3 boost_logic3 boost3 vdd vss spemux_buffer
xboost4 boost_logic4 boost4 vdd vss spemux_buffer
xboost5 boost_logic5 boost5 vdd vss spemux_buffer
xboost6 boost_logic6 boost6 vdd vss spemux_buffer
xboost7 boost_logic7 boost7 vdd vss spemux_buffer

* digital outputs
xbusy busy_logic busy vdd vss spemux_buffer
xfirst first_logic first vdd vss spemux_buffer

* flip enables
* Each slot opens with C and B closed, so the follower takes the line to VCM
* before the capacitor is flipped. Flipped onto a line left at 0.95 V, a cell
* holding 0.15 V would lift its summing plate above VDD and lose charge
* through S2. Each delay times its preset from the bias of the cell it
* flips.
xflip0 read0 flip0 bias0 vdd vss spemux_flipdelay
xflip1 read1 flip1 bias1 vdd vss spemux_flipdelay
xflip2 read2 flip2 bias2 vdd vss spemux_flipdelay
xflip3 read3 flip3 bias3 vdd vss spemux_flipdelay
xflip4 read4 flip4 bias4 vdd vss spemux_flipdelay
xflip5 read5 flip5 bias5 vdd vss spemux_flipdelay
xflip6 read6 flip6 bias6 vdd vss spemux_flipdelay
xflip7 read7 flip7 bias7 vdd vss spemux_flipdelay

* bias distribution
* Each cell runs at full current from one slot before its own to the end of
* it, and idles otherwise.
xbias ibias boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7 bias0 bias1 bias2 bias3 bias4 bias5 bias6 bias7 vdd vss spemux_bias

* cells in four pairs on one line
xpair0 in0 in1 vcm out sample track read0 flip0 read1 flip1 bias0 bias1 vdd vss spemux_pair
xpair1 in2 in3 vcm out sample track read2 flip2 read3 flip3 bias2 bias3 vdd vss spemux_pair
xpair2 in4 in5 vcm out sample track read4 flip4 read5 flip5 bias4 bias5 vdd vss spemux_pair
xpair3 in6 in7 vcm out sample track read6 flip6 read7 flip7 bias6 bias7 vdd vss spemux_pair

.ends spemux_core

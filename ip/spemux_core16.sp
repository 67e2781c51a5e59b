* Spemux sixteen-channel core
.include spemux_pair.sp
.include spemux_bias16.sp
.include spemux_buffer.sp
.include spemux_delay.sp
.include spemux_flipdelay.sp

.subckt spemux_core16 in0 in1 in2 in3 in4 in5 in6 in7
+ in8 in9 in10 in11 in12 in13 in14 in15 vcm ibias out clk hold reset busy first
+ clk_logic hold_logic reset_logic sample_logic busy_logic first_logic
+ read_logic0 read_logic1 read_logic2 read_logic3 read_logic4 read_logic5 read_logic6 read_logic7
+ read_logic8 read_logic9 read_logic10 read_logic11 read_logic12 read_logic13 read_logic14 read_logic15
+ boost_logic0 boost_logic1 boost_logic2 boost_logic3 boost_logic4 boost_logic5 boost_logic6 boost_logic7
+ boost_logic8 boost_logic9 boost_logic10 boost_logic11 boost_logic12 boost_logic13 boost_logic14 boost_logic15
+ vdd vss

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
xread8 read_logic8 read8 vdd vss spemux_buffer
xread9 read_logic9 read9 vdd vss spemux_buffer
xread10 read_logic10 read10 vdd vss spemux_buffer
xread11 read_logic11 read11 vdd vss spemux_buffer
xread12 read_logic12 read12 vdd vss spemux_buffer
xread13 read_logic13 read13 vdd vss spemux_buffer
xread14 read_logic14 read14 vdd vss spemux_buffer
xread15 read_logic15 read15 vdd vss spemux_buffer

* full-current enables, one buffer a cell
xboost0 boost_logic0 boost0 vdd vss spemux_buffer
xboost1 boost_logic1 boost1 vdd vss spemux_buffer
xboost2 boost_logic2 boost2 vdd vss spemux_buffer
xboost3 boost_logic3 boost3 vdd vss spemux_buffer
xboost4 boost_logic4 boost4 vdd vss spemux_buffer
xboost5 boost_logic5 boost5 vdd vss spemux_buffer
xboost6 boost_logic6 boost6 vdd vss spemux_buffer
xboost7 boost_logic7 boost7 vdd vss spemux_buffer
xboost8 boost_logic8 boost8 vdd vss spemux_buffer
xboost9 boost_logic9 boost9 vdd vss spemux_buffer
xboost10 boost_logic10 boost10 vdd vss spemux_buffer
xboost11 boost_logic11 boost11 vdd vss spemux_buffer
xboost12 boost_logic12 boost12 vdd vss spemux_buffer
xboost13 boost_logic13 boost13 vdd vss spemux_buffer
xboost14 boost_logic14 boost14 vdd vss spemux_buffer
xboost15 boost_logic15 boost15 vdd vss spemux_buffer

* digital outputs
xbusy busy_logic busy vdd vss spemux_buffer
xfirst first_logic first vdd vss spemux_buffer

* flip enables
* Each delay times its cell's line preset from that cell's own bias.
xflip0 read0 flip0 bias0 vdd vss spemux_flipdelay
xflip1 read1 flip1 bias1 vdd vss spemux_flipdelay
xflip2 read2 flip2 bias2 vdd vss spemux_flipdelay
xflip3 read3 flip3 bias3 vdd vss spemux_flipdelay
xflip4 read4 flip4 bias4 vdd vss spemux_flipdelay
xflip5 read5 flip5 bias5 vdd vss spemux_flipdelay
xflip6 read6 flip6 bias6 vdd vss spemux_flipdelay
xflip7 read7 flip7 bias7 vdd vss spemux_flipdelay
xflip8 read8 flip8 bias8 vdd vss spemux_flipdelay
xflip9 read9 flip9 bias9 vdd vss spemux_flipdelay
xflip10 read10 flip10 bias10 vdd vss spemux_flipdelay
xflip11 read11 flip11 bias11 vdd vss spemux_flipdelay
xflip12 read12 flip12 bias12 vdd vss spemux_flipdelay
xflip13 read13 flip13 bias13 vdd vss spemux_flipdelay
xflip14 read14 flip14 bias14 vdd vss spemux_flipdelay
xflip15 read15 flip15 bias15 vdd vss spemux_flipdelay

* bias distribution in two halves of eight cells
xbias ibias boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15
+ bias0 bias1 bias2 bias3 bias4 bias5 bias6 bias7
+ bias8 bias9 bias10 bias11 bias12 bias13 bias14 bias15
+ vdd vss spemux_bias16

* cells in eight pairs on one line
xpair0 in0 in1 vcm out sample track read0 flip0 read1 flip1 bias0 bias1 vdd vss spemux_pair
xpair1 in2 in3 vcm out sample track read2 flip2 read3 flip3 bias2 bias3 vdd vss spemux_pair
xpair2 in4 in5 vcm out sample track read4 flip4 read5 flip5 bias4 bias5 vdd vss spemux_pair
xpair3 in6 in7 vcm out sample track read6 flip6 read7 flip7 bias6 bias7 vdd vss spemux_pair
xpair4 in8 in9 vcm out sample track read8 flip8 read9 flip9 bias8 bias9 vdd vss spemux_pair
xpair5 in10 in11 vcm out sample track read10 flip10 read11 flip11 bias10 bias11 vdd vss spemux_pair
xpair6 in12 in13 vcm out sample track read12 flip12 read13 flip13 bias12 bias13 vdd vss spemux_pair
xpair7 in14 in15 vcm out sample track read14 flip14 read15 flip15 bias14 bias15 vdd vss spemux_pair

.ends spemux_core16

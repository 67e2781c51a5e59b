* Spemux sixteen-channel frame fixture
.include spemux_drivers.inc

* inputs from 10 kOhm taps
rsrc0 src0 in0 10k
rsrc1 src1 in1 10k
rsrc2 src2 in2 10k
rsrc3 src3 in3 10k
rsrc4 src4 in4 10k
rsrc5 src5 in5 10k
rsrc6 src6 in6 10k
rsrc7 src7 in7 10k
rsrc8 src8 in8 10k
rsrc9 src9 in9 10k
rsrc10 src10 in10 10k
rsrc11 src11 in11 10k
rsrc12 src12 in12 10k
rsrc13 src13 in13 10k
rsrc14 src14 in14 10k
rsrc15 src15 in15 10k

* core, sequencer and the ADC's 2 pF sampling capacitor
xcore in0 in1 in2 in3 in4 in5 in6 in7
+ in8 in9 in10 in11 in12 in13 in14 in15 vcm ibias out clk hold reset busy first
+ clk_logic hold_logic reset_logic sample_logic busy_logic first_logic
+ read_logic0 read_logic1 read_logic2 read_logic3 read_logic4 read_logic5 read_logic6 read_logic7
+ read_logic8 read_logic9 read_logic10 read_logic11 read_logic12 read_logic13 read_logic14 read_logic15
+ boost_logic0 boost_logic1 boost_logic2 boost_logic3 boost_logic4 boost_logic5 boost_logic6 boost_logic7
+ boost_logic8 boost_logic9 boost_logic10 boost_logic11 boost_logic12 boost_logic13 boost_logic14 boost_logic15
+ vdd 0 spemux_core16
xlogic clk_logic hold_logic reset_logic sample_logic busy_logic first_logic
+ read_logic0 read_logic1 read_logic2 read_logic3 read_logic4 read_logic5 read_logic6 read_logic7
+ read_logic8 read_logic9 read_logic10 read_logic11 read_logic12 read_logic13 read_logic14 read_logic15
+ boost_logic0 boost_logic1 boost_logic2 boost_logic3 boost_logic4 boost_logic5 boost_logic6 boost_logic7
+ boost_logic8 boost_logic9 boost_logic10 boost_logic11 boost_logic12 boost_logic13 boost_logic14 boost_logic15
+ spemux_logic16
xadc out 0 cap_cmim w=36.5u l=36.5u
cbusy busy 0 20f
cfirst first 0 20f

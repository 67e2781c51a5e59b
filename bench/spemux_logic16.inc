* Spemux sixteen-slot sequencer through d_cosim

.subckt spemux_logic16 clk hold reset sample busy first
+ read0 read1 read2 read3 read4 read5 read6 read7
+ read8 read9 read10 read11 read12 read13 read14 read15
+ boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15

* Threshold the buffered inputs
abridge_in [reset hold clk] [reset_d hold_d clk_d] spemux_logic16_in
.model spemux_logic16_in adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p)

* Run two copies of the sequencer on the same inputs
* ngspice reads output bits 32 and up of one instance wrongly, so the reads
* and the boosts come from separate instances. ngspice stops on two d_cosim
* instances with the same irreversible place, so each has its own. The
* output delay stands for the clock-to-output delay of the gates.
asequencer_read [reset_d hold_d clk_d]
+ [first_d busy_d sample_d
+ read15_d read14_d read13_d read12_d read11_d read10_d read9_d read8_d
+ read7_d read6_d read5_d read4_d read3_d read2_d read1_d read0_d]
+ spemux_logic16_read
.model spemux_logic16_read d_cosim (simulation="$ROOT/build/rtl/spemux_cosim16_read.so" delay=300p
+ irreversible=1)

asequencer_boost [reset_d hold_d clk_d]
+ [boost15_d boost14_d boost13_d boost12_d boost11_d boost10_d boost9_d boost8_d
+ boost7_d boost6_d boost5_d boost4_d boost3_d boost2_d boost1_d boost0_d]
+ spemux_logic16_boost
.model spemux_logic16_boost d_cosim (simulation="$ROOT/build/rtl/spemux_cosim16_boost.so" delay=300p
+ irreversible=2)

* Drive the output buffers
abridge_out
+ [first_d busy_d sample_d
+ read15_d read14_d read13_d read12_d read11_d read10_d read9_d read8_d
+ read7_d read6_d read5_d read4_d read3_d read2_d read1_d read0_d
+ boost15_d boost14_d boost13_d boost12_d boost11_d boost10_d boost9_d boost8_d
+ boost7_d boost6_d boost5_d boost4_d boost3_d boost2_d boost1_d boost0_d]
+ [first busy sample
+ read15 read14 read13 read12 read11 read10 read9 read8
+ read7 read6 read5 read4 read3 read2 read1 read0
+ boost15 boost14 boost13 boost12 boost11 boost10 boost9 boost8
+ boost7 boost6 boost5 boost4 boost3 boost2 boost1 boost0]
+ spemux_logic16_out
.model spemux_logic16_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)

.ends spemux_logic16

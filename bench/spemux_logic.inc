* Spemux sequencer through d_cosim

.subckt spemux_logic clk hold reset sample busy first read0 read1 read2 read3 read4 read5 read6 read7
+ boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7

* Threshold the buffered inputs
abridge_in [reset hold clk] [reset_d hold_d clk_d] spemux_logic_in
.model spemux_logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p)

* Run the sequencer
* The output delay stands for the clock-to-output delay of the gates.
asequencer [reset_d hold_d clk_d]
+ [boost7_d boost6_d boost5_d boost4_d boost3_d boost2_d boost1_d boost0_d
+ first_d busy_d sample_d read7_d read6_d read5_d read4_d read3_d read2_d read1_d read0_d]
+ spemux_logic_cosim
.model spemux_logic_cosim d_cosim (simulation="$ROOT/build/rtl/spemux_cosim.so" delay=300p)

* Drive the output buffers
abridge_out
+ [boost7_d boost6_d boost5_d boost4_d boost3_d boost2_d boost1_d boost0_d
+ first_d busy_d sample_d read7_d read6_d read5_d read4_d read3_d read2_d read1_d read0_d]
+ [boost7 boost6 boost5 boost4 boost3 boost2 boost1 boost0
+ first busy sample read7 read6 read5 read4 read3 read2 read1 read0]
+ spemux_logic_out
.model spemux_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)

.ends spemux_logic

Spemux sixteen-channel far end
.include ip/spemux_core16.sp
.include bench/spemux_core16_wires.inc

.param clk_mhz=2.5
.param period={1u/clk_mhz}
.param slot={period/2}
.param tedge=1n

* Read the far end in three slots
* Cells 14 and 15 form the last pair, at the far end of the line from the
* ADC. Cell 14 holds 0.95 V, then cell 15 at 0.15 V flips onto the line that
* cell 14 left, then cell 13, the same position in the pair before, reads
* 0.15 V after a line at 0.15 V. The two 0.15 V cells differ by the level
* that the line held before them, so their spread is the history figure.
* The enables are driven directly, so the deck holds no sequencer. Sampling
* ends one period before slot 0, and each cell runs at full current from one
* slot before its own to its end.
.param tsample=450n
.param tstart={tsample + period}
.param tstop={tstart + 3*slot + 20n}

* supplies, reference and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100
ibias vdd ibias 10u

* taps from 10 kOhm, neighbours at the far end 0.8 V apart and the rest mid-range
vlow low vss 0.15
vhigh high vss 0.95
vmid mid vss 0.55
rin0 mid in0 10k
rin1 mid in1 10k
rin2 mid in2 10k
rin3 mid in3 10k
rin4 mid in4 10k
rin5 mid in5 10k
rin6 mid in6 10k
rin7 mid in7 10k
rin8 mid in8 10k
rin9 mid in9 10k
rin10 mid in10 10k
rin11 mid in11 10k
rin12 high in12 10k
rin13 low in13 10k
rin14 high in14 10k
rin15 low in15 10k

* enables through 500 Ohm
* Each read starts high for 10 ns so that the operating point has no
* floating node.
vsample samplesrc vss pwl(0 {vdd} {tsample} {vdd} {tsample+tedge} 0)
rsample samplesrc sample_logic 500
vread14 read14drv vss pwl(0 {vdd} 10n {vdd} {10n+tedge} 0 {tstart} 0 {tstart+tedge} {vdd}
+ {tstart+slot} {vdd} {tstart+slot+tedge} 0)
vboost14 boost14drv vss pwl(0 0 {tstart-slot} 0 {tstart-slot+tedge} {vdd}
+ {tstart+slot} {vdd} {tstart+slot+tedge} 0)
rread14 read14drv read14src 500
rboost14 boost14drv boost14src 500
vread15 read15drv vss pwl(0 {vdd} 10n {vdd} {10n+tedge} 0 {tstart+slot} 0 {tstart+slot+tedge} {vdd}
+ {tstart+2*slot} {vdd} {tstart+2*slot+tedge} 0)
vboost15 boost15drv vss pwl(0 0 {tstart} 0 {tstart+tedge} {vdd}
+ {tstart+2*slot} {vdd} {tstart+2*slot+tedge} 0)
rread15 read15drv read15src 500
rboost15 boost15drv boost15src 500
vread13 read13drv vss pwl(0 {vdd} 10n {vdd} {10n+tedge} 0 {tstart+2*slot} 0 {tstart+2*slot+tedge} {vdd}
+ {tstart+3*slot} {vdd} {tstart+3*slot+tedge} 0)
vboost13 boost13drv vss pwl(0 0 {tstart+slot} 0 {tstart+slot+tedge} {vdd}
+ {tstart+3*slot} {vdd} {tstart+3*slot+tedge} 0)
rread13 read13drv read13src 500
rboost13 boost13drv boost13src 500

* clock and FIRST for the slot measurement alone
* They load nothing, and mark slot 0 as the sequencer would.
vclk clk vss pulse(0 {vdd} {tstart-period} {tedge} {tedge} {slot-tedge} {period})
vfirst first vss pwl(0 0 {tstart+tedge} 0 {tstart+2*tedge} {vdd} {tstart+slot+tedge} {vdd} {tstart+slot+2*tedge} 0)

* core and the ADC's 2 pF sampling capacitor
xcore in0 in1 in2 in3 in4 in5 in6 in7
+ in8 in9 in10 in11 in12 in13 in14 in15 vcm ibias out vss vss vss busy firstout
+ clk_logic hold_logic reset_logic sample_logic vss vss
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss read13src read14src read15src
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss boost13src boost14src boost15src
+ vdd vss spemux_core16
xadc out vss cap_cmim w=36.5u l=36.5u

* The step cap and solver are those of the frame. At 1.08 V the flip of slot
* 2 stopped with "timestep too small" on the line, so every node carries
* 10 aF as in the offset bench.
.option klu
.option cshunt=1e-17
.tran 1n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(xcore.sample)
let src0 = v(high)
let read0 = v(xcore.read14)
let flip0 = v(xcore.flip14)
let src1 = v(low)
let read1 = v(xcore.read15)
let flip1 = v(xcore.flip15)
let src2 = v(low)
let read2 = v(xcore.read13)
let flip2 = v(xcore.flip13)
wrdata farend16.dat out clk first sample src0 src1 src2 read0 read1 read2 flip0 flip1 flip2
quit
.endc
.end

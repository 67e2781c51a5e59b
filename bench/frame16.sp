Spemux sixteen-channel frame
.include ip/spemux_core16.sp
.include bench/spemux_logic16.inc
.include bench/spemux_fixture16.inc
.include bench/spemux_core16_wires.inc

.param clk_mhz=2.5
.param period={1u/clk_mhz}
.param tramp=100n
.param treset=300n
.param thold=613n
.param hold_spacing=1
.param tedge=1n

* Stop half a period after slot 15 ends
* HOLD rises 13 ns after a rising CLK edge, so slot 0 starts on the third
* rising edge after it and slot 15 ends 10.97 periods after HOLD.
.param tstop={thold + 11.5*period}

* taps 0.8 V apart, moving 0.1 V/us through the sampling edge
vsrc0 src0 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc1 src1 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc2 src2 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc3 src3 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc4 src4 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc5 src5 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc6 src6 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc7 src7 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc8 src8 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc9 src9 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc10 src10 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc11 src11 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc12 src12 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc13 src13 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc14 src14 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc15 src15 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)

* Cap the step at 10 ns as the eight-channel frame does, so the quiet hold
* takes long steps.
.param tmax=10n
.option klu
.tran 1n {tstop} 0 {tmax}
.meas tran supply_current avg i(vdd) from={thold} to={tstop}
.meas tran bias_voltage avg v(ibias) from={thold} to={tstop}
.meas tran power_mw param='(-supply_current*vdd + bias_voltage*10u)*1e3'

* Run the transient here and quit, because batch mode would run it again after the control block.
.control
set wr_singlescale
set wr_vecnames
run
let sample = v(xcore.sample)
let track = v(xcore.track)
let read0 = v(xcore.read0)
let read1 = v(xcore.read1)
let read2 = v(xcore.read2)
let read3 = v(xcore.read3)
let read4 = v(xcore.read4)
let read5 = v(xcore.read5)
let read6 = v(xcore.read6)
let read7 = v(xcore.read7)
let read8 = v(xcore.read8)
let read9 = v(xcore.read9)
let read10 = v(xcore.read10)
let read11 = v(xcore.read11)
let read12 = v(xcore.read12)
let read13 = v(xcore.read13)
let read14 = v(xcore.read14)
let read15 = v(xcore.read15)
let flip0 = v(xcore.flip0)
let flip1 = v(xcore.flip1)
let flip2 = v(xcore.flip2)
let flip3 = v(xcore.flip3)
let flip4 = v(xcore.flip4)
let flip5 = v(xcore.flip5)
let flip6 = v(xcore.flip6)
let flip7 = v(xcore.flip7)
let flip8 = v(xcore.flip8)
let flip9 = v(xcore.flip9)
let flip10 = v(xcore.flip10)
let flip11 = v(xcore.flip11)
let flip12 = v(xcore.flip12)
let flip13 = v(xcore.flip13)
let flip14 = v(xcore.flip14)
let flip15 = v(xcore.flip15)
wrdata frame16.dat out clk hold first busy sample track
+ src0 src1 src2 src3 src4 src5 src6 src7
+ src8 src9 src10 src11 src12 src13 src14 src15
+ read0 read1 read2 read3 read4 read5 read6 read7
+ read8 read9 read10 read11 read12 read13 read14 read15
+ flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7
+ flip8 flip9 flip10 flip11 flip12 flip13 flip14 flip15
quit
.endc
.end

Spemux frame
.include ip/spemux_core.sp
.include bench/spemux_logic.inc
.include bench/spemux_fixture.inc
.include bench/spemux_core_wires.inc

.param clk_mhz=2.5
.param period={1u/clk_mhz}
.param tramp=100n
.param treset=300n
.param thold=613n
.param hold_spacing=1
.param tstop={thold + 7.5*period}
.param tedge=1n

* taps 0.8 V apart, moving 0.1 V/us through the sampling edge
vsrc0 src0 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc1 src1 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc2 src2 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc3 src3 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc4 src4 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc5 src5 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)
vsrc6 src6 0 pwl(0 0.17 {thold-200n} 0.17 {thold+200n} 0.13)
vsrc7 src7 0 pwl(0 0.93 {thold-200n} 0.93 {thold+200n} 0.97)

* KLU solves the extracted pairs about a tenth faster than the default solver,
* with the same figures. Capping the step at 10 ns rather than the 1 ns print
* step lets the quiet hold take long steps. It moved no printed figure of the
* slow frames by more than 0.01 mV or 0.18 ns, and a 20 ns cap moved a settle
* time by 0.25 ns.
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
let flip0 = v(xcore.flip0)
let flip1 = v(xcore.flip1)
let flip2 = v(xcore.flip2)
let flip3 = v(xcore.flip3)
let flip4 = v(xcore.flip4)
let flip5 = v(xcore.flip5)
let flip6 = v(xcore.flip6)
let flip7 = v(xcore.flip7)
wrdata frame.dat out clk hold first busy sample track src0 src1 src2 src3 src4 src5 src6 src7
+ read0 read1 read2 read3 read4 read5 read6 read7
+ flip0 flip1 flip2 flip3 flip4 flip5 flip6 flip7
quit
.endc
.end

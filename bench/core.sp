Spemux core settling across a pair boundary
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
.param tedge=1n

* inputs 0.8 V apart on both sides of the boundary between pairs 0 and 1
* Slot 0 leaves the line at 0.95 V, so slot 1 (IN1, the last cell of pair 0)
* and slot 2 (IN2, the first cell of pair 1) each step 0.8 V.
vsrc0 src0 0 0.95
vsrc1 src1 0 0.15
vsrc2 src2 0 0.95
vsrc3 src3 0 0.55
vsrc4 src4 0 0.55
vsrc5 src5 0 0.55
vsrc6 src6 0 0.55
vsrc7 src7 0 0.55

* Stop 20 ns after slot 2 ends
* HOLD rises 13 ns after a rising CLK edge, so slot 0 starts on the third
* rising edge after it and slot 2 ends 4.5 periods after HOLD.
.param tstop={thold + 4.5*period + 20n}
.option klu
.tran 1n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
let sample = v(xcore.sample)
wrdata core.dat out clk hold first busy sample src0 src1 src2 src3 src4 src5 src6 src7
quit
.endc
.end

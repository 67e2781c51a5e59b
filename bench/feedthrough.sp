Spemux hold feedthrough
.include ip/spemux_core.sp
.include bench/spemux_logic.inc
.include bench/spemux_fixture.inc

.param clk_mhz=2.5
.param period={1u/clk_mhz}
.param tramp=100n
.param treset=300n
.param thold=613n
.param hold_spacing=3.2u
.param tstop={thold + 2*hold_spacing + 7.5*period}
.param tedge=1n
.param step1={thold + hold_spacing + 100n}
.param step2={thold + 2*hold_spacing + 100n}
.param back={thold + hold_spacing + 7*period + 100n}

* Read three frames: taps steady at 0.55 V, then stepped 0.4 V after each
* sampling edge, neighbours in opposite directions and the directions
* swapped in the third frame. The taps return to 0.55 V once the second
* frame has ended, about 300 ns before the third sampling edge.
vsrc0 src0 0 pwl(0 0.55 {step1} 0.55 {step1+10n} 0.95 {back} 0.95 {back+10n} 0.55 {step2} 0.55 {step2+10n} 0.15)
vsrc1 src1 0 pwl(0 0.55 {step1} 0.55 {step1+10n} 0.15 {back} 0.15 {back+10n} 0.55 {step2} 0.55 {step2+10n} 0.95)
vsrc2 src2 0 pwl(0 0.55 {step1} 0.55 {step1+10n} 0.95 {back} 0.95 {back+10n} 0.55 {step2} 0.55 {step2+10n} 0.15)
vsrc3 src3 0 pwl(0 0.55 {step1} 0.55 {step1+10n} 0.15 {back} 0.15 {back+10n} 0.55 {step2} 0.55 {step2+10n} 0.95)
vsrc4 src4 0 pwl(0 0.55 {step1} 0.55 {step1+10n} 0.95 {back} 0.95 {back+10n} 0.55 {step2} 0.55 {step2+10n} 0.15)
vsrc5 src5 0 pwl(0 0.55 {step1} 0.55 {step1+10n} 0.15 {back} 0.15 {back+10n} 0.55 {step2} 0.55 {step2+10n} 0.95)
vsrc6 src6 0 pwl(0 0.55 {step1} 0.55 {step1+10n} 0.95 {back} 0.95 {back+10n} 0.55 {step2} 0.55 {step2+10n} 0.15)
vsrc7 src7 0 pwl(0 0.55 {step1} 0.55 {step1+10n} 0.15 {back} 0.15 {back+10n} 0.55 {step2} 0.55 {step2+10n} 0.95)

* KLU solves the extracted pairs about a tenth faster than the default solver,
* with the same figures.
.option klu
.tran 1n {tstop}

* Run the transient here and quit, because batch mode would run it again after the control block.
.control
set wr_singlescale
set wr_vecnames
run
wrdata feedthrough.dat out clk first
quit
.endc
.end

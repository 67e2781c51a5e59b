* Spemux hold feedthrough frame

* One frame a run. The taps stay at 0.55 V until 100 ns after the sampling
* edge, then neighbours step 0.4 V in opposite directions: even taps up and
* odd taps down for direction 1, the reverse for -1, none for 0.
.param period={1u/clk_mhz}
.param tramp=100n
.param treset=300n
.param thold=613n
.param hold_spacing=1
.param tedge=1n
.param tstep={thold + 100n}
.param tstop={thold + 7.5*period}
.param high={0.55 + 0.4*direction}
.param low={0.55 - 0.4*direction}

vsrc0 src0 0 pwl(0 0.55 {tstep} 0.55 {tstep+10n} {high})
vsrc1 src1 0 pwl(0 0.55 {tstep} 0.55 {tstep+10n} {low})
vsrc2 src2 0 pwl(0 0.55 {tstep} 0.55 {tstep+10n} {high})
vsrc3 src3 0 pwl(0 0.55 {tstep} 0.55 {tstep+10n} {low})
vsrc4 src4 0 pwl(0 0.55 {tstep} 0.55 {tstep+10n} {high})
vsrc5 src5 0 pwl(0 0.55 {tstep} 0.55 {tstep+10n} {low})
vsrc6 src6 0 pwl(0 0.55 {tstep} 0.55 {tstep+10n} {high})
vsrc7 src7 0 pwl(0 0.55 {tstep} 0.55 {tstep+10n} {low})

* KLU solves the extracted pairs about a tenth faster than the default solver,
* with the same figures. The 10 ns cap on the step moved no slot's move by
* more than 0.0004 mV against 1 ns at fast.
.option klu
.tran 1n {tstop} 0 10n

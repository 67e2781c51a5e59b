Spemux hold droop

.include ip/spemux_core.sp

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* control sources
* Two identical cores sample on one edge at 450 ns. Cells 2 and 6 hold
* 0.15 V and cells 4 and 0 hold 0.95 V; each is the first cell of its pair.
* The first core reads cells 2, 4, 6 and 0 in the four slots from 750 ns.
* The second core reads cells 2 and 4 1.6 us after their twins, as in the
* eight-channel frame, and cells 6 and 0 3.2 us after theirs, as in the
* sixteen-channel frame. Each comparison differs by hold time alone and
* every cell is read once. Each read cell runs at full current from one slot
* before its read. Read starts high for 10 ns so that the operating point has
* no floating node.
vsample samplesrc vss pwl(0 {vdd} 450n {vdd} 451n 0)
vfirstread2 firstread2src vss pwl(0 {vdd} 10n {vdd} 11n 0 750n 0 751n {vdd} 950n {vdd} 951n 0)
vfirstread4 firstread4src vss pwl(0 {vdd} 10n {vdd} 11n 0 950n 0 951n {vdd} 1150n {vdd} 1151n 0)
vfirstread6 firstread6src vss pwl(0 {vdd} 10n {vdd} 11n 0 1150n 0 1151n {vdd} 1350n {vdd} 1351n 0)
vfirstread0 firstread0src vss pwl(0 {vdd} 10n {vdd} 11n 0 1350n 0 1351n {vdd} 1550n {vdd} 1551n 0)
vfirstboost2 firstboost2src vss pwl(0 0 550n 0 551n {vdd} 950n {vdd} 951n 0)
vfirstboost4 firstboost4src vss pwl(0 0 750n 0 751n {vdd} 1150n {vdd} 1151n 0)
vfirstboost6 firstboost6src vss pwl(0 0 950n 0 951n {vdd} 1350n {vdd} 1351n 0)
vfirstboost0 firstboost0src vss pwl(0 0 1150n 0 1151n {vdd} 1550n {vdd} 1551n 0)
vlastread2 lastread2src vss pwl(0 {vdd} 10n {vdd} 11n 0 2350n 0 2351n {vdd} 2550n {vdd} 2551n 0)
vlastread4 lastread4src vss pwl(0 {vdd} 10n {vdd} 11n 0 2550n 0 2551n {vdd} 2750n {vdd} 2751n 0)
vlastread6 lastread6src vss pwl(0 {vdd} 10n {vdd} 11n 0 4350n 0 4351n {vdd} 4550n {vdd} 4551n 0)
vlastread0 lastread0src vss pwl(0 {vdd} 10n {vdd} 11n 0 4550n 0 4551n {vdd} 4750n {vdd} 4751n 0)
vlastboost2 lastboost2src vss pwl(0 0 2150n 0 2151n {vdd} 2550n {vdd} 2551n 0)
vlastboost4 lastboost4src vss pwl(0 0 2350n 0 2351n {vdd} 2750n {vdd} 2751n 0)
vlastboost6 lastboost6src vss pwl(0 0 4150n 0 4151n {vdd} 4550n {vdd} 4551n 0)
vlastboost0 lastboost0src vss pwl(0 0 4350n 0 4351n {vdd} 4750n {vdd} 4751n 0)

* inputs and references
vlow low vss 0.15
vhigh high vss 0.95
vmid mid vss 0.55
vvcm vcmsrc vss 0.7

* core with its sources, line load and enables
.subckt droop_core low high mid vcmsrc out samplesrc read2src read4src read6src read0src
+ boost2src boost4src boost6src boost0src vdd vss
rvcm vcmsrc vcm 100
ibias vdd ibias 10u
rsample samplesrc sample_logic 500
rread2 read2src read_logic2 500
rread4 read4src read_logic4 500
rboost2 boost2src boost_logic2 500
rboost4 boost4src boost_logic4 500
rread6 read6src read_logic6 500
rread0 read0src read_logic0 500
rboost6 boost6src boost_logic6 500
rboost0 boost0src boost_logic0 500
rin0 high in0 10k
rin1 mid in1 10k
rin2 low in2 10k
rin3 mid in3 10k
rin4 high in4 10k
rin5 mid in5 10k
rin6 low in6 10k
rin7 mid in7 10k
xcore in0 in1 in2 in3 in4 in5 in6 in7 vcm ibias out vss vss vss busy first
+ clk_logic hold_logic reset_logic sample_logic vss vss
+ read_logic0 vss read_logic2 vss read_logic4 vss read_logic6 vss
+ boost_logic0 vss boost_logic2 vss boost_logic4 vss boost_logic6 vss vdd vss spemux_core
xadc out vss cap_cmim w=36.5u l=36.5u
.ends droop_core

xfirst low high mid vcmsrc outfirst samplesrc firstread2src firstread4src firstread6src firstread0src
+ firstboost2src firstboost4src firstboost6src firstboost0src vdd vss droop_core
xlast low high mid vcmsrc outlast samplesrc lastread2src lastread4src lastread6src lastread0src
+ lastboost2src lastboost4src lastboost6src lastboost0src vdd vss droop_core

* A 10 ns cap on the step moved no printed level by more than 0.02 mV and the
* droop by 0.002 mV against a 2 ns cap at fast, and saved a quarter of the CPU.
* At ff, -20 C and 1.32 V the flip of cell 6 onto the line that cell 4 left
* stopped with "timestep too small" at VCM, and 10 aF on every node only moved
* the stop to the flip of cell 0, so every node carries 100 aF.
.option cshunt=1e-16
.control
save outfirst outlast
tran 0.5n 4760n 0 10n
linearize v(outfirst) v(outlast)

* first and last reads at both levels
let tstep = 0.5e-9
let first_015 = v(outfirst)[949e-9/tstep]
let first_095 = v(outfirst)[1149e-9/tstep]
let last_015 = v(outlast)[2549e-9/tstep]
let last_095 = v(outlast)[2749e-9/tstep]
let settle_015 = abs(v(outfirst)[900e-9/tstep] - first_015) + abs(v(outlast)[2500e-9/tstep] - last_015)
let settle_095 = abs(v(outfirst)[1100e-9/tstep] - first_095) + abs(v(outlast)[2700e-9/tstep] - last_095)
let settle_mv = 1000*max(settle_015, settle_095)
let droop_015_mv = 1000*abs(last_015 - first_015)
let droop_095_mv = 1000*abs(last_095 - first_095)
let droop_mv = max(droop_015_mv, droop_095_mv)

* the second pair, read 3.2 us after its twins
let first_015_late = v(outfirst)[1349e-9/tstep]
let first_095_late = v(outfirst)[1549e-9/tstep]
let last_015_late = v(outlast)[4549e-9/tstep]
let last_095_late = v(outlast)[4749e-9/tstep]
let settle_late_015 = abs(v(outfirst)[1300e-9/tstep] - first_015_late) + abs(v(outlast)[4500e-9/tstep] - last_015_late)
let settle_late_095 = abs(v(outfirst)[1500e-9/tstep] - first_095_late) + abs(v(outlast)[4700e-9/tstep] - last_095_late)
let settle_late_mv = 1000*max(settle_late_015, settle_late_095)
let droop_3200_015_mv = 1000*abs(last_015_late - first_015_late)
let droop_3200_095_mv = 1000*abs(last_095_late - first_095_late)
let droop_3200_mv = max(droop_3200_015_mv, droop_3200_095_mv)
echo "first_015 = $&first_015"
echo "last_015 = $&last_015"
echo "first_095 = $&first_095"
echo "last_095 = $&last_095"
echo "settle_mv = $&settle_mv"
echo "droop_015_mv = $&droop_015_mv"
echo "droop_095_mv = $&droop_095_mv"
echo "droop_mv = $&droop_mv"
echo "first_015_late = $&first_015_late"
echo "last_015_late = $&last_015_late"
echo "first_095_late = $&first_095_late"
echo "last_095_late = $&last_095_late"
echo "settle_late_mv = $&settle_late_mv"
echo "droop_3200_015_mv = $&droop_3200_015_mv"
echo "droop_3200_095_mv = $&droop_3200_095_mv"
echo "droop_3200_mv = $&droop_3200_mv"

* refuse a cell that did not read its level
if abs(first_015 - 0.15) > 0.02
  echo "ERROR: the first read gave $&first_015 V for 0.15 V"
end
if abs(first_095 - 0.95) > 0.02
  echo "ERROR: the first read gave $&first_095 V for 0.95 V"
end
if abs(first_015_late - 0.15) > 0.02
  echo "ERROR: the first read of cell 6 gave $&first_015_late V for 0.15 V"
end
if abs(first_095_late - 0.95) > 0.02
  echo "ERROR: the first read of cell 0 gave $&first_095_late V for 0.95 V"
end
.endc

.end

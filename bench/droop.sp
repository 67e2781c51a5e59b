Spemux hold droop

.include ip/spemux_pair.sp
.include ip/spemux_buffer.sp
.include ip/spemux_delay.sp
.include ip/spemux_flipdelay.sp
.include ip/spemux_bias.sp
.include bench/spemux_line.inc
.include bench/spemux_cell_bias.inc

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* control sources
* Four identical pairs sample on one edge at 450 ns. At each level, cell 0 of
* one pair is read in the slot from 750 ns and cell 0 of the other in the slot
* 1.6 us later, so the two reads differ by hold time alone. Cells 0 and 1 of a
* drawn pair are not identical in their wiring, so the bench never compares
* them. Cell 1 of every pair holds and is not read. Each read cell runs at
* full current from one slot before its read, as the sequencer drives it, and
* flips through its own flip delay.
vsample samplesrc vss pwl(0 {vdd} 450n {vdd} 451n 0)
* Read starts high for 10 ns so that the operating point has no floating node.
vfirstread firstreadsrc vss pwl(0 {vdd} 10n {vdd} 11n 0 750n 0 751n {vdd} 950n {vdd} 951n 0)
vfirstboost firstboostsrc vss pwl(0 0 550n 0 551n {vdd} 950n {vdd} 951n 0)
vlastread lastreadsrc vss pwl(0 {vdd} 10n {vdd} 11n 0 2350n 0 2351n {vdd} 2550n {vdd} 2551n 0)
vlastboost lastboostsrc vss pwl(0 0 2150n 0 2151n {vdd} 2550n {vdd} 2551n 0)
rsample samplesrc sampledrv 500
rfirstread firstreadsrc firstreaddrv 500
rfirstboost firstboostsrc boost_first 500
rlastread lastreadsrc lastreaddrv 500
rlastboost lastboostsrc boost_last 500

* control buffers and track delay
xbsample sampledrv sample vdd vss spemux_buffer
xdtrack sample trackdly vdd vss spemux_delay
xbtrack trackdly track vdd vss spemux_buffer
xbreadfirst firstreaddrv read_first vdd vss spemux_buffer
xbreadlast lastreaddrv read_last vdd vss spemux_buffer

* pair on a loaded line, one per input level
.subckt droop_line level out sample track read boost vdd vss
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100
xbias0 boost read flip0 ibias0 vdd vss spemux_cell_bias
xbias1 vss vss flip1 ibias1 vdd vss spemux_cell_bias
rin0 level in0 10k
rin1 level in1 10k
xpair in0 in1 vcm out sample track read flip0 vss flip1 ibias0 ibias1 vdd vss spemux_pair
xline out vcm vdd vss spemux_line_of_pair
.ends droop_line

vlow low vss 0.15
vhigh high vss 0.95
xlowfirst low outlowfirst sample track read_first boost_first vdd vss droop_line
xlowlast low outlowlast sample track read_last boost_last vdd vss droop_line
xhighfirst high outhighfirst sample track read_first boost_first vdd vss droop_line
xhighlast high outhighlast sample track read_last boost_last vdd vss droop_line

.control
save outlowfirst outlowlast outhighfirst outhighlast
tran 0.5n 2560n 0 2n
linearize v(outlowfirst) v(outlowlast) v(outhighfirst) v(outhighlast)

* first and last reads at both levels
let ifirst = 949e-9/0.5e-9
let iearly = 900e-9/0.5e-9
let ilast = 2549e-9/0.5e-9
let ilate = 2500e-9/0.5e-9
let first_015 = v(outlowfirst)[ifirst]
let last_015 = v(outlowlast)[ilast]
let first_095 = v(outhighfirst)[ifirst]
let last_095 = v(outhighlast)[ilast]
let settle_015 = abs(v(outlowfirst)[iearly] - first_015) + abs(v(outlowlast)[ilate] - last_015)
let settle_095 = abs(v(outhighfirst)[iearly] - first_095) + abs(v(outhighlast)[ilate] - last_095)
let settle_mv = 1000*max(settle_015, settle_095)
let droop_015_mv = 1000*abs(last_015 - first_015)
let droop_095_mv = 1000*abs(last_095 - first_095)
let droop_mv = max(droop_015_mv, droop_095_mv)
echo "first_015 = $&first_015"
echo "last_015 = $&last_015"
echo "first_095 = $&first_095"
echo "last_095 = $&last_095"
echo "settle_mv = $&settle_mv"
echo "droop_015_mv = $&droop_015_mv"
echo "droop_095_mv = $&droop_095_mv"
echo "droop_mv = $&droop_mv"

* refuse a cell that did not read its level
if abs(first_015 - 0.15) > 0.02
  echo "ERROR: the first read gave $&first_015 V for 0.15 V"
end
if abs(first_095 - 0.95) > 0.02
  echo "ERROR: the first read gave $&first_095 V for 0.95 V"
end
.endc

.end

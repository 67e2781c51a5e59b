Spemux hold droop

.include ip/spemux_pair.sp
.include ip/spemux_buffer.sp
.include ip/spemux_delay.sp
.include bench/spemux_line.inc

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* control sources
* Four identical pairs sample on one edge at 450 ns. At each level, cell 0 of
* one pair is read in the slot from 550 ns and cell 0 of the other in the slot
* 1.6 us later, so the two reads differ by hold time alone. Cells 0 and 1 of a
* drawn pair are not identical in their wiring, so the bench never compares
* them. Cell 1 of every pair holds and is not read.
vsample samplesrc vss pwl(0 {vdd} 450n {vdd} 451n 0)
* Read starts high with flip low, so the follower holds the line at VCM
* through C and the operating point has no floating node.
* flip follows read by the preset time of spemux_flipdelay
vfirst firstsrc vss pwl(0 0 590n 0 591n {vdd} 750n {vdd} 751n 0)
vfirstread firstreadsrc vss pwl(0 {vdd} 10n {vdd} 11n 0 550n 0 551n {vdd} 750n {vdd} 751n 0)
vlast lastsrc vss pwl(0 {vdd} 10n {vdd} 11n 0 2150n 0 2151n {vdd} 2350n {vdd} 2351n 0)
vlastflip lastflipsrc vss pwl(0 0 2190n 0 2191n {vdd} 2350n {vdd} 2351n 0)
rsample samplesrc sampledrv 500
rfirst firstsrc firstdrv 500
rfirstread firstreadsrc firstreaddrv 500
rlast lastsrc lastdrv 500
rlastflip lastflipsrc lastflipdrv 500

* control buffers and track delay
xbsample sampledrv sample vdd vss spemux_buffer
xdtrack sample trackdly vdd vss spemux_delay
xbtrack trackdly track vdd vss spemux_buffer
xbreadfirst firstreaddrv read_first vdd vss spemux_buffer
xbflipfirst firstdrv flip_first vdd vss spemux_buffer
xbreadlast lastdrv read_last vdd vss spemux_buffer
xbfliplast lastflipdrv flip_last vdd vss spemux_buffer


* pair on a loaded line, one per input level
.subckt droop_line level out sample track read0 flip0 read1 flip1 vdd vss
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100
iibias0 vdd ibias0 5u
ribias0 vdd ibias0 20meg
iibias1 vdd ibias1 5u
ribias1 vdd ibias1 20meg
rin0 level in0 10k
rin1 level in1 10k
xpair in0 in1 vcm out sample track read0 flip0 read1 flip1 ibias0 ibias1 vdd vss spemux_pair
xline out vcm vdd vss spemux_line_of_pair
.ends droop_line

vlow low vss 0.15
vhigh high vss 0.95
xlowfirst low outlowfirst sample track read_first flip_first vss vss vdd vss droop_line
xlowlast low outlowlast sample track read_last flip_last vss vss vdd vss droop_line
xhighfirst high outhighfirst sample track read_first flip_first vss vss vdd vss droop_line
xhighlast high outhighlast sample track read_last flip_last vss vss vdd vss droop_line

.control
save outlowfirst outlowlast outhighfirst outhighlast
tran 0.5n 2360n 0 2n
linearize v(outlowfirst) v(outlowlast) v(outhighfirst) v(outhighlast)

* first and last reads at both levels
let ifirst = 749e-9/0.5e-9
let iearly = 700e-9/0.5e-9
let ilast = 2349e-9/0.5e-9
let ilate = 2300e-9/0.5e-9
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
.endc

.end

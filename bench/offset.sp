Spemux offset of one cell

.include ip/spemux_cell.sp
.include ip/spemux_bias.sp
.include ip/spemux_buffer.sp
.include ip/spemux_delay.sp
.include ip/spemux_flipdelay.sp
.include bench/spemux_cell_bias.inc
.include bench/spemux_line.inc
.include bench/spemux_wires.inc

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100

* input
vin insrc vss 0.55
rin insrc in 10k

* control sources
* The input tracks 450 ns, and the slot opens 100 ns after the sampling edge.
* Read starts high with flip low, so the follower holds the line at VCM
* through C and the operating point has no floating node. Boost rises one
* slot ahead of read and falls with it, as the sequencer drives it.
vsample samplesrc vss pwl(0 {vdd} 450n {vdd} 451n 0)
vread readsrc vss pwl(0 {vdd} 10n {vdd} 11n 0 550n 0 551n {vdd} 750n {vdd} 751n 0)
vboost boostsrc vss pwl(0 0 350n 0 351n {vdd} 750n {vdd} 751n 0)
rsample samplesrc sampledrv 500
rread readsrc readdrv 500
rboost boostsrc boostdrv 500

* control buffers and track delay
xbsample sampledrv sample vdd vss spemux_buffer
xbread readdrv read vdd vss spemux_buffer
xdtrack sample trackdly vdd vss spemux_delay
xbtrack trackdly track vdd vss spemux_buffer

* cell under test, its bias and its flip delay
* The flip delay's ramp starts charged, as read's low level would leave it,
* so the operating point has flip low while read is high. 0.9 V is above
* the late inverter's threshold at every supply.
xcellbias boostdrv read flip cellbias vdd vss spemux_cell_bias
.ic v(xcellbias.xflipdelay.ramp)=0.9
xcell in vcm out sample track read flip cellbias vdd vss spemux_cell
xwires in xcell.sum xcell.sig xcell.inn xcell.aout out sample track read flip vss spemux_cell_wires

* idle cells, line wiring and the ADC
xline out vcm vdd vss spemux_line_of_cell

* Some mismatch samples stopped at the flip on a time step too small at VCM.
* 10 aF on every node lets them run, and it moved no other sample's offset
* by more than 0.021 mV.
.option cshunt=1e-17

.control
save out
tran 0.5n 760n 0 2n
linearize v(out)

* settled value and window
let settled = v(out)[749e-9/0.5e-9]
let early = v(out)[700e-9/0.5e-9]
let settle_mv = 1000*abs(early - settled)
let offset_mv = 1000*(settled - 0.55)
let in_window = (abs(offset_mv) le 10) * (settle_mv le 1)
echo "settle_mv = $&settle_mv"
echo "offset_mv = $&offset_mv"
echo "in_window = $&in_window"
.endc

.end

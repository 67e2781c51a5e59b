Spemux transfer through one cell

.include ip/spemux_cell.sp
.include ip/spemux_bias.sp
.include ip/spemux_buffer.sp
.include ip/spemux_delay.sp
.include ip/spemux_flipdelay.sp
.include bench/spemux_cell_bias.inc
.include bench/spemux_line.inc
.include bench/spemux_wires.inc

.param period=800n tsample=450n tslot=550n slot=200n

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100

* input levels
* Each level is applied at the start of its period and tracks 450 ns before
* the sampling edge. The DC value serves the tracking-lag runs.
vin insrc vss dc 0.15 ac 1 pwl(0 0.15 {1*period} 0.15 {1*period+1n} 0.25 {2*period} 0.25 {2*period+1n} 0.35
+ {3*period} 0.35 {3*period+1n} 0.45 {4*period} 0.45 {4*period+1n} 0.55 {5*period} 0.55
+ {5*period+1n} 0.65 {6*period} 0.65 {6*period+1n} 0.75 {7*period} 0.75 {7*period+1n} 0.85
+ {8*period} 0.85 {8*period+1n} 0.95)
rin insrc in 10k

* control sources
* The operating point of the transient starts with read high and flip low,
* so the follower holds the line at VCM through C and no node floats. The
* DC values put the cell in track for the tracking-lag runs. Boost rises one
* slot ahead of read and falls with it, as the sequencer drives it.
vsample samplesrc vss dc {vdd} pulse({vdd} 0 {tsample} 1n 1n {period-tsample-41n} {period})
vreadinit readsrc readpulse dc 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vread readpulse vss dc 0 pulse(0 {vdd} {tslot} 1n 1n {slot-1n} {period})
vboost boostsrc vss dc 0 pulse(0 {vdd} {tslot-slot} 1n 1n {2*slot-1n} {period})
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
* so the transient's operating point has flip low while read is high. 0.9 V
* is above the late inverter's threshold at every supply.
xcellbias boostdrv read flip cellbias vdd vss spemux_cell_bias
.ic v(xcellbias.xflipdelay.ramp)=0.9
xcell in vcm out sample track read flip cellbias vdd vss spemux_cell
xwires in xcell.sum xcell.sig xcell.inn xcell.aout out sample track read flip vss spemux_cell_wires

* idle cells, line wiring and the ADC
* In track the line floats, and the operating point fails at the slow
* corner. rline sets it through 1 GOhm for the AC runs and is opened to
* 1 TOhm for the transient, whose operating point has the follower on it.
xline out vcm vdd vss spemux_line_of_cell
rline out vcm 1t noisy=0

* open-loop gain amplifier
* It runs at full current from a bias of its own. The output is held at its
* level through 1 GOhm and a level shift, and the 1 F capacitor grounds the
* inverting input at every frequency of the sweep. With 1 TOhm the gmin leak
* at the inverting input breaks the DC loop and the output goes to the rail.
vgcm gcm vss dc 0.7 ac 1
xgain gcm ginn gout gbias vdd vss spemux_ota
vgshift gout gshift dc 0.25
rgfb gshift ginn 1e9
cgfb ginn vss 1
xgainbias vdd vss gainflip gbias vdd vss spemux_cell_bias

.control
save out gout xcell.sig xcell.sum flip read

* tracking lag at each level
* In track the hold capacitor charges through the source, S1 and S2, so its
* voltage lags the input by their time constant. The lag is read from the
* phase at 100 kHz, far below that pole.
alter vgcm acmag = 0
alter rline = 1g
op
if v(read) > 0.1 | v(flip) > 0.1 | abs(v(gout) - 0.95) > 0.05
  echo "ERROR: the operating point of the AC runs is not the track state"
end
set lag_worst = 0
set lag_best = 1e3
foreach label 015 025 035 045 055 065 070 075 085 095
  let level = $label/100
  alter vin dc = $&level
  ac lin 1 100k 100k
  let lag_ns = -1e9*cph(v(xcell.sig) - v(xcell.sum))/(2*pi*100e3)
  if lag_ns <= 0
    echo "ERROR: no tracking lag at $&level V"
  end
  echo "lag_{$label}_ns = $&lag_ns"
  if lag_ns > $lag_worst
    set lag_worst = "$&lag_ns"
  end
  if lag_ns < $lag_best
    set lag_best = "$&lag_ns"
  end
end
let lag_spread = $lag_worst - $lag_best
echo "lag_spread_ns = $&lag_spread"
alter vin acmag = 0
alter vgcm acmag = 1

* open-loop gain at three output levels
ac dec 10 1 1e9
meas ac gain_095_db find vdb(gout) at=10
set gain_top = "$&gain_095_db"
alter vgshift dc=-0.15
ac dec 10 1 1e9
meas ac gain_055_db find vdb(gout) at=10
alter vgshift dc=-0.55
ac dec 10 1 1e9
meas ac gain_015_db find vdb(gout) at=10
alter rline = 1t
if $gain_top < 20
  echo "ERROR: open-loop gain of $gain_top dB at 0.95 V"
end

* nine levels
tran 0.5n 7.2u 0 2n

* preset of the first slot, and the flip held low until then
let tread = 0
let tflip = 0
let flip_early = 1
meas tran tread when v(read)=0.5 rise=1
meas tran tflip when v(flip)=0.5 rise=1
meas tran flip_early max v(flip) from=20n to=540n
let preset_ns = 1e9*(tflip - tread)
if flip_early > 0.5 | preset_ns <= 0
  echo "ERROR: flip rose before the first slot's preset"
end
echo "preset_ns = $&preset_ns"

linearize v(out)
let period = 800e-9
let tslot = 550e-9
let slot = 200e-9
let tstep = 0.5e-9
let levels = 0.15 + 0.1*vector(9)
let settled = vector(9)
let early = vector(9)
let k = 0
while k < 9
  let iend = (k*period + tslot + slot - 1e-9)/tstep
  let iearly = (k*period + tslot + 150e-9)/tstep
  let settled[k] = v(out)[iend]
  let early[k] = v(out)[iearly]
  let k = k + 1
end
let xmean = mean(levels)
let ymean = mean(settled)
let slope = mean((levels - xmean)*(settled - ymean))/mean((levels - xmean)^2)
let residual = settled - ymean - slope*(levels - xmean)
let error_mv = 1000*vecmax(abs(residual))
let settle_mv = 1000*vecmax(abs(early - settled))

* gain error and offset of the best-fit line, the offset taken at VCM
let gain_error_pct = 100*(slope - 1)
let offset_mv = 1000*(ymean + slope*(0.7 - xmean) - 0.7)

let out_015 = settled[0]
let out_025 = settled[1]
let out_035 = settled[2]
let out_045 = settled[3]
let out_055 = settled[4]
let out_065 = settled[5]
let out_075 = settled[6]
let out_085 = settled[7]
let out_095 = settled[8]
echo "out_015 = $&out_015"
echo "out_025 = $&out_025"
echo "out_035 = $&out_035"
echo "out_045 = $&out_045"
echo "out_055 = $&out_055"
echo "out_065 = $&out_065"
echo "out_075 = $&out_075"
echo "out_085 = $&out_085"
echo "out_095 = $&out_095"
echo "settle_mv = $&settle_mv"
echo "slope = $&slope"
echo "gain_error_pct = $&gain_error_pct"
echo "offset_mv = $&offset_mv"
echo "error_mv = $&error_mv"
.endc

.end

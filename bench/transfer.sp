Spemux transfer through one cell

.include ip/spemux_cell.sp
.include ip/spemux_buffer.sp
.include ip/spemux_delay.sp
.include bench/spemux_line.inc
.include bench/spemux_wires.inc

.param period=800n tsample=450n tslot=550n slot=200n
* flip follows read by the preset time of spemux_flipdelay
.param tpreset=40n

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100
iibias vdd ibias 5u
ribias vdd ibias 20meg

* input levels
* Each level is applied at the start of its period and tracks 450 ns before
* the sampling edge.
vin insrc vss pwl(0 0.15 {1*period} 0.15 {1*period+1n} 0.25 {2*period} 0.25 {2*period+1n} 0.35
+ {3*period} 0.35 {3*period+1n} 0.45 {4*period} 0.45 {4*period+1n} 0.55 {5*period} 0.55
+ {5*period+1n} 0.65 {6*period} 0.65 {6*period+1n} 0.75 {7*period} 0.75 {7*period+1n} 0.85
+ {8*period} 0.85 {8*period+1n} 0.95)
rin insrc in 10k

* control sources
vsample samplesrc vss pulse({vdd} 0 {tsample} 1n 1n {period-tsample-41n} {period})
* Read starts high with flip low, so the follower holds the line at VCM
* through C and the operating point has no floating node.
vreadinit readsrc readpulse pwl(0 {vdd} 10n {vdd} 11n 0)
vread readpulse vss pulse(0 {vdd} {tslot} 1n 1n {slot-1n} {period})
vflip flipsrc vss pulse(0 {vdd} {tslot+tpreset} 1n 1n {slot-tpreset-1n} {period})
rsample samplesrc sampledrv 500
rread readsrc readdrv 500
rflip flipsrc flipdrv 500

* control buffers and track delay
xbsample sampledrv sample vdd vss spemux_buffer
xbread readdrv read vdd vss spemux_buffer
xbflip flipdrv flip vdd vss spemux_buffer
xdtrack sample trackdly vdd vss spemux_delay
xbtrack trackdly track vdd vss spemux_buffer

* cell under test
xcell in vcm out sample track read flip ibias vdd vss spemux_cell
xwires in xcell.sum xcell.sig xcell.inn xcell.aout out sample track read flip vss spemux_cell_wires

* idle cells, line wiring and the ADC
xline out vcm vdd vss spemux_line_of_cell

* open-loop gain amplifier
* The output is held at its level through 1 GOhm and a level shift, and the
* 1 F capacitor grounds the inverting input at every frequency of the sweep.
* With 1 TOhm the gmin leak at the inverting input breaks the DC loop and the
* output goes to the rail.
vgcm gcm vss dc 0.7 ac 1
xgain gcm ginn gout gbias vdd vss spemux_ota
vgshift gout gshift dc 0.25
rgfb gshift ginn 1e9
cgfb ginn vss 1
igbias vdd gbias 5u
rgbias vdd gbias 20meg

.control
save out gout

* open-loop gain at three output levels
ac dec 10 1 1e9
meas ac gain_095_db find vdb(gout) at=10
alter vgshift dc=-0.15
ac dec 10 1 1e9
meas ac gain_055_db find vdb(gout) at=10
alter vgshift dc=-0.55
ac dec 10 1 1e9
meas ac gain_015_db find vdb(gout) at=10

* nine levels
tran 0.5n 7.2u 0 2n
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
echo "error_mv = $&error_mv"
.endc

.end

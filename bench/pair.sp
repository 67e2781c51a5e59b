Spemux pair settling
.include ip/spemux_pair.sp
.include ip/spemux_buffer.sp
.include ip/spemux_delay.sp
.include ip/spemux_flipdelay.sp
.include ip/spemux_bias.sp
.include bench/spemux_line.inc
.include bench/spemux_cell_bias.inc
.include bench/spemux_pair_fixture.inc

.param tsample=450n tslot0=550n slot=200n tedge=1n

* inputs 0.8 V apart from 10 kOhm taps
vin0 insrc0 vss 0.15
vin1 insrc1 vss 0.95

* control sources
* Both cells sample on one edge. Cell 0 is read in the slot from 550 ns and
* cell 1 in the next. Read 0 starts high for 10 ns with flip low, so the
* follower sets the line at VCM and the operating point has no floating node.
vsample samplesrc vss pwl(0 {vdd} {tsample} {vdd} {tsample+tedge} 0)
vread0 read0src vss pwl(0 {vdd} 10n {vdd} {10n+tedge} 0
+ {tslot0} 0 {tslot0+tedge} {vdd} {tslot0+slot} {vdd} {tslot0+slot+tedge} 0)
vread1 read1src vss pwl(0 0 {tslot0+slot} 0 {tslot0+slot+tedge} {vdd}
+ {tslot0+2*slot} {vdd} {tslot0+2*slot+tedge} 0)

* Each cell runs at full current from one slot before its read to its end
vboost0 boost0src vss pwl(0 0 {tslot0-slot} 0 {tslot0-slot+tedge} {vdd}
+ {tslot0+slot} {vdd} {tslot0+slot+tedge} 0)
vboost1 boost1src vss pwl(0 0 {tslot0} 0 {tslot0+tedge} {vdd}
+ {tslot0+2*slot} {vdd} {tslot0+2*slot+tedge} 0)

.control
save out
tran 0.5n 960n 0 2n
linearize v(out)

* distance from the final value 150 ns into each slot
let tstep = 0.5e-9
let judged0 = v(out)[(550e-9 + 150e-9)/tstep]
let final0 = v(out)[(550e-9 + 199e-9)/tstep]
let judged1 = v(out)[(750e-9 + 150e-9)/tstep]
let final1 = v(out)[(750e-9 + 199e-9)/tstep]
let error0_mv = 1000*abs(judged0 - final0)
let error1_mv = 1000*abs(judged1 - final1)
let settle_error_mv = max(error0_mv, error1_mv)
echo "final0_v = $&final0"
echo "final1_v = $&final1"
echo "error0_mv = $&error0_mv"
echo "error1_mv = $&error1_mv"
echo "settle_error_mv = $&settle_error_mv"

* refuse a pair that did not read its levels
if abs(final0 - 0.15) > 0.02
  echo "ERROR: cell 0 read $&final0 V for 0.15 V"
end
if abs(final1 - 0.95) > 0.02
  echo "ERROR: cell 1 read $&final1 V for 0.95 V"
end
.endc
.end

Spemux read loop phase margin

.include ip/spemux_ota.sp
.include ip/spemux_switch.sp
.include ip/spemux_bias.sp
.include bench/spemux_line.inc

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100
iibias vdd ibias 10u
ribias vdd ibias 20meg

* bias distribution
* The other seven outputs end in diodes sized as the amplifier's own.
xbias ibias bias0 bias1 bias2 bias3 bias4 bias5 bias6 bias7 vdd vss spemux_bias
vbias bias0 cellbias 0
xdiode1 bias1 bias1 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode2 bias2 bias2 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode3 bias3 bias3 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode4 bias4 bias4 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode5 bias5 bias5 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode6 bias6 bias6 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode7 bias7 bias7 vss vss sg13_lv_nmos w=10u l=2u ng=5

* amplifier on its own supply sense
vampdd vdd ampdd 0
xota vcm ampinn aout cellbias ampdd vss spemux_ota

* loop probe at the inverting input
vprobe ampinn inn dc 0 ac 0
iprobe 0 ampinn dc 0 ac 0

* cell in read: A, C and D closed, S1, S2 and B open
* 25.76 um square gives 1.00 pF at typical.
xhold sum sig cap_cmim w=25.76u l=25.76u
xs1 in sig vss vdd vss spemux_switch wn=10u wp=10u l=0.3u
xs2 vcm sum vss vdd vss spemux_switch wn=10u wp=10u l=0.3u
xa inn sum vdd vdd vss spemux_switch wn=7u wp=7u l=0.3u
xd sig line vdd vdd vss spemux_switch wn=7u wp=7u l=0.3u
xc aout line vdd vdd vss spemux_switch wn=10u wp=10u l=0.3u
xb aout inn vss vdd vss spemux_switch wn=2u wp=2u l=0.3u

* cell wire loads, estimated
cwsum sum vss 5f
cwsig sig vss 15f
cwfeed in sum 1f
cwinn inn vss 3f
cwaout aout vss 5f
cwline line vss 20f

* input tap
vin insrc vss 0.55
rin insrc in 10k

* held charge
* The summing plate reaches DC only through junctions and off switches. A
* source that sets the held level closes the loop at DC through 10 MOhm.
* At 85 C the off switch B leaks over 100 pA onto the plate, which would move
* the line by 10 mV through 100 MOhm, and 10 MOhm is still 1000 times the
* hold capacitor's reactance at crossover. It is noiseless because it stands
* in for held charge, not for a device.
rheld sum held 10meg noisy=0
vheld sig held dc -0.15

* idle cells, line wiring and the ADC
xline line vcm vdd vss spemux_line_of_cell

.control
save v(line) v(inn) v(ampinn) i(vprobe) i(vampdd) i(vbias) @n.xota.xout.nsg13_lv_pmos[ids]
set worst = 180
foreach label 015 055 095

  * bias the loop at the held level
  * The output stage current is read from the amplifier's schematic device.
  let level = $label/100
  let shift = level - 0.7
  alter vheld dc = $&shift
  op
  let output = v(line)
  let supply = 1e6*i(vampdd)
  let stage = 1e6*abs(@n.xota.xout.nsg13_lv_pmos[ids])
  let bias = 1e6*i(vbias)
  set output = "$&output"
  set supply = "$&supply"
  set stage = "$&stage"
  set bias = "$&bias"
  if abs(output - level) > 0.01
    echo "ERROR: line at $&output V for a held level of $&level V"
  end

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 1g

  * combine the two injections
  let tv = -{$voltage_plot}.v(inn)/{$voltage_plot}.v(ampinn)
  let ti = i(vprobe)/(1 - i(vprobe))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover_{$label} when loop_db=0 fall=1
  meas ac phase_{$label} find loop_phase at=crossover_{$label}
  let margin = 180 + phase_{$label}
  let crossover_mhz = crossover_{$label}/1e6
  echo "margin_{$label}_deg = $&margin"
  echo "crossover_{$label}_mhz = $&crossover_mhz"
  echo "output_{$label}_v = $output"
  echo "stage_{$label}_ua = $stage"
  echo "supply_{$label}_ua = $supply"
  echo "bias_{$label}_ua = $bias"
  if margin < $worst
    set worst = "$&margin"
  end
end
echo "phase_margin_deg = $worst"
.endc

.end

Spemux held noise estimate

.include ip/spemux_ota.sp
.include ip/spemux_switch.sp
.include ip/spemux_bias.sp
.include bench/spemux_line.inc

* supplies and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss dc 0.7 ac 1
rvcm vcmsrc vcm 100
iibias vdd ibias 10u
ribias vdd ibias 20meg

* bias distribution
* The other seven outputs end in diodes sized as the amplifier's own.
xbias ibias cellbias bias1 bias2 bias3 bias4 bias5 bias6 bias7 vdd vss spemux_bias
xdiode1 bias1 bias1 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode2 bias2 bias2 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode3 bias3 bias3 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode4 bias4 bias4 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode5 bias5 bias5 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode6 bias6 bias6 vss vss sg13_lv_nmos w=10u l=2u ng=5
xdiode7 bias7 bias7 vss vss sg13_lv_nmos w=10u l=2u ng=5

* amplifier
xota vcm inn aout cellbias vdd vss spemux_ota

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

* hold capacitor replica and temperature readout
vreplica replica vss dc 0 ac 1
xreplica replica vss cap_cmim w=25.76u l=25.76u
btemp celsius vss v=temper

.control
set worst = 0
foreach label 015 055 095

  * bias the loop at the held level
  let level = $label/100
  let shift = level - 0.7
  alter vheld dc = $&shift
  op
  if abs(v(line) - level) > 0.01
    let output = v(line)
    echo "ERROR: line at $&output V for a held level of $&level V"
  end
  let kelvin = v(celsius) + 273.15
  set kelvin = "$&kelvin"

  * feedback factor and hold capacitance
  * 300 kHz is far above the 10 MOhm corner and far below crossover.
  ac lin 1 300k 300k
  let beta = 1/mag(v(line))
  let hold = mag(i(vreplica))/(2*pi*300e3)
  set beta = "$&beta"
  set hold = "$&hold"

  * loop noise at the line
  * The sweep starts at 1 kHz, so slower flicker noise counts as offset.
  * The integrated plot is the current one after the run. Read the resistor's
  * body noise by its component name, because ngspice prints a wrong device
  * total for OSDI devices.
  noise v(line) vvcm dec 20 1k 1g 1
  let loop_uv = 1e6*onoise_total
  let nulling_uv = 1e6*"onoise_total_n.xota.xnull.nr1_body thermal noise"
  if nulling_uv <= 0
    echo "ERROR: the nulling resistor makes no noise"
  end

  * sampled kT/C of the summing plate
  let ktc_uv = 1e6*sqrt(boltz*$kelvin/($hold*$beta))
  let total_uv = sqrt(loop_uv^2 + ktc_uv^2)
  let hold_pf = 1e12*$hold
  echo "feedback_factor_{$label} = $beta"
  echo "hold_{$label}_pf = $&hold_pf"
  echo "loop_noise_{$label}_uv = $&loop_uv"
  echo "nulling_noise_{$label}_uv = $&nulling_uv"
  echo "ktc_noise_{$label}_uv = $&ktc_uv"
  echo "held_noise_{$label}_uv = $&total_uv"
  if total_uv > $worst
    set worst = "$&total_uv"
  end
end
echo "held_noise_uv = $worst"
echo "The held noise is an estimate from .noise of the read loop and the hold capacitor's kT/C, since ngspice has no periodic noise analysis."
.endc

.end

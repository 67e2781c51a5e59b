Spemux held noise estimate

.include ip/spemux_ota.sp
.include ip/spemux_switch.sp
.include ip/spemux_bias.sp
.include ip/spemux_buffer.sp
.include ip/spemux_flipdelay.sp
.include bench/spemux_cell_bias.inc
.include bench/spemux_line.inc
.include bench/spemux_wires.inc
.include bench/spemux_read_loop.inc

* cell bias, and the line with its idle cells
xcellbias boostdrv vss flipunused biasport vdd vss spemux_cell_bias
xline line vcm vdd vss spemux_line_of_cell

* supplies and reference
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss dc 0.7 ac 1
rvcm vcmsrc vcm 100

* amplifier
xota vcm inn aout cellbias vdd vss spemux_ota

* hold capacitor replica and temperature readout
vreplica replica vss dc 0 ac 1
xreplica0 replica vss cap_cmim w=12.86u l=12.86u
xreplica1 replica vss cap_cmim w=12.86u l=12.86u
xreplica2 replica vss cap_cmim w=12.86u l=12.86u
xreplica3 replica vss cap_cmim w=12.86u l=12.86u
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

  * amplifier contributors
  * ngspice prints a wrong device total for OSDI devices, so each device's
  * noise is summed from its named sources.
  let pair_uv = 0
  let load_uv = 0
  let stage_uv = 0
  foreach device xinn xinp xsink
    foreach part idid igig flicker igs igd rgate
      let term = "onoise_total_n.xota.{$device}.nsg13_lv_nmos_{$part}"^2
      strcmp same "$device" "xsink"
      if $same = 0
        let stage_uv = stage_uv + term
      else
        let pair_uv = pair_uv + term
      end
    end
  end
  foreach device xload xloadout xout
    foreach part idid igig flicker igs igd rgate
      let term = "onoise_total_n.xota.{$device}.nsg13_lv_pmos_{$part}"^2
      strcmp same "$device" "xout"
      if $same = 0
        let stage_uv = stage_uv + term
      else
        let load_uv = load_uv + term
      end
    end
  end
  let pair_uv = 1e6*sqrt(pair_uv)
  let load_uv = 1e6*sqrt(load_uv)
  let stage_uv = 1e6*sqrt(stage_uv)
  if nulling_uv <= 0 | pair_uv <= 0 | load_uv <= 0 | stage_uv <= 0
    echo "ERROR: a contributor of the amplifier makes no noise"
  end

  * sampled kT/C of the summing plate
  let ktc_uv = 1e6*sqrt(boltz*$kelvin/($hold*$beta))
  let total_uv = sqrt(loop_uv^2 + ktc_uv^2)
  let hold_pf = 1e12*$hold
  echo "feedback_factor_{$label} = $beta"
  echo "hold_{$label}_pf = $&hold_pf"
  echo "loop_noise_{$label}_uv = $&loop_uv"
  echo "pair_noise_{$label}_uv = $&pair_uv"
  echo "load_noise_{$label}_uv = $&load_uv"
  echo "stage_noise_{$label}_uv = $&stage_uv"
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

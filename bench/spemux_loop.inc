* Spemux read loop margins

* supplies and reference
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc vss 0.7
rvcm vcmsrc vcm 100

* amplifier on its own supply sense
vampdd vdd ampdd 0
xota vcm ampinn aout cellbias ampdd vss spemux_ota

* loop probe at the inverting input
vprobe ampinn inn dc 0 ac 0
iprobe 0 ampinn dc 0 ac 0

.control
save v(line) v(aout) v(inn) v(ampinn) v(vcm) i(vprobe) i(vampdd) i(vbias) @n.xota.xout.nsg13_lv_pmos[ids]
set worst = 180
set idle_worst = 180
set offset = none
let vsupply = @vvdd[dc]
foreach label 015 055 095 preset idle ahead

  * set the switches, the held level and the cell's current
  * Read closes A, C and D. The preset closes B and C, so the follower
  * drives the line. Idle closes B alone, at the idle current and then at
  * full current as in the slot ahead of the cell's own. Both followers also
  * close S1 and S2, as in track, because with A and D open the plates would
  * float.
  set kind = read
  let level = 0.7
  strcmp same "$label" "preset"
  if $same = 0
    set kind = preset
    alter vgate_s1 dc = $&vsupply
    alter vgate_s2 dc = $&vsupply
    alter vgate_ad dc = 0
    alter vgate_c dc = $&vsupply
    alter vgate_b dc = $&vsupply
  end
  strcmp same "$label" "idle"
  if $same = 0
    set kind = idle
    alter vgate_c dc = 0
    alter rline = 10k
    alter vboost dc = 0
  end
  strcmp same "$label" "ahead"
  if $same = 0
    set kind = idle
    alter vboost dc = $&vsupply
  end
  strcmp same "$kind" "read"
  if $same = 0
    let level = $label/100
    let shift = level - 0.7
    alter vheld dc = $&shift
  end

  * bias the loop
  * The output stage current is read from the amplifier's schematic device.
  op
  let output = v(aout)
  let supply = 1e6*i(vampdd)
  let stage = 1e6*abs(@n.xota.xout.nsg13_lv_pmos[ids])
  let bias = 1e6*i(vbias)
  let follower_mv = 1000*(v(aout) - v(vcm))
  set output = "$&output"
  set supply = "$&supply"
  set stage = "$&stage"
  set bias = "$&bias"
  if abs(output - level) > 0.01
    echo "ERROR: amplifier output at $&output V for $label at $&level V"
  end
  strcmp same "$label" "ahead"
  if $same = 0
    set offset = "$&follower_mv"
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
  * A failed measure keeps its previous value, so clear it first.
  let crossover = 0
  meas ac crossover when loop_db=0 fall=1
  if crossover <= 0
    echo "ERROR: no loop crossover for $label"
  end
  meas ac phase find loop_phase at=crossover
  let margin = 180 + phase
  let crossover_mhz = crossover/1e6
  echo "margin_{$label}_deg = $&margin"
  echo "crossover_{$label}_mhz = $&crossover_mhz"
  echo "output_{$label}_v = $output"
  echo "stage_{$label}_ua = $stage"
  echo "supply_{$label}_ua = $supply"
  echo "bias_{$label}_ua = $bias"

  * The idle followers drive no line, so they stand apart from the worst case.
  strcmp same "$kind" "idle"
  if $same = 0
    if margin < $idle_worst
      set idle_worst = "$&margin"
    end
  else
    if margin < $worst
      set worst = "$&margin"
    end
  end
end
echo "phase_margin_deg = $worst"
echo "idle_margin_deg = $idle_worst"
echo "systematic_offset_mv = $offset"
.endc

Spemux bias spread

.include ip/spemux_bias.sp

* supplies and bias input
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ibias 10u

* boost enables
* Every output idles for 800 ns, then each runs at full current alone for
* 400 ns in turn.
vboost0 boost0 vss pwl(0 0 800n 0 801n {vdd} 1200n {vdd} 1201n 0)
vboost1 boost1 vss pwl(0 0 1200n 0 1201n {vdd} 1600n {vdd} 1601n 0)
vboost2 boost2 vss pwl(0 0 1600n 0 1601n {vdd} 2000n {vdd} 2001n 0)
vboost3 boost3 vss pwl(0 0 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0)
vboost4 boost4 vss pwl(0 0 2400n 0 2401n {vdd} 2800n {vdd} 2801n 0)
vboost5 boost5 vss pwl(0 0 2800n 0 2801n {vdd} 3200n {vdd} 3201n 0)
vboost6 boost6 vss pwl(0 0 3200n 0 3201n {vdd} 3600n {vdd} 3601n 0)
vboost7 boost7 vss pwl(0 0 3600n 0 3601n {vdd} 4000n {vdd} 4001n 0)

xbias ibias boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ out0 out1 out2 out3 out4 out5 out6 out7 vdd vss spemux_bias

* cell bias diodes, each the amplifier's own diode behind a current probe
vsense0 out0 load0 0
xload0 load0 load0 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense1 out1 load1 0
xload1 load1 load1 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense2 out2 load2 0
xload2 load2 load2 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense3 out3 load3 0
xload3 load3 load3 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense4 out4 load4 0
xload4 load4 load4 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense5 out5 load5 0
xload5 load5 load5 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense6 out6 load6 0
xload6 load6 load6 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense7 out7 load7 0
xload7 load7 load7 vss vss sg13_lv_nmos w=16u l=2u ng=2

.control
save vsense0#branch vsense1#branch vsense2#branch vsense3#branch vsense4#branch vsense5#branch vsense6#branch vsense7#branch
tran 1n 4000n 0 5n

meas tran idle0 avg i(vsense0) from=700n to=800n
meas tran full0 avg i(vsense0) from=1100n to=1200n
meas tran idle1 avg i(vsense1) from=700n to=800n
meas tran full1 avg i(vsense1) from=1500n to=1600n
meas tran idle2 avg i(vsense2) from=700n to=800n
meas tran full2 avg i(vsense2) from=1900n to=2000n
meas tran idle3 avg i(vsense3) from=700n to=800n
meas tran full3 avg i(vsense3) from=2300n to=2400n
meas tran idle4 avg i(vsense4) from=700n to=800n
meas tran full4 avg i(vsense4) from=2700n to=2800n
meas tran idle5 avg i(vsense5) from=700n to=800n
meas tran full5 avg i(vsense5) from=3100n to=3200n
meas tran idle6 avg i(vsense6) from=700n to=800n
meas tran full6 avg i(vsense6) from=3500n to=3600n
meas tran idle7 avg i(vsense7) from=700n to=800n
meas tran full7 avg i(vsense7) from=3900n to=4000n

* spread of the eight currents, in percent of their mean
let idle = vector(8)
let full = vector(8)
let idle[0] = idle0
let full[0] = full0
let idle[1] = idle1
let full[1] = full1
let idle[2] = idle2
let full[2] = full2
let idle[3] = idle3
let full[3] = full3
let idle[4] = idle4
let full[4] = full4
let idle[5] = idle5
let full[5] = full5
let idle[6] = idle6
let full[6] = full6
let idle[7] = idle7
let full[7] = full7
let idle_mean_ua = 1e6*mean(idle)
let full_mean_ua = 1e6*mean(full)
let idle_spread_pct = 100*(vecmax(idle) - vecmin(idle))/mean(idle)
let full_spread_pct = 100*(vecmax(full) - vecmin(full))/mean(full)
echo "idle_mean_ua = $&idle_mean_ua"
echo "full_mean_ua = $&full_mean_ua"
echo "idle_spread_pct = $&idle_spread_pct"
echo "full_spread_pct = $&full_spread_pct"

* refuse a mirror that did not switch
if full_mean_ua < 5*idle_mean_ua
  echo "ERROR: the full current, $&full_mean_ua uA, is not well above the idle current"
end
.endc

.end

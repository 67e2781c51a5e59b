Spemux sixteen-channel bias spread

.include ip/spemux_bias16.sp

* supplies and bias input
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ibias 10u

* boost enables
* Every output idles for 300 ns, then each runs at full current alone for
* 400 ns in turn. The first boost of each half sees no opposite edge from the
* boost before it, so its current settles with a 140 ns time constant: 400 ns
* leaves it about 0.05 % short of the final value, and 200 ns about 0.2 %.
vboost0 boost0 vss pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
vboost1 boost1 vss pwl(0 0 700n 0 701n {vdd} 1100n {vdd} 1101n 0)
vboost2 boost2 vss pwl(0 0 1100n 0 1101n {vdd} 1500n {vdd} 1501n 0)
vboost3 boost3 vss pwl(0 0 1500n 0 1501n {vdd} 1900n {vdd} 1901n 0)
vboost4 boost4 vss pwl(0 0 1900n 0 1901n {vdd} 2300n {vdd} 2301n 0)
vboost5 boost5 vss pwl(0 0 2300n 0 2301n {vdd} 2700n {vdd} 2701n 0)
vboost6 boost6 vss pwl(0 0 2700n 0 2701n {vdd} 3100n {vdd} 3101n 0)
vboost7 boost7 vss pwl(0 0 3100n 0 3101n {vdd} 3500n {vdd} 3501n 0)
vboost8 boost8 vss pwl(0 0 3500n 0 3501n {vdd} 3900n {vdd} 3901n 0)
vboost9 boost9 vss pwl(0 0 3900n 0 3901n {vdd} 4300n {vdd} 4301n 0)
vboost10 boost10 vss pwl(0 0 4300n 0 4301n {vdd} 4700n {vdd} 4701n 0)
vboost11 boost11 vss pwl(0 0 4700n 0 4701n {vdd} 5100n {vdd} 5101n 0)
vboost12 boost12 vss pwl(0 0 5100n 0 5101n {vdd} 5500n {vdd} 5501n 0)
vboost13 boost13 vss pwl(0 0 5500n 0 5501n {vdd} 5900n {vdd} 5901n 0)
vboost14 boost14 vss pwl(0 0 5900n 0 5901n {vdd} 6300n {vdd} 6301n 0)
vboost15 boost15 vss pwl(0 0 6300n 0 6301n {vdd} 6700n {vdd} 6701n 0)

xbias ibias boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15
+ out0 out1 out2 out3 out4 out5 out6 out7
+ out8 out9 out10 out11 out12 out13 out14 out15 vdd vss spemux_bias16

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
vsense8 out8 load8 0
xload8 load8 load8 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense9 out9 load9 0
xload9 load9 load9 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense10 out10 load10 0
xload10 load10 load10 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense11 out11 load11 0
xload11 load11 load11 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense12 out12 load12 0
xload12 load12 load12 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense13 out13 load13 0
xload13 load13 load13 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense14 out14 load14 0
xload14 load14 load14 vss vss sg13_lv_nmos w=16u l=2u ng=2
vsense15 out15 load15 0
xload15 load15 load15 vss vss sg13_lv_nmos w=16u l=2u ng=2

.control
save vvdd#branch vsense0#branch vsense1#branch vsense2#branch vsense3#branch vsense4#branch vsense5#branch vsense6#branch vsense7#branch vsense8#branch vsense9#branch vsense10#branch vsense11#branch vsense12#branch vsense13#branch vsense14#branch vsense15#branch
tran 1n 6700n 0 5n

* idle before the first boost, full over the last 50 ns of each boost
meas tran supply_idle avg i(vvdd) from=200n to=300n
meas tran idle0 avg i(vsense0) from=200n to=300n
meas tran full0 avg i(vsense0) from=650n to=700n
meas tran idle1 avg i(vsense1) from=200n to=300n
meas tran full1 avg i(vsense1) from=1050n to=1100n
meas tran idle2 avg i(vsense2) from=200n to=300n
meas tran full2 avg i(vsense2) from=1450n to=1500n
meas tran idle3 avg i(vsense3) from=200n to=300n
meas tran full3 avg i(vsense3) from=1850n to=1900n
meas tran idle4 avg i(vsense4) from=200n to=300n
meas tran full4 avg i(vsense4) from=2250n to=2300n
meas tran idle5 avg i(vsense5) from=200n to=300n
meas tran full5 avg i(vsense5) from=2650n to=2700n
meas tran idle6 avg i(vsense6) from=200n to=300n
meas tran full6 avg i(vsense6) from=3050n to=3100n
meas tran idle7 avg i(vsense7) from=200n to=300n
meas tran full7 avg i(vsense7) from=3450n to=3500n
meas tran idle8 avg i(vsense8) from=200n to=300n
meas tran full8 avg i(vsense8) from=3850n to=3900n
meas tran idle9 avg i(vsense9) from=200n to=300n
meas tran full9 avg i(vsense9) from=4250n to=4300n
meas tran idle10 avg i(vsense10) from=200n to=300n
meas tran full10 avg i(vsense10) from=4650n to=4700n
meas tran idle11 avg i(vsense11) from=200n to=300n
meas tran full11 avg i(vsense11) from=5050n to=5100n
meas tran idle12 avg i(vsense12) from=200n to=300n
meas tran full12 avg i(vsense12) from=5450n to=5500n
meas tran idle13 avg i(vsense13) from=200n to=300n
meas tran full13 avg i(vsense13) from=5850n to=5900n
meas tran idle14 avg i(vsense14) from=200n to=300n
meas tran full14 avg i(vsense14) from=6250n to=6300n
meas tran idle15 avg i(vsense15) from=200n to=300n
meas tran full15 avg i(vsense15) from=6650n to=6700n

* spread of the sixteen currents, in percent of their mean
let idle = vector(16)
let full = vector(16)
let low = vector(8)
let high = vector(8)
let idle[0] = idle0
let full[0] = full0
let low[0] = full0
let idle[1] = idle1
let full[1] = full1
let low[1] = full1
let idle[2] = idle2
let full[2] = full2
let low[2] = full2
let idle[3] = idle3
let full[3] = full3
let low[3] = full3
let idle[4] = idle4
let full[4] = full4
let low[4] = full4
let idle[5] = idle5
let full[5] = full5
let low[5] = full5
let idle[6] = idle6
let full[6] = full6
let low[6] = full6
let idle[7] = idle7
let full[7] = full7
let low[7] = full7
let idle[8] = idle8
let full[8] = full8
let high[0] = full8
let idle[9] = idle9
let full[9] = full9
let high[1] = full9
let idle[10] = idle10
let full[10] = full10
let high[2] = full10
let idle[11] = idle11
let full[11] = full11
let high[3] = full11
let idle[12] = idle12
let full[12] = full12
let high[4] = full12
let idle[13] = idle13
let full[13] = full13
let high[5] = full13
let idle[14] = idle14
let full[14] = full14
let high[6] = full14
let idle[15] = idle15
let full[15] = full15
let high[7] = full15
let idle_mean_ua = 1e6*mean(idle)
let supply_idle_ua = -1e6*supply_idle
let full_mean_ua = 1e6*mean(full)
let low_mean_ua = 1e6*mean(low)
let high_mean_ua = 1e6*mean(high)
let idle_spread_pct = 100*(vecmax(idle) - vecmin(idle))/mean(idle)
let full_spread_pct = 100*(vecmax(full) - vecmin(full))/mean(full)
let half_ratio_pct = 100*(mean(high)/mean(low) - 1)
echo "supply_idle_ua = $&supply_idle_ua"
echo "idle_mean_ua = $&idle_mean_ua"
echo "full_mean_ua = $&full_mean_ua"
echo "low_mean_ua = $&low_mean_ua"
echo "high_mean_ua = $&high_mean_ua"
echo "idle_spread_pct = $&idle_spread_pct"
echo "full_spread_pct = $&full_spread_pct"
echo "half_ratio_pct = $&half_ratio_pct"

* refuse a mirror in which any output did not switch
let full_least_ua = 1e6*vecmin(full)
let idle_most_ua = 1e6*vecmax(idle)
if full_least_ua < 5*idle_most_ua
  echo "ERROR: the least full current, $&full_least_ua uA, is not well above the idle current"
end
.endc

.end

* Spemux cell amplifier

.subckt spemux_ota inp inn out ibias vdd vss

* local bias mirror
* The diode, tail and sink share one finger of 8 um by 2 um, so their
* 2:12:24 ratio is set by finger count alone. At the full 16 uA each finger
* carries 8 uA, the current density of the old 2 um units, which keeps the
* sink saturated at 0.15 V. The 2 um length holds the sink's current within
* 15 % of its ratio over the output range. The ratio sits above the old 8:42:82
* for speed at 10 MS/s in the hot slow corner.
xdiode ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
xtail tail ibias vss vss sg13_lv_nmos w=96u l=2u ng=12
xsink out ibias vss vss sg13_lv_nmos w=192u l=2u ng=24

* input pair
* A wide, short pair stays near weak inversion (gm/I near 21 at the former
* 42 uA), where the first cut's 8 um by 2 um pair fell to 8, and its small
* gate keeps the read loop's feedback factor above 0.87.
xinn mirror inn tail vss sg13_lv_nmos w=40u l=0.35u ng=8
xinp first inp tail vss sg13_lv_nmos w=40u l=0.35u ng=8

* mirror load
* Its source-gate voltage is within 20 mV of the output device's at every
* corner, which keeps the systematic offset near 1 mV or less.
xload mirror mirror vdd vdd sg13_lv_pmos w=65.1u l=0.5u ng=7
xloadout first mirror vdd vdd sg13_lv_pmos w=65.1u l=0.5u ng=7

* output stage
* Fingers of 10 um at 0.3 um keep it near weak inversion and saturated with
* 0.13 V across it.
xout out first vdd vdd sg13_lv_pmos w=250u l=0.3u ng=25

* Miller compensation
* The read loop's noise falls with the capacitor, so 3.3 pF holds it near
* 105 uV at typical. The nulling resistor, 0.89 kOhm, shrinks with the
* capacitor and the output stage's 1/gm, and puts the zero above crossover.
xnull first zero vss rppd w=1u l=3.2u
xmiller zero out cap_cmim w=46.8u l=46.8u

.ends spemux_ota

* Spemux cell amplifier

.subckt spemux_ota inp inn out ibias vdd vss

* local bias mirror
* The diode, tail and sink share one finger of 2 um by 2 um, so the 5:16:60
* ratio is set by finger count alone. The sink must stay saturated at 0.15 V,
* which keeps every finger in weak inversion. The 2 um length cuts the
* sink's output conductance by a third against 1 um.
xdiode ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=5
xtail tail ibias vss vss sg13_lv_nmos w=32u l=2u ng=16
xsink out ibias vss vss sg13_lv_nmos w=120u l=2u ng=60

* input pair
* 120 uS at 8 uA and 27 C keeps the loop crossover above 12 MHz at 85 C and
* 1.08 V with wcs capacitors, and 16 um2 a device holds the pair's offset
* sigma near 1.4 mV.
xinn mirror inn tail vss sg13_lv_nmos w=8u l=2u ng=2
xinp first inp tail vss sg13_lv_nmos w=8u l=2u ng=2

* mirror load
* Its source-gate voltage at 8 uA is within 35 mV of the output device's at
* 60 uA, which keeps the systematic offset near 1 mV.
xload mirror mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xloadout first mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* output stage
* W/L of 400 in fingers of 5 um keeps it near weak inversion and saturated
* with 0.13 V across it. The 0.3 um length holds its gate to 160 fF, which
* counts in the second pole.
xout out first vdd vdd sg13_lv_pmos w=120u l=0.3u ng=24

* Miller compensation
* 20 squares of rppd, about 5.2 kOhm, put the zero near 50 MHz, above the
* highest crossover, and lift the margin above 65 degrees at every corner.
* 21.55 um square gives 0.70 pF at typical.
xnull first zero vss rppd w=1u l=20u
xmiller zero out cap_cmim w=21.55u l=21.55u

.ends spemux_ota

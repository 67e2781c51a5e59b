* Spemux bias of one cell

* The bench drives boost through its source resistance, as the sequencer's
* buffer would, and read as the cell's own read net. The other seven outputs
* idle into diodes sized as the amplifier's own.
.subckt spemux_cell_bias boost read flip bias vdd vss

* bias input
iibias vdd ibias 10u
ribias vdd ibias 20meg

* boost buffer and bias distribution
xbuffer boost boostbuf vdd vss spemux_buffer
xbias ibias boostbuf vss vss vss vss vss vss vss bias idle1 idle2 idle3 idle4 idle5 idle6 idle7
+ vdd vss spemux_bias

* flip delay timed from the cell's bias
xflipdelay read flip bias vdd vss spemux_flipdelay

* idle cells
xdiode1 idle1 idle1 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode2 idle2 idle2 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode3 idle3 idle3 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode4 idle4 idle4 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode5 idle5 idle5 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode6 idle6 idle6 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode7 idle7 idle7 vss vss sg13_lv_nmos w=16u l=2u ng=2

.ends spemux_cell_bias

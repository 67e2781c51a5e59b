* Spemux bias of one cell of sixteen

* bias of the last cell of the sixteen-channel core
* The cell takes output 15, at the far end of the strip from IBIAS, and the
* other fifteen outputs idle into diodes.
.subckt spemux_cell_bias16 boost read flip bias vdd vss
iibias vdd ibias 10u
ribias vdd ibias 20meg
xbuffer boost boostbuf vdd vss spemux_buffer
xbias ibias vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss boostbuf
+ idle0 idle1 idle2 idle3 idle4 idle5 idle6 idle7 idle8 idle9 idle10 idle11 idle12 idle13 idle14 bias
+ vdd vss spemux_bias16
xflipdelay read flip bias vdd vss spemux_flipdelay
xdiode0 idle0 idle0 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode1 idle1 idle1 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode2 idle2 idle2 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode3 idle3 idle3 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode4 idle4 idle4 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode5 idle5 idle5 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode6 idle6 idle6 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode7 idle7 idle7 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode8 idle8 idle8 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode9 idle9 idle9 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode10 idle10 idle10 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode11 idle11 idle11 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode12 idle12 idle12 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode13 idle13 idle13 vss vss sg13_lv_nmos w=16u l=2u ng=2
xdiode14 idle14 idle14 vss vss sg13_lv_nmos w=16u l=2u ng=2
.ends spemux_cell_bias16

* Spemux sample-and-hold cell

.include spemux_ota.sp
.include spemux_switch.sp

.subckt spemux_cell in vcm out sample track read flip ibias vdd vss

* amplifier
xota vcm inn aout ibias vdd vss spemux_ota

* hold capacitor
* Four units of 12.86 um square give 1.00 pF with the fringe term at typical.
* The top plate is the summing node, so the signal plate shields it from the
* substrate. The drawn pair places the eight units of both cells in one
* common-centroid row.
xhold0 sum sig cap_cmim w=12.86u l=12.86u
xhold1 sum sig cap_cmim w=12.86u l=12.86u
xhold2 sum sig cap_cmim w=12.86u l=12.86u
xhold3 sum sig cap_cmim w=12.86u l=12.86u

* sampling switches
* S1 peaks near 0.65 V, where its 7 um NMOS and 14 um PMOS give 1.8 kOhm in
* the slow corner. The narrow NMOS puts less charge on the floating plates
* of a low cell when S1 opens. S2 at 10 um is 1.8 kOhm at VCM there.
xs1 in sig track vdd vss spemux_switch wn=7u wp=14u l=0.3u
xs2 vcm sum sample vdd vss spemux_switch wn=10u wp=10u l=0.3u

* flip-around switches
* A and D at 7 um are 1.4 kOhm and C at 10 um is 0.88 kOhm at 0.55 V in the
* slow corner, within the 2 kOhm and 1 kOhm that the read loop allows.
xa inn sum close_ad vdd vss spemux_switch wn=7u wp=7u l=0.3u
xd sig out close_ad vdd vss spemux_switch wn=7u wp=7u l=0.3u
xc aout out close_c vdd vss spemux_switch wn=10u wp=10u l=0.3u

* follower switch
* 7 kOhm in the slow corner is enough to idle the follower.
xb aout inn close_b vdd vss spemux_switch wn=2u wp=2u l=0.3u

* flip phases
* B must be open before A closes, and A open before B closes again, because
* with A, B, C and D all conducting the hold capacitor is shorted through the
* line. Each phase waits for the late copy of the other, whose two slow
* inverters outlast the local inverter inside the switch. The gates are near
* minimum width because each drives one or two inputs.
xnflipn nflip flip vss vss sg13_lv_nmos w=0.5u l=0.13u
xnflipp nflip flip vdd vdd sg13_lv_pmos w=1u l=0.13u

xadn1 close_ad nflip vss vss sg13_lv_nmos w=0.5u l=0.13u
xadn2 close_ad b_late vss vss sg13_lv_nmos w=0.5u l=0.13u
xadp1 ad_stack nflip vdd vdd sg13_lv_pmos w=2u l=0.13u
xadp2 close_ad b_late ad_stack vdd sg13_lv_pmos w=2u l=0.13u

xbn1 close_b flip vss vss sg13_lv_nmos w=0.5u l=0.13u
xbn2 close_b ad_late vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 b_stack flip vdd vdd sg13_lv_pmos w=2u l=0.13u
xbp2 close_b ad_late b_stack vdd sg13_lv_pmos w=2u l=0.13u

* late copies
* 0.5 um channels hold the phases 0.45 to 0.7 ns apart over the corners.
xadl1n ad_mid close_ad vss vss sg13_lv_nmos w=0.3u l=0.5u
xadl1p ad_mid close_ad vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xadl2n ad_late ad_mid vss vss sg13_lv_nmos w=0.3u l=0.5u
xadl2p ad_late ad_mid vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xbl1n b_mid close_b vss vss sg13_lv_nmos w=0.3u l=0.5u
xbl1p b_mid close_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xbl2n b_late b_mid vss vss sg13_lv_nmos w=0.3u l=0.5u
xbl2p b_late b_mid vdd vdd sg13_lv_pmos w=0.6u l=0.5u

* read gate
* C waits for B to open when read and flip rise together. Otherwise the
* previous level of the line reaches the inverting input through C and B
* while B opens, and the charge left there depends on the previous channel.
xallown1 allow flip allow_stack vss sg13_lv_nmos w=1u l=0.13u
xallown2 allow_stack b_late vss vss sg13_lv_nmos w=1u l=0.13u
xallowp1 allow flip vdd vdd sg13_lv_pmos w=1u l=0.13u
xallowp2 allow b_late vdd vdd sg13_lv_pmos w=1u l=0.13u

xreadn1 read_gated read read_stack vss sg13_lv_nmos w=1u l=0.13u
xreadn2 read_stack allow vss vss sg13_lv_nmos w=1u l=0.13u
xreadp1 read_gated read vdd vdd sg13_lv_pmos w=1u l=0.13u
xreadp2 read_gated allow vdd vdd sg13_lv_pmos w=1u l=0.13u

xclosecn close_c read_gated vss vss sg13_lv_nmos w=1u l=0.13u
xclosecp close_c read_gated vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends spemux_cell

Spemux sixteen-channel read loop phase margin

.include ip/spemux_ota.sp
.include ip/spemux_switch.sp
.include ip/spemux_bias16.sp
.include ip/spemux_buffer.sp
.include ip/spemux_flipdelay.sp
.include bench/spemux_cell_bias16.inc
.include bench/spemux_line.inc
.include bench/spemux_wires.inc
.include bench/spemux_read_loop.inc

* cell bias, and the line with its idle cells
xcellbias boostdrv vss flipunused biasport vdd vss spemux_cell_bias16
xline line vcm vdd vss spemux_line16_of_cell

.include bench/spemux_loop.inc

.end

* Spemux cell pair

.include spemux_cell.sp

.subckt spemux_pair in0 in1 vcm out sample track read0 flip0 read1 flip1 ibias0 ibias1 vdd vss

xcell0 in0 vcm out sample track read0 flip0 ibias0 vdd vss spemux_cell
xcell1 in1 vcm out sample track read1 flip1 ibias1 vdd vss spemux_cell

.ends spemux_pair

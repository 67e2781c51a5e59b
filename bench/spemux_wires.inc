* Spemux estimated cell wiring

* Schematic runs of one cell add these loads by the cell's inner net names,
* for example xcell.sum. The drawn pair carries its extracted wiring instead.
.subckt spemux_cell_wires in sum sig inn aout out sample track read flip vss
cwsum sum vss 5f
cwsig sig vss 15f
cwfeed in sum 1f
cwinn inn vss 3f
cwaout aout vss 5f
cwline out vss 20f
cwsample sample vss 10f
cwtrack track vss 10f
cwread read vss 5f
cwflip flip vss 5f
.ends spemux_cell_wires

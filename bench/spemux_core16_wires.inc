* Spemux sixteen-channel estimated core wiring

* A schematic run of the sixteen-channel core adds these loads with
* --at core_wires=1, as for the eight-channel core. The line and the shared
* nets run about twice the eight-channel row.
.param core_wires=0
ccorewireline out 0 {250f*core_wires}
ccorewiresample xcore.sample 0 {60f*core_wires}
ccorewiretrack xcore.track 0 {60f*core_wires}
ccorewirevcm vcm 0 {120f*core_wires}

* Spemux estimated core wiring

* The drawn core carries its extracted wiring. A schematic run of the core
* (signoff sim with --schematic) adds these loads with --at core_wires=1; they
* sit on the core's inner nets by name, so the core must be instance xcore.
.param core_wires=0
ccorewireline out 0 {40f*core_wires}
ccorewiresample xcore.sample 0 {30f*core_wires}
ccorewiretrack xcore.track 0 {30f*core_wires}
ccorewirevcm vcm 0 {60f*core_wires}

# Spemux sixteen-channel core layout

set layout_dir [file dirname [file normalize [info script]]]
set core_procedures_only 1
source [file join $layout_dir spemux_core.tcl]
source [file join $layout_dir spemux_bias16.tcl]

# Draw eight pair tiles over the two-half bias strip, and write GDS and LEF
core_write spemux_core16 8 spemux_bias16
quit -noprompt

# Project rc for xschem: the kit's settings, then this folder for the project's own symbols.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
set top_is_subckt 1
set spiceprefix 1
set undo_type memory
# Instance vectors (M5a[1:18]: one instance a unit, each with its own mismatch draw) are written
# as XM5a_1_ ...: ngspice's device probes (@n.x...xm5a_1_...[vdss]) can't take brackets.
set bus_replacement_char {__}

* zin_core: benches/zin.sp with the drawn core extracted and the other cells from their schematics.
* signoff/vescel_core.toml lists only core (the drawn cell), so this deck includes the other
* cells' schematic netlists itself; the body is benches/zin.inc, shared with zin.sp.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/servo.spice
.include $ROOT/build/netlist/osc.spice
.include $ROOT/build/netlist/tgate.spice
.include $ROOT/build/netlist/ctrl.spice
.include $ROOT/benches/zin.inc
.end

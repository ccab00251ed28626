* mismatch across alterparam and reset, plain ngspice without mismatch
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include probe.spice
.include repeat.sp
.end

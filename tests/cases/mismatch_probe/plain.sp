* mismatch across alterparam and reset, plain ngspice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include probe.spice
.include repeat.sp
.end

* mismatch across alterparam and reset, plain ngspice with signoff's seed line
.option seed=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include probe.spice
.include repeat.sp
.end

# OTA bench stand-ins

The tests of the ota bench (bench/tests/ota.rs) run bench/decks/ota.sp on these stand-ins of the cells ota and ota_bias, which have the ports of the drawn cells.

| File | Contents |
|---|---|
| behavioural.spice | Behavioural stand-ins. The OTA is a transconductor gm behind a second pole, with rout from each output to a common mode that CMFB sets, a supply path into OUTP, a tail current from VDD and optional offsets. A test sets the parameters of its .subckt line and works out the gain, the phase margin and the supply rejection in closed form. The bias cell is ideal sources. |
| transistors.spice | The transistor-level sizing of both cells before layout. Each group of fingers is one device with m=, so a mismatch sample draws one shift for the whole group, a wider spread than a cell drawn with one device a finger. |

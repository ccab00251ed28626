# Binrez

Binrez is a typed Rust library of layout primitives for the SkyWater SKY130 process (sky130A under `$PDK_ROOT`). Each primitive is one Rust value, and three writers turn that value into its SPICE subcircuit, its GDS and its LEF, so that a unit count or a width is stated once. The library is proved on one block laid out whole, the back stage of a global-resonance cascade sigma-delta modulator, as described in "Binrez design".

That document gives the modulator loop and the sign of K, the phase plan, the ports of the back stage, the sizing of the K bank, the capacitor, current and area budgets, the benches and the fault entries. "MOS primitives" gives the transistors, pairs and mirrors that every switch, OTA and bias of the block is drawn from, with their test cells, and "Primitive characterisation" their benches. The first cells of the block are the capacitor arrays of the K bank and the integrating-capacitor array, followed by the OTA and its bias cell, `ota` and `ota_bias`, drawn as rows of those primitives, and by the K bank with its switches. "K bank" gives their sizing, the bank's 82 switches, the cells and ports of kcap and kbank with their layout, the parasitic capacitance of node A, the K window of the bare arrays, K of every trim code of the bank from the trim bench at three corners, the range rows over mismatch, the choice of m_d and the bank's faults. "Integrating-capacitor array" gives the groups, ports and routing of the integrators' and CMFB's capacitors, the centroid check that holds every array of the block to its centre, and the integrator coefficients at three corners. "Guard-ring check" gives the check that holds every MOS device to a closed tap ring of its type. "Design review table" lists the findings of the reviews of the plan and of the built arrays with what covers each, the fault that survived the random fault draws and the probe of mismatch across alterparam and reset, and "Run times" records the time of each CI run.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds every cell (GDS, SPICE and LEF into build/) and runs `signoff run` on each sign-off configuration. |
| `make test` | Checks the formatting (`cargo fmt --check`) and the lints (`cargo clippy -D warnings`), then runs the unit tests of the library, the cells and the benches. |
| `make views` | Builds the cells and copies their SPICE and LEF views over the committed ones in spice/ and lef/. |
| `make cells` | Builds the program `cells` and writes the GDS, SPICE and LEF of every cell of the block into build/gds, build/spice and build/lef, and those of the primitive test cells into the same folders under build/primitives, replacing each set of three folders together once every view of it is written. A run that is stopped leaves its staging folder in build/, and the next run first makes the views whole again from it (section Views). |
| `make centroid` | Builds the cells as `make cells` does, then runs the centroid check ("Integrating-capacitor array", section Centroid check) on the GDS of kcap_half, kcap_ref, kcap and intcap in build/gds and of mim_1to2 in build/primitives/gds, with the KLayout Python named by `PYTHON_EXE`. |
| `make guard` | Builds the cells as `make cells` does, then runs the guard-ring check ("Guard-ring check") on every GDS in build/gds and build/primitives/gds, with the same Python. |
| `make crossings` | Builds the cells, then runs the ota and trim benches once at each crossing corner of the locked limits with `signoff sim` on the extracted netlists ("OTA and bias", section Crossing corners, and "K bank", section Crossing corners). CI does not run it. |

Both `make` and `make test` need the machine's toolchain: Rust (cargo), ngspice, Magic, Netgen and KLayout on PATH, a Python that imports KLayout's `klayout` module, named by `PYTHON_EXE` (by default /opt/eda/bin/python3), the sky130A kit under `$PDK_ROOT`, and `signoff`. CI runs `bash .ci/run`, which checks for these tools, installs the Debian packages it uses, runs `make test` and `signoff lock`, builds the cells, runs the centroid check and the guard-ring check, runs `signoff run` on each configuration and prints the open items of signoff/pending.

## Views

`cells` writes the views into a hidden staging folder `.views-PID-N` inside the output folder. When every file is written, it makes the folder `old` in it, then moves gds, spice and lef into place in that order, each previous folder set aside before its new one goes in, and removes the staging folder at the end. The views of the primitive test cells go through the same steps in build/primitives after those of the block, and every cell of both sets is built before either set is written. Each set is whole on its own, so a run stopped between them leaves the block's new views beside the primitives' previous ones until the next run.

A run that is stopped partway leaves the staging folder behind. The next run deals with it, in either place, before it opens the kit and says on standard error what it did.

| Staging folder left | What the next run does |
|---|---|
| no `old` folder, so no rename was made | removes it |
| some new folders still staged | reverses the renames made, one by one, so that the views from before the stopped run are back, then removes it |
| all three new folders in place | keeps those views and removes it with the previous views in it |
| any other shape, or more than one staging folder | refuses to write and leaves it untouched, naming the folder and the reason |

Each reversal is a state that the writer itself can leave, so a repair that is stopped can be repaired again. Two runs of `cells` into one folder at the same time are not guarded against. A second run would take the first one's staging folder for a leftover.

## Sign-off

The project needs the `signoff` command, and it is the project's sign-off. Its configurations are signoff/backstage.toml for the block and signoff/primitives.toml for the library's test cells, and each includes the specification's locked limits in the file of the same name ending in .limits.toml. signoff/primitives.toml also includes signoff/primitives.bench.toml, which holds the characterisation benches and their rows. `make` and CI run neither kind of included file as a configuration. A run is signed off only when its last line is `SIGNOFF PASS`. While the block is being built, a run ends `SIGNOFF OPEN`, and every item that is not met yet stands in signoff/pending with its reason.

## Layout

The four crates follow the flow of the work. `binrez` draws the primitives, `backstage` builds the block's cells from them, and `bench` and `trim` measure the cells' extracted netlists under signoff.

| Folder | Contents |
|---|---|
| binrez/ | The primitive library: `tech` (layers and rule values of sky130A, and the kit's device models), `geom` (rectangles, orientations and placements), `cell` (the `Primitive` trait, cells, device records and instances), the writers `gds`, `lef` and `spice`, the placement `pattern`, the MOS devices, pairs and mirrors `mos`, the MiM unit array `mim` and the `guard` ring. A new primitive goes in a module of its own here and implements `cell::Primitive`. |
| backstage/ | The block's cells (`kcap`, `kbank`, `intcap`, and `ota` with the OTA and its bias cell), the row placement and channel router that the OTA and the K bank's switches share (`route`), the library's test cells (`primitives`) and the program `cells` that writes their views. A new cell of the block goes here and implements the same trait. |
| bench/ | The benches that signoff runs on the extracted cells, one binary each: the K-window bench `kwindow` and the coefficient bench `intcap` (module `coefficients`). The crate also holds the SPICE netlist reader `netlist`, the ngspice runner `ngspice` and the parts that every command bench shares (`command`: the error type, file helpers, the pick of greatest and least, the check of a cell's ports and the main programs). A bench whose deck has no per-code structure is a plain ngspice deck under bench/decks/, such as the primitive benches `mirror` and `pair` and the OTA bench `ota`, and signoff fills it with the models of the corner and the extracted cells. The program `ota` reads the files that the ota deck writes and prints its gain, phase margin and supply rejection. |
| trim/ | The trim bench `trim`, which clocks the K bank with its own switches through the reference and every trim code and prints the signed K of each code and the greatest and least step between codes. It uses the netlist reader, the ngspice runner and the command parts of `bench`. |
| spice/, lef/ | Committed SPICE and LEF views, those of the test cells in spice/primitives and lef/primitives, written by `make views` and held to the build by signoff's rebuilt check. |
| signoff/ | The sign-off configurations, the locked limits and the pending list. |
| check/ | Layout checks in KLayout Python that read the built GDS, the centroid check and the guard-ring check. |
| doc/ | The design document, reports and datasheets. |
| tests/cases/ | Inputs that the project writes for its tests, among them the golden placement patterns of the arrays, the stand-in netlists of the benches and the mismatch probe of the design review table. |
| tests/faults/ | Deliberate test bugs, as patches that signoff's faults check applies to a copy of the project. |

## Adding a primitive

A primitive of the library and a cell of the block are both typed values that implement `binrez::cell::Primitive`, which gives the cell name, the ports, and `build`, which returns the cell. `Primitive::cell` builds it and holds the result to the stated name and ports. The three writers take any cell, so a primitive adds no code to them.

| Part of a cell | How a primitive fills it in |
|---|---|
| Devices | A `Device` record names the kit model, its terminals in the order of the kit's subcircuit with a net on each, and its parameters. `views::write_all` refuses a model that the kit does not have or terminals that differ from the kit's. |
| Children | `Cell::add_instance` takes a `Placement` (one of the eight orientations and an offset) and joins every port of the child by name. A port that the child lacks, one named twice or one left open is refused, and so are two different cells under one name. |
| Abstract | Areas in `Cell::keepouts` are blocked on every metal from li1 to met5 in the LEF, and the metal outside them stays as it is drawn. |
| Guard ring | `GuardRing` is a primitive of its own. An array or a MOS row draws it flat round its contents with `Cell::draw_flat`. |

`MimArray` shows the stages of a larger primitive. `MimArray::draw` places the pattern, draws the units, collects the bottom plates and routes the top plates that it owns, and `Drawing::finish` adds the guard ring, the pins and the keep-out. A cell that needs routing of its own, such as the corner bus of the K bank's half-bank, adds it with `Drawing::route_top` in between, and `finish` refuses any unit whose top plate nobody routed. The top plates are joined by one of three routings: a met4 grid for one net (`TopRouting::Grid`), tracks in the column gaps for two (`Tracks`), or lanes in the row gaps for any number (`Channels`), which intcap uses. `MimArray::draw_with` draws a pattern that the caller writes out with `Pattern::from_rows`. The library does not hold such a pattern to the centre, and the centroid check on the built GDS does.

## Crate versions

The writers use gds21 and lef21 at 3.0.0-pre.2, the newest versions that crates.io serves. lef21 writes its MACRO line with a semicolon, which its own reader and the LEF grammar refuse, so `binrez::lef` rewrites that line and fails if the line is missing.

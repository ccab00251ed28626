CARGO ?= cargo
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS = $(filter-out %.limits.toml %.bench.toml,$(wildcard signoff/*.toml))

.PHONY: all cells views signoff centroid guard crossings test clean

all: signoff

cells:
	$(CARGO) build --release --workspace
	./target/release/cells build

# refresh the committed SPICE and LEF views from the build
views: cells
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp build/primitives/spice/*.spice spice/primitives/
	cp build/primitives/lef/*.lef lef/primitives/

signoff: cells
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# centroid of every MiM group in the GDS that cells has just written
centroid: cells
	$(PYTHON_EXE) check/centroid.py build/gds/kcap_half.gds build/gds/kcap_ref.gds build/gds/kcap.gds build/gds/intcap.gds build/primitives/gds/mim_1to2.gds

# a closed tap ring of the right type round every MOS gate of both configurations
guard: cells
	$(PYTHON_EXE) check/guard_ring.py build/gds/*.gds build/primitives/gds/*.gds

# the ota and trim benches at the crossing corners of the locked limits,
# outside CI, in one run so that one folder keeps every corner
CROSSINGS = slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives

crossings: cells
	signoff sim signoff/backstage.toml ota trim --corner $(CROSSINGS) --samples 0

test:
	$(CARGO) fmt --all --check
	$(CARGO) clippy --workspace --all-targets -- -D warnings
	$(CARGO) test --workspace

clean:
	rm -rf build target

CARGO ?= cargo
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells views signoff test clean

all: signoff

cells:
	$(CARGO) build --release --workspace
	./target/release/cells build

# refresh the committed SPICE and LEF views from the build
views: cells
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/

signoff: cells
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test:
	$(CARGO) fmt --all --check
	$(CARGO) clippy --workspace --all-targets -- -D warnings
	$(CARGO) test --workspace

clean:
	rm -rf build target

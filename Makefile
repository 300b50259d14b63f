# gatelabs flow. `make all` installs and builds + signs off every cell; `make test` runs the tests.
SHELL := /bin/bash
CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.sym))))
GATELABS := target/release/gatelabs

.PHONY: all install cells check test temps bench block
all: install cells check

install:
	@bash scripts/install.sh

$(GATELABS): $(shell find src -name '*.rs') Cargo.toml
	cargo build --release --quiet

cells: $(GATELABS)
	@$(GATELABS) build $(addprefix cells/,$(CELLS)) --out build/cells

check: cells
	@$(GATELABS) signoff $(addprefix cells/,$(CELLS)) --out build/signoff

test: install
	@bash scripts/test.sh

temps: $(GATELABS)
	@$(GATELABS) characterize $(addprefix cells/,$(CELLS)) --all-corners --out lib

bench: $(GATELABS)
	cargo bench --bench routers
	cargo bench --bench route_knobs
	cargo bench --bench route_orders

block: cells
	@bash blocks/allcells/run.sh

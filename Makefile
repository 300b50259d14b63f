# gatelabs flow. `make all` installs and builds + signs off every cell; `make test` runs the tests.
SHELL := /bin/bash
# Debian's Rust, linked there by scripts/install.sh (scripts/toolchain.sh): no rustup, no home.
export PATH := $(CURDIR)/build/toolchain/bin:$(PATH)
CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.sym))))
LABS := $(sort $(patsubst labs/%/,%,$(dir $(wildcard labs/*/lab.toml))))
GATELABS := target/release/gatelabs

.PHONY: all install cells libs check test temps bench measure block adders chains domains blocks-refresh quality skeletons crossing
all: install cells check

install:
	@bash scripts/install.sh

$(GATELABS): $(shell find src -name '*.rs') Cargo.toml
	cargo build --release --quiet

cells: $(GATELABS)
	@$(GATELABS) build $(addprefix cells/,$(CELLS)) --out build/cells

# One library per corner (build/lib/gatelabs__<corner>.lib) merged from the cells'
# committed cells/<cell>/<cell>__<corner>.lib, for OpenROAD, OpenSTA and the blocks.
libs: $(GATELABS)
	@$(GATELABS) liberty-merge $(addprefix cells/,$(CELLS)) --out build/lib

check: cells
	@$(GATELABS) signoff $(addprefix cells/,$(CELLS)) --out build/signoff

test: install
	@bash scripts/test.sh

# Each lab's reference figures for the quality score (labs/<lab>/quality.toml: width in
# sites, worst delay and energy at tt 27 C), from grading its reference cells/<lab>;
# `make quality LABS=tg_1` rewrites only tg_1's. The grader tests regenerate them into build/.
quality: $(GATELABS)
	@for lab in $(LABS); do \
		$(GATELABS) grade --lab $$lab cells/$$lab --out build/quality --write-figures labs/$$lab/quality.toml > /dev/null || exit 1; \
	done

# Each lab's skeleton.sym and skeleton.route, written from its lab.toml and reference netlist
# (a test regenerates them into build/ and compares with these).
skeletons: $(GATELABS)
	@for lab in $(notdir $(wildcard labs/*)); do $(GATELABS) skeleton --lab $$lab > /dev/null || exit 1; done

# Each cell's Liberty files at all nine corners, into its own folder; `make temps CELLS=tg_1`
# rewrites only tg_1's files. A cell that does not build or a job that fails makes it exit
# non-zero (`characterize: INCOMPLETE: ...`, naming cell and corner); the files it did write
# are left as they are.
temps: $(GATELABS)
	@$(GATELABS) characterize $(addprefix cells/,$(CELLS)) --all-corners

bench: $(GATELABS)
	cargo bench --bench routers
	cargo bench --bench route_knobs
	cargo bench --bench route_orders

# One measurement behind a report (benches/measure: the characterization, grader and model
# tables), e.g. `make measure M=grading`; without M it lists them.
measure:
	cargo bench --bench measure -- $(M)

block: cells libs
	@bash blocks/allcells/run.sh

# The M2 adder bench: kit cells read from the kit GDS, ours from cells/ (those present).
KIT_ADDERS := $(addprefix sky130_fd_sc_hd__,fa_1 fa_2 ha_1 xor2_1 xnor2_1)
M2_CELLS := $(notdir $(wildcard $(addprefix cells/,fa16_1 fa28_1 fa28_2 ha_1 xnx8_1 xnx2_1 cplsum_1 tgmaj_1)))
ADDERS_JOBS ?= 3
adders: install
	@$(GATELABS) adders $(KIT_ADDERS) $(M2_CELLS) --jobs $(ADDERS_JOBS) --out docs/m2 --report docs/m2.md
	@.venv/bin/python scripts/adders/plot.py docs/m2/sweep.csv docs/m2

chains: cells libs
	@bash blocks/chains/run.sh all

# The committed block reports (blocks/chains/<block>/, blocks/allcells/timing.rpt) replaced by a
# fresh run's, block by block where the run passes, and the chain tables of docs/m2_chains.md and
# docs/m2.md rewritten. Every other run, CI's included, writes under build/ and compares.
blocks-refresh: cells libs
	@bash blocks/chains/run.sh refresh
	@bash blocks/allcells/run.sh refresh

# The crossing tables of docs/m3.md (flip times, static current at rest, the shifter labs'
# limits beside their references' worst) rewritten from a fresh sweep of our level shifters
# and the kit's; it fails if a shifter lab's limit is not ten times its reference's worst.
SHIFTERS := lsup_1 lsup_2 lsiso_1 lsdn_1
crossing: $(GATELABS)
	@$(GATELABS) crossing $(addprefix cells/,$(SHIFTERS)) --kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 --out build/crossing --report docs/m3.md

# The M3 cells among kit cells with a VDDL strap (blocks/domains; docs/m3.md, "Placement in context").
domains: cells libs
	@bash blocks/domains/run.sh

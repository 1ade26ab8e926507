# udgrid-hvadders library build

RULES  := rules/hv.toml
CELLS  := $(basename $(notdir $(wildcard cells/*.sym)))
UDGRID := target/release/udgrid
CARGO  ?= cargo
SIGNOFF_CONFIG := signoff/hvadders.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/site.lef

# the router's own cases, each drawn and judged like a cell
CASES := split_column metal2_jumper split_cross via_on_landing zone_edge negotiation stepped_wide_narrow stepped_narrow_wide step_long_gate
CASE_VIEWS := $(CASES:%=build/cases/%_hv.gds) $(CASES:%=build/cases/%_hv.lef)

.PHONY: all views check test cases lef-read drc lvs budget clean

all: $(GDS) $(LEF)

$(UDGRID): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

build/gds/%.gds: cells/%.sym $(RULES) $(UDGRID)
	$(UDGRID) cell $< --rules $(RULES) -o $@

build/lef/%.lef: build/gds/%.gds $(RULES) $(UDGRID)
	$(UDGRID) lef $< --rules $(RULES) -o build/lef

build/lef/site.lef: $(RULES) $(UDGRID)
	$(UDGRID) site --rules $(RULES) -o $@

build/cases/%_hv.gds: tests/cases/%.sym $(RULES) $(UDGRID)
	$(UDGRID) cell $< --rules $(RULES) -o $@

build/cases/%_hv.lef: build/cases/%_hv.gds $(RULES) $(UDGRID)
	$(UDGRID) lef $< --rules $(RULES) -o build/cases

cases: all $(CASE_VIEWS)
	signoff run signoff/router_cases.toml --only drc,lvs,lef

# copy freshly built abstracts over the committed ones
views: all
	cp $(LEF) lef/

test:
	$(CARGO) test --locked
	bash tests/lef_read_test.sh
	python3 -m unittest discover -s tests/benches -t .

# signoff's lef check does not parse LEF as OpenROAD does, so OpenROAD reads every committed LEF
lef-read: all
	bash tests/lef_read.sh lef/site.lef $(CELLS:%=lef/%.lef)

check: test cases lef-read
	signoff run $(SIGNOFF_CONFIG)

# one signoff run serves both targets
lvs: drc
drc: all
	signoff run $(SIGNOFF_CONFIG) --only drc,abutment,lvs

budget: all
	bash benches/budget.sh

clean:
	rm -rf build

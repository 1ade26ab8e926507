# udgrid-hvadders library build

RULES  := rules/hv.toml
CELLS  := $(basename $(notdir $(wildcard cells/*.sym)))
UDGRID := target/release/udgrid
CARGO  ?= cargo
SIGNOFF_CONFIG := signoff/hvadders.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/site.lef

# characterised cells: netlists from signoff extract, Liberty at both corners, Verilog with delays
CHAR_CELLS := inv_1_hv tie_hv xx2_hv ha_1_hv fa18_hv inv_4_hv buf_4_hv
EXTRACTED := $(CHAR_CELLS:%=build/extracted/%.spice)
LIB := $(CHAR_CELLS:%=build/lib/typ/%.lib) $(CHAR_CELLS:%=build/lib/slow/%.lib)
VERILOG := $(CHAR_CELLS:%=build/verilog/%.v)

# the block rca4 and its own flow on the HvSite platform
BLOCK_CONFIG := block/rca4/config.mk
BLOCK_FLOW = $(MAKE) -f block/flow/flow.mk DESIGN_CONFIG=$(BLOCK_CONFIG)
BLOCK_VERILOG := block/rca4/rca4.v $(CHAR_CELLS:%=cells/%.v)

# the router's own cases, each drawn and judged like a cell
CASES := split_column metal2_jumper split_cross via_on_landing zone_edge negotiation stepped_wide_narrow stepped_narrow_wide step_long_gate
CASE_VIEWS := $(CASES:%=build/cases/%_hv.gds) $(CASES:%=build/cases/%_hv.lef)

.PHONY: all lib views check test cases lef-read drc lvs budget block block-png block-sim block-test block-wire clean

all: $(GDS) $(LEF)

$(UDGRID): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

build/gds/%.gds: cells/%.sym $(RULES) $(UDGRID)
	$(UDGRID) cell $< --rules $(RULES) -o $@

build/lef/%.lef: build/gds/%.gds $(RULES) $(UDGRID)
	$(UDGRID) lef $< --rules $(RULES) -o build/lef

build/lef/site.lef: $(RULES) $(UDGRID)
	$(UDGRID) site --rules $(RULES) -o $@

build/extracted/%.spice: build/gds/%.gds cells/%.spice $(SIGNOFF_CONFIG)
	signoff extract $(SIGNOFF_CONFIG) $*

# both corners at once, each in one ngspice session of its own
lib: build/lib/.done
build/lib/.done: $(EXTRACTED) cells/max_capacitance.toml $(CHAR_CELLS:%=cells/%.v) $(wildcard $(CHAR_CELLS:%=cells/%.notes)) $(CHAR_CELLS:%=lef/%.lef) $(UDGRID) signoff/hvadders.limits.toml
	$(UDGRID) char --corner typ $(CHAR_CELLS) -o build/lib/typ --verilog build/verilog & typ=$$!; \
	$(UDGRID) char --corner slow $(CHAR_CELLS) -o build/lib/slow; slow=$$?; \
	wait $$typ && [ $$slow -eq 0 ]
	touch $@

build/cases/%_hv.gds: tests/cases/%.sym $(RULES) $(UDGRID)
	$(UDGRID) cell $< --rules $(RULES) -o $@

build/cases/%_hv.lef: build/cases/%_hv.gds $(RULES) $(UDGRID)
	$(UDGRID) lef $< --rules $(RULES) -o build/cases

cases: all $(CASE_VIEWS)
	signoff run signoff/router_cases.toml --only drc,lvs,lef

# copy freshly built abstracts, Liberty and Verilog over the committed ones
views: all lib
	cp $(LEF) lef/
	mkdir -p lib/typ lib/slow verilog
	cp $(CHAR_CELLS:%=build/lib/typ/%.lib) lib/typ/
	cp $(CHAR_CELLS:%=build/lib/slow/%.lib) lib/slow/
	cp $(VERILOG) verilog/

# the bench scripts' hand checks read the extracted netlists, and the carry start cases draw their cells with udgrid
test: $(UDGRID) $(EXTRACTED)
	$(CARGO) test --locked
	bash tests/lef_read_test.sh
	python3 -m unittest discover -s tests/benches -t .

# signoff's lef check does not parse LEF as OpenROAD does, so OpenROAD reads every committed LEF
lef-read: all
	bash tests/lef_read.sh lef/site.lef $(CELLS:%=lef/%.lef)

check: test cases lef-read lib block-sim block block-test block-wire
	signoff run $(SIGNOFF_CONFIG)

block: all
	$(BLOCK_FLOW) block

# the inc_block and add_block benches lump each net's routed wire from benches/rca4_wire.toml, which must be this route's
block-wire: block
	python3 benches/rca4_wire.py build/block/rca4/6_final.spef --check benches/rca4_wire.toml

# redraws the committed picture in doc/
block-png: block
	$(BLOCK_FLOW) png

block-sim: build/block/rca4_tb.vvp
	vvp -n $<

build/block/rca4_tb.vvp: block/rca4/rca4_tb.v $(BLOCK_VERILOG)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# the small block parity3 and floorplans off the grids, each run in build/block_tests/
block-test: all
	bash tests/block_flow_test.sh

# one signoff run serves both targets
lvs: drc
drc: all
	signoff run $(SIGNOFF_CONFIG) --only drc,abutment,lvs

budget: all
	bash benches/budget.sh

clean:
	rm -rf build

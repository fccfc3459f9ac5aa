# ubatl: every cell from specs/, unit tests and sign-off

SHELL := /bin/bash
CORES := $(shell nproc)
MAKEFLAGS += -j$(CORES) --no-print-directory

SPECS := $(wildcard specs/*.spec)
STAMPS := $(patsubst specs/%.spec,build/stamps/%.built,$(SPECS))
GATES := $(wildcard tests/cases/gates/*.spec)
GATE_STAMPS := $(patsubst tests/cases/gates/%.spec,build/stamps/generality/%.built,$(GATES))
SYNTH := bin/tlsynth $(wildcard synth/*.tcl)
SITE := build/lef/ubatl_site.lef

.PHONY: all lib views unit test generality signoff-generality pinaccess pinaccess-generality pinaccess-stock row row-flow row-fill study-gates bench-ci doc clean

all: $(STAMPS) $(SITE)
	@mkdir -p build/lef build/spice
	@for dir in build/cells/*/; do \
	    cell=$$(basename $$dir); \
	    cp $$dir/$$cell.lef build/lef/; \
	    cp $$dir/$$cell.spice build/spice/; \
	done

build/stamps/%.built: specs/%.spec $(SYNTH)
	@mkdir -p build/stamps
	bin/tlsynth $<
	@touch $@

# the generality set: gates the library does not ship
generality: $(GATE_STAMPS) $(SITE)

build/stamps/generality/%.built: tests/cases/gates/%.spec $(SYNTH)
	@mkdir -p build/stamps/generality
	TLSYNTH_OUT=build/generality/cells bin/tlsynth $<
	@touch $@

$(SITE): synth/site.tcl synth/template.tcl synth/rules.tcl synth/frame.tcl
	@mkdir -p build/lef
	tclsh synth/site.tcl $@

# Liberty per corner and the Verilog models, from the extracted cells
lib: all
	tclsh char/char.tcl
	tclsh char/verilog.tcl

# copy rebuilt views over the committed ones
views: lib
	cp build/lef/*.lef lef/
	cp build/spice/*.spice spice/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/char/gates.md doc/timing.md

doc:
	tclsh doc/template.tcl > doc/template.md

unit:
	tclsh tests/all.tcl

# pin access of the built cells, one R0 instance each; reads what `make all`
# and `make generality` built, and rebuilds nothing
pinaccess: $(SITE)
	tclsh pinaccess/run.tcl -out build/pinaccess/library -threads $(CORES) \
	    $(SITE) $(wildcard build/cells/*/*.lef)

pinaccess-generality: $(SITE)
	tclsh pinaccess/run.tcl -out build/pinaccess/generality -threads $(CORES) \
	    $(SITE) $(wildcard build/generality/cells/*/*.lef)

# a figure, not a test: the library on the installed flow platform's tracks
pinaccess-stock: $(SITE)
	tclsh pinaccess/run.tcl -out build/pinaccess/stock -threads $(CORES) \
	    -tracks $(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl \
	    $(SITE) $(wildcard build/cells/*/*.lef)

# filler masters as the block's flow lists them (FILL_CELLS)
FILL_CELLS := FILL_1 FILL_2 DECAP_4 DECAP_8

# the row test: a row of our cells with gaps of 1 to 9 sites, filled by
# filler_placement, through the kit's DRC; once with the flow's fillers
# and once with FILL alone
row: row-flow row-fill

row-flow: $(SITE)
	tclsh row/run.tcl -out build/row/flow -fillers "$(FILL_CELLS)" $(SITE) $(wildcard build/cells/*/*.lef)

row-fill: $(SITE)
	tclsh row/run.tcl -out build/row/fill -fillers "FILL_1 FILL_2 FILL_4 FILL_8" $(SITE) $(wildcard build/cells/*/*.lef)

test:
	$(MAKE) lib
	$(MAKE) generality
	$(MAKE) unit
	$(MAKE) pinaccess
	$(MAKE) pinaccess-generality
	$(MAKE) row
	signoff run -j $(CORES) signoff/ubatl.toml
	$(MAKE) signoff-generality

# the checks that apply to gates with no Liberty, Verilog or block
signoff-generality:
	signoff run -j $(CORES) signoff/generality.toml --only drc,lvs,lef,pex,original,abutment,spec

# offline: the gate sweep at both 1.2 V corners, its CSV, table and the
# synthesiser's limits
study-gates: all
	tclsh studies/studygates.tcl run

# the whole of make test on two cores, timed stage by stage, into doc/bench-ci.md
bench-ci:
	tclsh .ci/benchci.tcl

clean:
	rm -rf build

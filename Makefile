# ubatl: every cell from specs/, unit tests and sign-off

SHELL := /bin/bash
CORES := $(shell nproc)
MAKEFLAGS += -j$(CORES) --no-print-directory

SPECS := $(wildcard specs/*.spec)
STAMPS := $(patsubst specs/%.spec,build/stamps/%.built,$(SPECS))
SYNTH := bin/tlsynth $(wildcard synth/*.tcl)
SITE := build/lef/ubatl_site.lef

.PHONY: all lib views unit test bench-ci doc clean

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

doc:
	tclsh doc/template.tcl > doc/template.md

unit:
	tclsh tests/all.tcl

test:
	$(MAKE) lib
	$(MAKE) unit
	signoff run -j $(CORES) signoff/ubatl.toml

# the whole of make test on two cores, timed stage by stage, into doc/bench-ci.md
bench-ci:
	tclsh benches/benchci.tcl

clean:
	rm -rf build

XSCHEM ?= xschem
NGSPICE ?= ngspice
TCLSH ?= tclsh
CELLS := core startup trim_mirror
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test unit signoff pending clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlist
	signoff sim signoff/osaline.toml dc --corner tt

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

unit:
	@mkdir -p build/tests
	$(TCLSH) tests/all.tcl 2>&1 | tee build/tests/tcltest.log

signoff: netlist
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the project's own test count is the last line, whatever signoff says
test: netlist unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(TCLSH) scripts/test_count.tcl build/tests/tcltest.log || status=1; \
	exit $$status

clean:
	rm -rf build

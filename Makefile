XSCHEM ?= xschem
NGSPICE ?= ngspice
TCLSH ?= tclsh
CELLS := core startup trim_mirror
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test signoff pending clean

all: netlist
	signoff sim signoff/osaline.toml dc --corner tt

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

clean:
	rm -rf build

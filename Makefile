XSCHEM ?= xschem
NGSPICE ?= ngspice
TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := core startup trim_mirror clock_source
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNERS := tt ss_cold ff_hot

.PHONY: all netlist layout macro model plots characterise branches sweep sweep_temperature test unit signoff pending clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlist layout
	signoff sim signoff/osaline.toml dc --corner tt

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

layout: $(CELLS:%=build/layout/%.gds)

# magic reports its own drc count in build/layout/CELL.log
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@grep "drc errors" build/layout/$*.log
	@test -s $@

# the three drawn cells placed and strapped, with its LEF beside it, and its
# extraction in build/extracted; the LEF under lef/ is this one, committed
build/layout/osaline.gds: $(CELLS:%=build/layout/%.gds)

macro: build/layout/osaline.gds netlist
	signoff extract signoff/macro.toml osaline

model: build/model/osaline.osdi

build/model/osaline.osdi: model/osaline.va
	@mkdir -p build/model
	openvaf $< -o $@

# branch currents inside the core, from the schematic at each locked corner
branches: netlist
	@for corner in $(CORNERS); do \
	  signoff sim signoff/osaline.toml branches --schematic --corner $$corner --out build/branches/$$corner || exit 1; \
	done

# committed pictures, remade from the built layout and the benches
title_osaline := osaline macro as placed and strapped in Magic
PLOTS := iout_code startup iout_supply iout_temperature iout_output_voltage model iout_histogram \
  clock_temperature clock_supply
plots: $(CELLS:%=doc/plots/%_layout.png) doc/plots/osaline_layout.png $(PLOTS:%=doc/plots/%.png)

doc/plots/%_layout.png: build/layout/%.gds scripts/flat_cif.tcl scripts/layout_png.tcl
	@mkdir -p doc/plots
	CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/flat_cif.tcl > build/layout/$*_flat.log 2>&1 \
	  || { cat build/layout/$*_flat.log; exit 1; }
	$(TCLSH) scripts/layout_png.tcl build/layout/$*_flat.cif \
	  $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech \
	  $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@ "$(or $(title_$*),osaline $(subst _, ,$*) as drawn in Magic)"

# each curve runs its bench at the three corners at once, so the pictures are
# made one at a time; the histogram needs the output of make sweep
.NOTPARALLEL: plots
$(PLOTS:%=doc/plots/%.png): doc/plots/%.png: $(NETLISTS) $(CELLS:%=build/layout/%.gds) spice/osaline.spice \
  signoff/osaline.toml $(wildcard benches/* scripts/*.tcl model/*)
	$(TCLSH) scripts/plots.tcl $* $@

doc/plots/iout_histogram.png: doc/sweep.rst

# datasheet figures that no row holds, at each locked corner
CHARACTERISE := supply compliance temperature vref_load noise
characterise: netlist layout
	@for bench in $(CHARACTERISE); do for corner in $(CORNERS); do \
	  signoff sim signoff/osaline.toml $$bench --corner $$corner --samples 0 --out build/characterise/$${bench}_$$corner \
	    | grep "^$$bench $$corner:" || exit 1; \
	done; done

# 300 mismatch samples, recorded in doc/sweep.rst; not part of CI
sweep: netlist layout
	$(TCLSH) scripts/sweep.tcl doc/sweep.rst

# temperature coefficient of the first 20 samples at tt and ss_cold, into the same page
sweep_temperature: netlist layout
	$(TCLSH) scripts/sweep.tcl --temperature doc/sweep.rst

unit:
	@mkdir -p build/tests
	$(TCLSH) tests/all.tcl 2>&1 | tee build/tests/tcltest.log

signoff: netlist layout build/layout/osaline.gds
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the project's own test count is the last line, whatever signoff says
test: netlist layout build/layout/osaline.gds unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(TCLSH) scripts/test_count.tcl build/tests/tcltest.log || status=1; \
	exit $$status

clean:
	rm -rf build

# whisper-ku build: leaf netlists, trim logic for d_cosim, plots

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_in lna_gain lna_sf lna_bias lna_cmp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist cosim layout extracted test typical datasheet clean crossings supply mismatch drift stability tolerance
all: netlist cosim layout extracted

netlist: $(NETLISTS)

# The bias and comparator cells name their instance arrays MR_0_ and so on,
# because a control script cannot read a device or net with brackets.
build/xschem/lna_bias.spice build/xschem/lna_cmp.spice: BUS_CHARS = set bus_replacement_char {__}

# xschem writes a bare top level unless told the schematic is a subcircuit.
# Some runs exit 1 without a netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; $(BUS_CHARS)' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Trim logic for d_cosim. vlnggen names its library after the first .v file
# it is given and we give it none, so the unnamed result is renamed here.
TRIM_RTL := rtl/lna_trim.sv rtl/lna_trim_cosim.sv
cosim: build/cosim/lna_trim_cosim.so

build/cosim/lna_trim_cosim.so: $(TRIM_RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -sv --top-module lna_trim_cosim \
	  $(addprefix ../../,$(TRIM_RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/cosim/.so $@

# Drawn core: Magic writes each cell's GDS, then the resistor implants that
# its GDS leaves out are added. Always rerun, since a cell takes seconds.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := lna_sf lna_gain lna_in
layout:
	@for cell in $(LAYOUT_CELLS); do \
	  echo "magic layout/$$cell.tcl"; \
	  rm -rf build/layout/magic/$$cell && mkdir -p build/layout/magic/$$cell; \
	  ( cd build/layout/magic/$$cell && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../../layout/$$cell.tcl > magic.log 2>&1 ) || { cat build/layout/magic/$$cell/magic.log; exit 1; }; \
	  test -s build/layout/magic/$$cell/$$cell.gds || { cat build/layout/magic/$$cell/magic.log; exit 1; }; \
	  klayout -zz -r layout/resistor_layers.py -rd source=build/layout/magic/$$cell/$$cell.gds \
	    -rd target=build/layout/$$cell.gds || exit 1; \
	done

# Magic's netlist has a line a finger. The benches read it with the fingers
# grouped back into the copies as drawn, as the kit's RF model needs.
extracted: netlist layout
	@mkdir -p build/extracted
	@for cell in $(LAYOUT_CELLS); do \
	  signoff extract -D grouped= signoff/$$cell.toml $$cell > build/extracted/$$cell.log 2>&1 \
	    || { cat build/extracted/$$cell.log; exit 1; }; \
	  python3 layout/group_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.grouped.spice || exit 1; \
	done

# Tests: measurement code, then every sign-off configuration whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	python3 -m pytest -q tests
	@echo "== signoff/pending (not met or not built yet)"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# The amplifier at the typical corner, and its main plots in doc/plots.
# signoff sim exits 1 on a missed row (NF is still open), so its status is
# ignored here; a run that wrote no data makes the plot step fail.
typical: all
	-signoff sim signoff/lna.toml sp --corner tt
	-signoff sim signoff/lna.toml nf --corner tt
	-signoff sim signoff/lna.toml main --corner tt
	python3 -m meas.plots build/signoff doc/plots

# Characteristics and curves of the datasheet at the four corners. The
# benches exit 1 on a missed row, so their status is ignored here; a run
# that left no values makes the table or plot step fail.
DATASHEET_CORNERS := tt,ss_hot,ss_cold,ff_cold
DATASHEET_BENCHES := sp nf main trim startup idd_code model
datasheet: all
	rm -rf build/datasheet
	-signoff sim signoff/lna.toml $(DATASHEET_BENCHES) --corner $(DATASHEET_CORNERS) --samples 0 -j 8 \
	  --out build/datasheet > build/datasheet.log 2>&1
	python3 -m meas.plots build/datasheet doc/plots --corners
	python3 -m meas.datasheet doc/datasheet.md signoff/lna.limits.toml \
	  "\`signoff sim signoff/lna.toml $(DATASHEET_BENCHES) --corner $(DATASHEET_CORNERS) --samples 0\` (make datasheet) at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with uncommitted changes')" \
	  --transistors "transistors, RF cells extracted" build/datasheet/spec/values.csv

# Runs too long for CI, each recorded in doc/runs with its command and commit
RECORD := benches/record.sh
CROSSINGS := ss_cold_1v32,ff_hot_1v08,ss_hot_bcs,ff_cold_wcs

crossings: all
	$(RECORD) doc/runs/crossings.md "Crossings of the specification's ranges" \
	  signoff/extra/crossings.toml sp cmp cmp_bias startup trim --corner $(CROSSINGS) --samples 0 -j 4

supply: all
	$(RECORD) doc/runs/supply.md "Supply route estimates at half and one and a half times" \
	  signoff/lna.toml sp --corner tt,ff_cold --at route_scale=0.5,1.5 --samples 0 -j 4

drift: all
	python3 benches/drift.py doc/runs/drift.md

stability: all
	$(RECORD) doc/runs/stability_q.md "Every inductor at Q = 7 and Q = 20" \
	  signoff/lna.toml sp main --corner tt,ff_cold --at inductor_q=7,20 --samples 0 -j 8
	$(RECORD) doc/runs/stability_routes.md "Route estimates at half and one and a half times, with the main transient" \
	  signoff/lna.toml sp main --corner tt,ff_cold --at route_scale=0.5,1.5 --samples 0 -j 8

tolerance: all
	python3 benches/tolerance.py doc/runs/tolerance.md

mismatch: all
	$(RECORD) doc/runs/mismatch.md "Trim over 300 mismatch samples" \
	  signoff/lna.toml trim --corner tt,ss_hot,ff_cold --samples 300 -j 8
	python3 benches/mismatch_spread.py build/runs/mismatch/spec/trim doc/runs/mismatch.md

clean:
	rm -rf build

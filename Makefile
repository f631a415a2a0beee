# whisper-ku build: leaf netlists, trim logic for d_cosim, plots

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_in lna_gain lna_sf lna_bias lna_cmp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist cosim test typical clean
all: netlist cosim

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

clean:
	rm -rf build

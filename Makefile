# ----------------------------------------------------------------------------
# Makefile
# Netlists, sequencer, tests and sign-off of the LNA macro
# ----------------------------------------------------------------------------

CELLS    := lna_cg lna_bias lna_sf lna_sw
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SEQUENCE := build/rtl/lna_seq.vvp

.PHONY: all setup schematics netlists rtl test signoff clean

all: netlists rtl

# ----------------------------------------------------------------------------
# Netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# lna_bias and lna_sw are typed out from their device tables.
schematics:
	python3 xschem/generate/bias_switch.py

# xschem wants its own folder under HOME, and exits 1 with no netlist without it.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlists -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no .subckt $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

rtl: $(SEQUENCE)

$(SEQUENCE): rtl/lna_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

setup:
	bash scripts/setup.sh

test: setup
	tclsh tests/all.tcl

signoff: setup all
	signoff run signoff/lna.toml

clean:
	rm -rf build spec

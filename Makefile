# ----------------------------------------------------------------------------
# Makefile
# Netlists, sequencer, tests and sign-off of the LNA macro
# ----------------------------------------------------------------------------

CELLS    := lna_cg lna_bias lna_sf lna_sw
DRAWN    := lna_cg lna_bias lna_sw
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SEQUENCE := build/rtl/lna_seq.vvp

.PHONY: all setup netlists rtl layout extracted test signoff clean

all: setup netlists rtl layout extracted

# ----------------------------------------------------------------------------
# Netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and exits 1 with no netlist without it.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlists -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no .subckt $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout from Magic
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

# Magic runs in build/layout and writes CELL.gds there. It leaves rppd without
# its EXTBlock layer, which the kit's LVS needs, so that is added afterwards.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null
	@test -f $@ || { echo "error: Magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) scripts/extblock.py $@

# ----------------------------------------------------------------------------
# Extraction with fingers merged
# ----------------------------------------------------------------------------

# Magic gives one device a finger, which makes the long transients of the
# macro about six times slower, so lna.toml simulates the merged netlists.
extracted: $(DRAWN:%=build/merged/%.spice)

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds build/netlists/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.py
	@mkdir -p build/merged
	$(PYTHON_EXE) scripts/merge_fingers.py $< $@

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

CONFIGS := $(filter-out signoff/corners.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup all rules
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# LU.b and wide-metal spacing by the project's own script

.PHONY: rules
rules:
	@missing=0; for cell in $(DRAWN); do \
	    [ -f build/layout/$$cell.gds ] || { echo "error: build/layout/$$cell.gds is missing, so $$cell cannot be checked"; missing=1; }; \
	done; exit $$missing
	@status=0; for cell in $(DRAWN); do \
	    echo "rules: $$cell"; \
	    tclsh layout/rules.tcl build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Sweeps outside CI, recorded under doc/
# ----------------------------------------------------------------------------

.PHONY: headroom mismatch crossings

SWEEP_OUT ?= build/signoff/sweeps

headroom: setup netlists
	tclsh scripts/headroom.tcl --out $(SWEEP_OUT) -j 2

mismatch: setup netlists
	tclsh scripts/mismatch.tcl --out $(SWEEP_OUT) -j 2

crossings: setup all
	tclsh scripts/crossings.tcl --out $(SWEEP_OUT) -j 2

clean:
	rm -rf build spec

# ----------------------------------------------------------------------------
# Plots and tables under doc/
# ----------------------------------------------------------------------------

.PHONY: plots datasheet

# The curves and the characteristics table read the runs of make signoff.
RUN := build/signoff/lna/spec

plots: setup layout
	@test -f $(RUN)/values.csv || { echo "error: $(RUN)/values.csv is missing; run make signoff first"; exit 1; }
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done
	for cell in $(CELLS); do $(PYTHON_EXE) scripts/schematic_png.py xschem/$$cell.sch doc/$${cell}_schematic.png || exit 1; done
	/usr/bin/python3 scripts/plots.py $(RUN) doc

datasheet: plots
	/usr/bin/python3 scripts/characteristics.py signoff/lna.toml $(RUN)/values.csv doc/characteristics.rst

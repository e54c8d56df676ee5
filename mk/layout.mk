# Drawn blocks: Magic scripts write their GDS into build/layout

LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-dac plot-dac

# CI signs off the drawn blocks after make all
all: layout

layout: layout-dac

layout-dac: $(LAYOUT_DIR)/xo_dac.gds

# Magic goes on after an error in its script, so the GDS is removed first and the log read after.
$(LAYOUT_DIR)/xo_dac.gds: layout/xo_dac.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/xo_dac.tcl < /dev/null > xo_dac.log 2>&1
	@! grep -n -i -E '^error|error parsing|invalid command' $(@D)/xo_dac.log || { echo "layout-dac: Magic stopped, see $(@D)/xo_dac.log" >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "layout-dac: Magic wrote no $@, see $(@D)/xo_dac.log" >&2; exit 1; }

plot-dac: doc/plots/xo_dac_layout.png

doc/plots/xo_dac_layout.png: $(LAYOUT_DIR)/xo_dac.gds doc/plots/plot_layout.py
	@test -n "$(PYTHON_EXE)" || { echo "plot-dac: PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) doc/plots/plot_layout.py $< xo_dac $@

# xo_core: Magic writes rhigh without nSD and EXTBlock, so they are added to its GDS after it
.PHONY: layout-core plot-core

layout: layout-core

layout-core: $(LAYOUT_DIR)/xo_core.gds

$(LAYOUT_DIR)/xo_core.gds: layout/xo_core.tcl layout/rhigh_implants.py layout/rules.py
	@test -n "$(PYTHON_EXE)" || { echo "layout-core: PYTHON_EXE is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/xo_core.tcl < /dev/null > xo_core.log 2>&1
	@! grep -n -i -E '^error|error parsing|invalid command|must be' $(@D)/xo_core.log || { echo "layout-core: Magic stopped, see $(@D)/xo_core.log" >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "layout-core: Magic wrote no $@, see $(@D)/xo_core.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/rhigh_implants.py $@ xo_core || { rm -f $@; exit 1; }

plot-core: doc/plots/xo_core_layout.png

doc/plots/xo_core_layout.png: $(LAYOUT_DIR)/xo_core.gds doc/plots/plot_layout.py
	@test -n "$(PYTHON_EXE)" || { echo "plot-core: PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) doc/plots/plot_layout.py $< xo_core $@

# Extracted netlists with the parallel fingers of each MOS merged into one device, which the
# whole-circuit benches simulate: Magic's netlist holds every finger, which made an ampcode run
# over twice as long. Each merged device keeps the summed width and its finger count.
.PHONY: extract

all: extract

extract: build/extracted/merged/xo_core.spice build/extracted/merged/xo_dac.spice

build/extracted/merged/%.spice: $(LAYOUT_DIR)/%.gds signoff/%.toml layout/merge_fingers.py build/netlist/%.spice
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $* > build/extracted/$*.log 2>&1 || { cat build/extracted/$*.log >&2; exit 1; }
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

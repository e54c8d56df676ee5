# xo_peak and xo_comp: netlists and sizing; their benches run through signoff sim

PEAKCOMP_DIR := build/peakcomp
PEAKCOMP_NETLISTS := build/netlist/xo_peak.spice build/netlist/xo_comp.spice
PEAKCOMP_TABLES := $(foreach device,nmos pmos,$(foreach corner,tt ss_cold ff_hot,build/gmid/sg13_lv_$(device)_$(corner).csv))

.PHONY: netlist-peakcomp size-peakcomp

netlist-peakcomp: $(PEAKCOMP_NETLISTS)

size-peakcomp: $(PEAKCOMP_DIR)/size_peak.txt $(PEAKCOMP_DIR)/size_comp.txt

$(PEAKCOMP_DIR)/size_%.txt: sizing/size_%.py sizing/gmid.py $(PEAKCOMP_TABLES)
	@mkdir -p $(dir $@)
	PYTHONPATH=sizing python3 $< | tee $@

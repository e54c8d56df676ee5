# xo_peak and xo_comp: netlists, sizing and standalone bench runs

PEAKCOMP_DIR := build/peakcomp
PEAKCOMP_CORNERS := tt ss_cold ff_hot
PEAKCOMP_BENCHES := detector comparator
PEAKCOMP_NETLISTS := build/netlist/xo_peak.spice build/netlist/xo_comp.spice
PEAKCOMP_TABLES := $(foreach device,nmos pmos,$(foreach corner,$(PEAKCOMP_CORNERS),build/gmid/sg13_lv_$(device)_$(corner).csv))
PEAKCOMP_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
PEAKCOMP_STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# corner: MOS, resistor and capacitor sections, vdd, temperature
PEAKCOMP_tt := mos_tt res_typ cap_typ 1.2 27
PEAKCOMP_ss_cold := mos_ss res_wcs cap_wcs 1.08 -40
PEAKCOMP_ff_hot := mos_ff res_bcs cap_bcs 1.32 85

.PHONY: netlist-peakcomp size-peakcomp bench-peakcomp

netlist-peakcomp: $(PEAKCOMP_NETLISTS)

size-peakcomp: $(PEAKCOMP_DIR)/size_peak.txt $(PEAKCOMP_DIR)/size_comp.txt

$(PEAKCOMP_DIR)/size_%.txt: sizing/size_%.py sizing/gmid.py $(PEAKCOMP_TABLES)
	@mkdir -p $(dir $@)
	PYTHONPATH=sizing python3 $< | tee $@

bench-peakcomp: $(foreach bench,$(PEAKCOMP_BENCHES),$(foreach corner,$(PEAKCOMP_CORNERS),$(PEAKCOMP_DIR)/$(bench)_$(corner).txt))

# A standalone copy of a bench gets what signoff would supply: the models of
# its corner, the temperature, vdd, the standard cells and both cell netlists.
define PEAKCOMP_RUN
$(PEAKCOMP_DIR)/$(1)_$(2).txt: benches/$(1).sp $(PEAKCOMP_NETLISTS)
	@mkdir -p $(PEAKCOMP_DIR)/$(1)_$(2)
	@set -- $(PEAKCOMP_$(2)); { head -n 1 $$<; \
	  echo ".param vdd=$$$$4"; echo ".temp $$$$5"; \
	  echo ".lib $(PEAKCOMP_MODELS)/cornerMOSlv.lib $$$$1"; \
	  echo ".lib $(PEAKCOMP_MODELS)/cornerRES.lib $$$$2"; \
	  echo ".lib $(PEAKCOMP_MODELS)/cornerCAP.lib $$$$3"; \
	  echo ".lib $(PEAKCOMP_MODELS)/cornerDIO.lib dio_tt"; \
	  echo ".include $(PEAKCOMP_STDCELLS)"; \
	  echo ".include $(CURDIR)/build/netlist/xo_peak.spice"; \
	  echo ".include $(CURDIR)/build/netlist/xo_comp.spice"; \
	  tail -n +2 $$<; } > $(PEAKCOMP_DIR)/$(1)_$(2)/deck.sp
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(PEAKCOMP_DIR)/$(1)_$(2)/
	cd $(PEAKCOMP_DIR)/$(1)_$(2) && { timeout 1200 ngspice -b deck.sp > run.log 2>&1 \
	  || { tail -n 20 run.log; exit 1; }; }
	@grep -E '^[a-z_0-9]+ = [-0-9.e+]+$$$$' $(PEAKCOMP_DIR)/$(1)_$(2)/run.log > $$@ || true
	@test -s $$@ || { echo "no figures in $(PEAKCOMP_DIR)/$(1)_$(2)/run.log"; rm -f $$@; exit 1; }
	@echo "$(1) $(2):"; cat $$@
endef
$(foreach bench,$(PEAKCOMP_BENCHES),$(foreach corner,$(PEAKCOMP_CORNERS),$(eval $(call PEAKCOMP_RUN,$(bench),$(corner)))))

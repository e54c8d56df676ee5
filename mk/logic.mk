# Search logic: Icarus benches, synthesis check and ngspice co-simulation

LOGIC_RTL     ?= rtl/xo_search.sv
LOGIC_TB_DIR  ?= tests/logic
LOGIC_BUILD   ?= build/logic
LOGIC_BENCHES := tb_search tb_reset tb_gray tb_wait_sel
LOGIC_LOGS    := $(LOGIC_BENCHES:%=$(LOGIC_BUILD)/%.log)
COSIM_BUILD   := build/cosim

.PHONY: logic logic-synth cosim cosim-smoke
.SECONDARY: $(LOGIC_BENCHES:%=$(LOGIC_BUILD)/%.vvp)

$(LOGIC_BUILD)/%.vvp: $(LOGIC_TB_DIR)/%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I $(LOGIC_TB_DIR) -s $* -o $@ $(LOGIC_RTL) $<

# A bench that crashes, hangs or stops before its $finish leaves no log.
$(LOGIC_BUILD)/%.log: $(LOGIC_BUILD)/%.vvp
	@rm -f $@
	timeout 900 vvp -n $< > $@.run 2>&1 || { cat $@.run >&2; echo "logic: $* did not run to the end" >&2; exit 1; }
	@grep -q '\$$finish called' $@.run || { cat $@.run >&2; echo "logic: $* ended without \$$finish" >&2; exit 1; }
	@mv $@.run $@

# Every bench prints exactly one failures line, tb_reset one x_outputs line too.
logic: $(LOGIC_LOGS)
	@total=0; \
	for log in $(LOGIC_LOGS); do \
	  lines=$$(grep -cE '^failures = [0-9]+$$' $$log); \
	  if [ "$$lines" != 1 ]; then echo "logic: $$log has $$lines failures lines" >&2; exit 1; fi; \
	  total=$$((total + $$(sed -nE 's/^failures = ([0-9]+)$$/\1/p' $$log))); \
	done; \
	reset_log=$(LOGIC_BUILD)/tb_reset.log; \
	lines=$$(grep -cE '^x_outputs = [0-9]+$$' $$reset_log); \
	if [ "$$lines" != 1 ]; then echo "logic: $$reset_log has $$lines x_outputs lines" >&2; exit 1; fi; \
	echo "failures = $$total"; \
	echo "x_outputs = $$(sed -nE 's/^x_outputs = ([0-9]+)$$/\1/p' $$reset_log)"

logic-synth: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log \
	  -p 'read_slang $(LOGIC_RTL); synth -top xo_search; check -assert; select -assert-none t:*dlatch* t:$$_DLATCH*; stat'
	@echo "latches = 0"

$(COSIM_BUILD)/xo_search.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s xo_search -o $@ $(LOGIC_RTL)

cosim: $(COSIM_BUILD)/xo_search.vvp

# The deck names the logic as $ROOT/..., which we point at this tree.
cosim-smoke: $(COSIM_BUILD)/xo_search.vvp benches/cosim_smoke.sp
	sed 's|\$$ROOT|$(CURDIR)|g' benches/cosim_smoke.sp > $(COSIM_BUILD)/cosim_smoke.sp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(COSIM_BUILD)/.spiceinit
	cd $(COSIM_BUILD) && PDK=ihp-sg13g2 timeout 1800 ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1 \
	  || { cat cosim_smoke.log >&2; echo "cosim-smoke: ngspice failed" >&2; exit 1; }
	@grep -E '^(locked|code|wait_cycles) = ' $(COSIM_BUILD)/cosim_smoke.log
	@awk '/^locked = /{n++; ok += ($$3 == 1)} /^code = /{n++; ok += ($$3 == 12)} \
	  /^wait_cycles = /{n++; ok += ($$3 > 31.95 && $$3 < 32.05)} \
	  END {exit !(n == 3 && ok == 3)}' $(COSIM_BUILD)/cosim_smoke.log \
	  || { echo "cosim-smoke: lock, code or wait length wrong" >&2; exit 1; }

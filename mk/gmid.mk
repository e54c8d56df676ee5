# gm/ID tables, squarer cell and its bench

GMID_DIR := build/gmid
GMID_TABLES := $(foreach device,nmos pmos,$(foreach corner,tt ss_cold ff_hot,$(GMID_DIR)/sg13_lv_$(device)_$(corner).csv))

.PHONY: gmid test-gmid

gmid: $(GMID_TABLES) $(GMID_DIR)/noise.csv

# one recipe runs all six sweeps, two ngspice processes at a time
$(GMID_TABLES) $(GMID_DIR)/noise.csv &: sizing/make_tables.py sizing/gmid.py
	python3 sizing/make_tables.py --out $(GMID_DIR) --jobs 2

test-gmid: $(GMID_TABLES)
	PYTHONPATH=sizing python3 -m pytest -q tests/test_gmid.py

.PHONY: size-squarer

size-squarer: $(GMID_TABLES)
	PYTHONPATH=sizing python3 sizing/size_squarer.py

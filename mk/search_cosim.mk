# Search logic in its testbench shell, for the whole-circuit decks

build/cosim/xo_search_cosim.vvp: rtl/xo_search.sv benches/xo_search_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s xo_search_cosim -o $@ $^

cosim: build/cosim/xo_search_cosim.vvp

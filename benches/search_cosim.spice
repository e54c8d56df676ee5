* Search logic for the whole-circuit decks: the RTL in Icarus through d_cosim

* Bridges at vdd/2, so no input is ever UNKNOWN. The outputs drive the top level's kit
* buffers, which give the analog blocks cell edges; a second buffer here made every lock run
* a fifth longer and moved no figure. The testbench shell xo_search_cosim sends leg_en, code and
* sample inverted, because d_cosim holds every output low at the operating point; the ~ on
* those ports turns them back, so the operating point is the reset state (leg on, code 31).
.subckt xo_search clk rst_n ws0 ws1 ws2 ws3 cmp leg c0 c1 c2 c3 c4 locked amp_low det_rst sample
+ strobe vdd vss
ain [clk rst_n ws3 ws2 ws1 ws0 cmp] [clk_d rst_n_d ws3_d ws2_d ws1_d ws0_d cmp_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
asearch [clk_d rst_n_d ws3_d ws2_d ws1_d ws0_d cmp_d]
+ [~leg_d ~c4_d ~c3_d ~c2_d ~c1_d ~c0_d locked_d amp_low_d det_rst_d ~sample_d strobe_d] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/xo_search_cosim.vvp"] delay=0.1n
aout [leg_d c4_d c3_d c2_d c1_d c0_d locked_d amp_low_d det_rst_d sample_d strobe_d]
+ [leg c4 c3 c2 c1 c0 locked amp_low det_rst sample strobe] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
.ends xo_search

xo_search in d_cosim with kit buffers, wait_sel 0, comparator model passing from code 12

.param vdd=1.2
.csparam vdd_half={vdd/2}
.param clk_period=62.5n
.csparam clk_period={clk_period}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply, clock and reset
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 20n 1n 1n {clk_period/2-1n} {clk_period})
Vrst rst_src 0 PULSE(0 {vdd} 300n 1n 1n 1 2)
Xclk clk clk_src vdd 0 sg13g2_buf_1
Xrst rst_n rst_src vdd 0 sg13g2_buf_1
Xtie wait_lo vdd 0 sg13g2_tielo

* Comparator model
* The decision passes from code 12 up and is read back from the buffered
* code lines, so the search must lock at 12.
Bcmp cmp_src 0 V={vdd}*u(16*u(v(code4)-{vdd/2}) + 8*u(v(code3)-{vdd/2}) + 4*u(v(code2)-{vdd/2})
+ + 2*u(v(code1)-{vdd/2}) + u(v(code0)-{vdd/2}) - 11.5)
Xcmp cmp_out cmp_src vdd 0 sg13g2_buf_1

* Bridges into the logic
* in_low equals in_high, so an input is never UNKNOWN (DR9).
Ain [clk rst_n wait_lo wait_lo wait_lo wait_lo cmp_out]
+ [clk_d rst_n_d wait_sel3_d wait_sel2_d wait_sel1_d wait_sel0_d cmp_out_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

* Search logic
* Ports follow the module: inputs, then outputs, every bus MSB first.
Asearch [clk_d rst_n_d wait_sel3_d wait_sel2_d wait_sel1_d wait_sel0_d cmp_out_d]
+ [leg_en_d code4_d code3_d code2_d code1_d code0_d locked_d amp_low_d det_rst_d sample_d strobe_d]
+ search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/xo_search.vvp"]
+ delay=0.1n

* Bridges out of the logic
Aout [leg_en_d code4_d code3_d code2_d code1_d code0_d locked_d amp_low_d det_rst_d sample_d strobe_d]
+ [leg_en_l code4_l code3_l code2_l code1_l code0_l locked_l amp_low_l det_rst_l sample_l strobe_l]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

* Output buffers
Xleg_en leg_en leg_en_l vdd 0 sg13g2_buf_1
Xcode4 code4 code4_l vdd 0 sg13g2_buf_1
Xcode3 code3 code3_l vdd 0 sg13g2_buf_1
Xcode2 code2 code2_l vdd 0 sg13g2_buf_1
Xcode1 code1 code1_l vdd 0 sg13g2_buf_1
Xcode0 code0 code0_l vdd 0 sg13g2_buf_1
Xlocked locked locked_l vdd 0 sg13g2_buf_1
Xamp_low amp_low amp_low_l vdd 0 sg13g2_buf_1
Xdet_rst det_rst det_rst_l vdd 0 sg13g2_buf_1
Xsample sample sample_l vdd 0 sg13g2_buf_1
Xstrobe strobe strobe_l vdd 0 sg13g2_buf_1

* One buffer input as the load of every output
Xleg_en_load leg_en_load leg_en vdd 0 sg13g2_buf_1
Xcode4_load code4_load code4 vdd 0 sg13g2_buf_1
Xcode3_load code3_load code3 vdd 0 sg13g2_buf_1
Xcode2_load code2_load code2 vdd 0 sg13g2_buf_1
Xcode1_load code1_load code1 vdd 0 sg13g2_buf_1
Xcode0_load code0_load code0 vdd 0 sg13g2_buf_1
Xlocked_load locked_load locked vdd 0 sg13g2_buf_1
Xamp_low_load amp_low_load amp_low vdd 0 sg13g2_buf_1
Xdet_rst_load det_rst_load det_rst vdd 0 sg13g2_buf_1
Xsample_load sample_load sample vdd 0 sg13g2_buf_1
Xstrobe_load strobe_load strobe vdd 0 sg13g2_buf_1

.control
set num_threads=1
tran 1n 13u

* Figures at the end, -1 where a measurement failed
let locked_v = -1
let code4_v = -1
let code3_v = -1
let code2_v = -1
let code1_v = -1
let code0_v = -1
let fall2 = -1
let fall3 = -1
meas tran locked_v find v(locked) at=12.9u
meas tran code4_v find v(code4) at=12.9u
meas tran code3_v find v(code3) at=12.9u
meas tran code2_v find v(code2) at=12.9u
meas tran code1_v find v(code1) at=12.9u
meas tran code0_v find v(code0) at=12.9u
meas tran fall2 when v(sample)=$&vdd_half fall=2
meas tran fall3 when v(sample)=$&vdd_half fall=3

* A level counts only within 10 % of a rail.
let low = 0.2 * vdd_half
let high = 1.8 * vdd_half
let levels = vector(6)
let levels[0] = locked_v
let levels[1] = code4_v
let levels[2] = code3_v
let levels[3] = code2_v
let levels[4] = code1_v
let levels[5] = code0_v
let valid = 1
let i = 0
while i < 6
  if levels[i] gt low
    if levels[i] lt high
      let valid = 0
    end
  end
  if levels[i] lt 0
    let valid = 0
  end
  let i = i + 1
end

if valid eq 1
  let locked = locked_v gt vdd_half
  let code = 16 * (code4_v gt vdd_half) + 8 * (code3_v gt vdd_half) + 4 * (code2_v gt vdd_half) + 2 * (code1_v gt vdd_half) + (code0_v gt vdd_half)
  echo "locked = $&locked"
  echo "code = $&code"
else
  echo "error: locked or code line not at a rail"
end
if fall2 gt 0
  if fall3 gt fall2
    let wait_cycles = (fall3 - fall2) / clk_period
    echo "wait_cycles = $&wait_cycles"
  else
    echo "error: third sample fall missing"
  end
else
  echo "error: sample falls missing"
end
.endc

.end

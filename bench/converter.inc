* ------------------------------------------------------------------------------
* converter.inc  whole-converter bench: supplies, clock, logic, core
* ------------------------------------------------------------------------------
* A deck that includes this file sets tcyc, trel and lp, and drives vinp_src
* and vinn_src. The logic runs through d_cosim, and its outputs reach the core
* through kit buffers on VDDD.
.include spice/sar_core.spice

.include bench/options.inc

.include bench/pads.inc

* ---- logic ----------------------------------------------------------------------
AIN [clk_in rst_in lp_in outp outn] [d_clk d_rst d_lp d_outp d_outn] to_logic
ALOGIC [d_clk d_rst d_lp d_outp d_outn]
+ [dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  d_smp d_cclk d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+  d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0] null sar_logic_model
AOUT [d_smp d_cclk d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+     d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0]
+    [a_smp a_cclk a_dp9 a_dp8 a_dp7 a_dp6 a_dp5 a_dp4 a_dp3 a_dp2 a_dp1 a_dp0
+     a_dn9 a_dn8 a_dn7 a_dn6 a_dn5 a_dn4 a_dn3 a_dn2 a_dn1 a_dn0] from_logic

* frame marker for the power windows
AVALID [dvalid] [a_dvalid] from_logic

.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model sar_logic_model d_cosim(simulation="$ROOT/build/rtl/sar_cosim.so" delay=10p)

.include bench/core_io.inc

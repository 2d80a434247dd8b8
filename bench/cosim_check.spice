varsar10 cosim_check: sar_logic through d_cosim with a fixed decision pattern
* ------------------------------------------------------------------------------
* cosim_check.spice  d_cosim wrapper of the SAR logic
* ------------------------------------------------------------------------------
.param tcyc = 31.25n
.param trel = 100n

* ---- clock, reset, mode and decisions ------------------------------------------
* Reset is released before the fourth rising edge, so the logic enters cycle 15
* at the sixth and takes d9 at 375 ns and d8 at 406 ns. OUTP is high from 360 to
* 420 ns of every 500 ns frame, so each code is 768 (d9 and d8 set).
VCLK  clk   0 pulse(0 {vdd} {tcyc/2} 100p 100p {tcyc/2 - 100p} {tcyc})
VRST  rst_n 0 pwl(0 0 {trel} 0 {trel + 100p} {vdd})
VLP   lp    0 0
VOUTP outp  0 pulse(0 {vdd} 360n 100p 100p 60n {16 * tcyc})
VOUTN outn  0 pulse({vdd} 0 360n 100p 100p 60n {16 * tcyc})

* ---- logic ----------------------------------------------------------------------
AIN [clk rst_n lp outp outn] [d_clk d_rst_n d_lp d_outp d_outn] to_logic
ALOGIC [d_clk d_rst_n d_lp d_outp d_outn]
+ [d_dvalid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_smp d_cclk d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+  d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0] null sar_cosim
AOUT [d_dvalid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+     d_smp d_cclk d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+     d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0]
+    [dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+     smp cclk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+     dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] from_logic

.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model sar_cosim  d_cosim(simulation="$ROOT/build/rtl/sar_cosim.so" delay=10p)

.control
save clk smp cclk dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
tran 0.1n 2.25u

* ---- decoded buses ---------------------------------------------------------------
let half     = vecmax(v(clk)) / 2
let dout_bus = 0
let dp_bus   = 0
let dn_bus   = 0
let bit      = 9
repeat 10
  let dout_bus = 2 * dout_bus + (v(dout$&bit) gt half)
  let dp_bus   = 2 * dp_bus + (v(dp$&bit) gt half)
  let dn_bus   = 2 * dn_bus + (v(dn$&bit) gt half)
  let bit      = bit - 1
end

* ---- figures ----------------------------------------------------------------------
meas tran dvalid_area integ v(dvalid) from=0 to=2.25u
meas tran cclk_area   integ v(cclk)   from=0 to=2.25u
meas tran track_time  trig v(smp) val=$&half rise=1 targ v(smp) val=$&half fall=1
meas tran dp_track    find dp_bus when v(smp)=$&half fall=1
meas tran dn_track    find dn_bus when v(smp)=$&half fall=1
meas tran dp_final    find dp_bus when v(cclk)=$&half fall=10
meas tran dn_final    find dn_bus when v(cclk)=$&half fall=10
let codes       = floor(dvalid_area / (2 * half * 31.25n) + 0.5)
let cclk_pulses = floor(cclk_area / (half * 31.25n) + 0.5)
let tracking_ns = track_time * 1e9
echo codes = $&codes
echo cclk_pulses = $&cclk_pulses
echo tracking_ns = $&tracking_ns

* A failed measure keeps its old value, so each code starts from -1. Found
* values are interpolated, so they are compared within half a count. After the
* last decision DP is 1110000000 (896) and DN 0001111111 (127). While tracking
* both are 0110111111 (447).
let errors = 0
let frame  = 1
repeat $&codes
  let code = -1
  meas tran code find dout_bus when v(dvalid)=$&half fall=$&frame
  if abs(code - 768) gt 0.5
    let errors = errors + 1
  end
  let frame = frame + 1
end
if codes <> 4
  let errors = errors + 1
end
if cclk_pulses <> 40
  let errors = errors + 1
end
if abs(tracking_ns - 171.875) gt 0.1
  let errors = errors + 1
end
if abs(dp_track - 447) gt 0.5
  let errors = errors + 1
end
if abs(dn_track - 447) gt 0.5
  let errors = errors + 1
end
if abs(dp_final - 896) gt 0.5
  let errors = errors + 1
end
if abs(dn_final - 127) gt 0.5
  let errors = errors + 1
end
echo cosim_errors = $&errors
.endc
.end

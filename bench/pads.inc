* ------------------------------------------------------------------------------
* pads.inc  bench supplies, input, clock, reset and mode
* ------------------------------------------------------------------------------
* ---- supplies -------------------------------------------------------------------
VDDA  vdda_src 0 {vdd}
RDDA  vdda_src vdda 1
* The pin's own capacitance, 10 ps with RDDA, far under any edge of the core.
* Without it vdda held only the cells' capacitance behind 1 ohm, and a slow
* decision of the block runs at ff_hot stopped on it with "timestep too small"
* (varsar10 design failures, section 48).
CDDA  vdda     0 10p
VDDD  vddd 0 {vdd}
VREF  vref_src 0 {vref}
RREF  vref_src vref 10

* ---- input ----------------------------------------------------------------------
RINP  vinp_src vinp 100
RINN  vinn_src vinn 100

* ---- clock, reset and mode --------------------------------------------------
VCLK  clk_src  0 pulse(0 {vdd} 0 100p 100p {tcyc/2 - 100p} {tcyc})
RCLK  clk_src  clk_pad 50
XCLK  clk_in   clk_pad vddd 0 sg13g2_buf_2
VRST  rst_src  0 pwl(0 0 {trel} 0 {trel + 100p} {vdd})
RRST  rst_src  rst_pad 50
XRST  rst_in   rst_pad vddd 0 sg13g2_buf_1
VLP   lp_src   0 {lp * vdd}
RLP   lp_src   lp_pad 50
XLP   lp_in    lp_pad vddd 0 sg13g2_buf_1

varsar10 timing: frame waveforms at one DC input, 1 + 2 frames
* ------------------------------------------------------------------------------
* timing.spice  whole converter, waveforms for the frame diagram
* ------------------------------------------------------------------------------
.param tcyc = 31.25n
.param trel = 40n
.param lp   = 0
.include bench/converter.inc

* +0.3 V differential, so that DP9 moves at the first decision
VINP vinp_src 0 0.65
VINN vinn_src 0 0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_pad) v(smp) v(xcore.smpd) v(cclk) v(xcore.topp) v(xcore.topn)
+ v(outp) v(dp9) v(a_dvalid)
tran 0.5n 1.675u 0 0.25n
eprvcd dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd
wrdata timing.txt v(clk_pad) v(smp) v(xcore.smpd) v(cclk) v(xcore.topp) v(xcore.topn)
+ v(outp) v(dp9) v(a_dvalid)
.endc
.end

varsar10 offset: zero input, one frame after the first
* ------------------------------------------------------------------------------
* offset.spice  whole converter, code of a zero input
* ------------------------------------------------------------------------------
.param tcyc = 31.25n
.param trel = 40n
.param lp   = 0
.include bench/converter.inc

VINP vinp_src 0 0.5
VINN vinn_src 0 0.5

.control
save v(outp)
tran 0.5n 1.375u 0 0.25n
eprvcd dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd
.endc
.end

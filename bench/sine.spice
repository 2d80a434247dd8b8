varsar10 sine: -0.5 dBFS near Nyquist, 1 + 64 frames
* ------------------------------------------------------------------------------
* sine.spice  whole converter, coherent sine record
* ------------------------------------------------------------------------------
.param tcyc = 31.25n
.param trel = 40n
.param lp   = 0
.param fin  = {31 / 64 * 2e6}
.param apk  = {0.5 * 10**(-0.5/20)}
.include bench/converter.inc

VINP vinp_src 0 sin(0.5 {apk} {fin} 0 0 0)
VINN vinn_src 0 sin(0.5 {-apk} {fin} 0 0 0)

.control
save v(outp)
tran 0.5n 32.875u 0 0.25n
eprvcd dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd
.endc
.end

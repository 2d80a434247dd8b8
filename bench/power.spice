varsar10 power: 2 MS/s, eight frames of a sine after the first
* ------------------------------------------------------------------------------
* power.spice  whole converter, VDDA and VREF power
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
save v(a_dvalid) i(vdda) i(vref) v(vdda) v(vref)
tran 0.5n 4.875u 0 0.25n
eprvcd dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd

* window from the first code to the ninth: eight whole frames
let half = vecmax(v(a_dvalid)) / 2
meas tran tstart when v(a_dvalid)=$&half rise=1
meas tran tstop  when v(a_dvalid)=$&half rise=9
meas tran ivdda avg i(vdda)  from=$&tstart to=$&tstop
meas tran ivref avg i(vref)  from=$&tstart to=$&tstop
meas tran vvdda avg v(vdda)  from=$&tstart to=$&tstop
meas tran vvref avg v(vref)  from=$&tstart to=$&tstop
echo "$&tstart $&tstop $&ivdda $&vvdda $&ivref $&vvref" > power.txt
.endc
.end

* ------------------------------------------------------------------------------
* power.inc  VDDA and VREF power over whole frames
* ------------------------------------------------------------------------------
.include bench/converter.inc

VINP vinp_src 0 sin(0.5 {apk} {fin} 0 0 0)
VINN vinn_src 0 sin(0.5 {-apk} {fin} 0 0 0)

.csparam frames = {frames}
.tran 0.5n {tstop} 0 0.25n

.control
save v(a_dvalid) i(vdda) i(vref) v(vdda) v(vref)
run
eprvcd dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd

* window from the first code to the last
let half = vecmax(v(a_dvalid)) / 2
let last = frames + 1
meas tran tstart when v(a_dvalid)=$&half rise=1
meas tran tstop  when v(a_dvalid)=$&half rise=$&last
meas tran ivdda avg i(vdda)  from=$&tstart to=$&tstop
meas tran ivref avg i(vref)  from=$&tstart to=$&tstop
meas tran vvdda avg v(vdda)  from=$&tstart to=$&tstop
meas tran vvref avg v(vref)  from=$&tstart to=$&tstop
echo "$&tstart $&tstop $&ivdda $&vvdda $&ivref $&vvref" > power.txt
.endc

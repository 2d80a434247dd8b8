varsar10 settling: step-1 move on the loaded top plates
* ------------------------------------------------------------------------------
* settling.spice  step-1 settling and loaded full scale
* ------------------------------------------------------------------------------
.include spice/sar_core.spice

.param tcyc  = 31.25n
.param trise = 20n
.param tfall = {trise + 5.5*tcyc}
.param tstep = {tfall + tcyc}
.param vdiff = 0.5

* supplies
VDDA  vdda_src 0 {vdd}
RDDA  vdda_src vdda 1
VDDD  vddd 0 {vdd}
VREF  vref_src 0 {vref}
RREF  vref_src vref 10

* input, +0.5 V differential
VINP  vinp_src 0 {0.5 + vdiff/2}
VINN  vinn_src 0 {0.5 - vdiff/2}
RINP  vinp_src vinp 100
RINN  vinn_src vinn 100

* digital controls through kit buffers on VDDD
.subckt ctrl_buf OUT SRC VDDD
RS SRC IN 50
XB OUT IN VDDD 0 sg13g2_buf_1
.ends ctrl_buf

VSMP  smp_src  0 pulse(0 {vdd} {trise} 100p 100p {5.5*tcyc} 1u)
VCCLK cclk_src 0 0
VHI   hi_src   0 {vdd}
VLO   lo_src   0 0
VSTEP step_src 0 pulse(0 {vdd} {tstep} 100p 100p 1u 2u)
VSTPB stpb_src 0 pulse({vdd} 0 {tstep} 100p 100p 1u 2u)

XSMP  smp  smp_src  vddd ctrl_buf
XCCLK cclk cclk_src vddd ctrl_buf

* MA moves down on P, MB up on N, as after a first decision of 1
XDP9 dp9 step_src vddd ctrl_buf
XDN9 dn9 lo_src   vddd ctrl_buf
XDP8 dp8 hi_src   vddd ctrl_buf
XDN8 dn8 stpb_src vddd ctrl_buf
XDP7 dp7 hi_src   vddd ctrl_buf
XDN7 dn7 hi_src   vddd ctrl_buf
XDP6 dp6 lo_src   vddd ctrl_buf
XDN6 dn6 lo_src   vddd ctrl_buf
XDP5 dp5 hi_src   vddd ctrl_buf
XDN5 dn5 hi_src   vddd ctrl_buf
XDP4 dp4 hi_src   vddd ctrl_buf
XDN4 dn4 hi_src   vddd ctrl_buf
XDP3 dp3 hi_src   vddd ctrl_buf
XDN3 dn3 hi_src   vddd ctrl_buf
XDP2 dp2 hi_src   vddd ctrl_buf
XDN2 dn2 hi_src   vddd ctrl_buf
XDP1 dp1 hi_src   vddd ctrl_buf
XDN1 dn1 hi_src   vddd ctrl_buf
XDP0 dp0 hi_src   vddd ctrl_buf
XDN0 dn0 hi_src   vddd ctrl_buf

XCORE vinp vinn smp cclk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 outp outn vref vdda 0 sar_core

.control
set num_threads=1
* The sampler gates are named as in its extraction (xsp.g becomes xsp_g),
* because signoff renames probes only through instances in the deck itself
* and the sampler sits in sar_core.
save v(xcore.topp) v(xcore.topn) v(vdda) v(xcore.smpd)
+ v(xcore.xsampler.xsp_g) v(xcore.xsampler.xsn_g)
tran 0.5n 420n
let vtop = v(xcore.topp) - v(xcore.topn)
let lsb = 2 / 1024
let tstep = 20n + 6.5 * 31.25n
let thold = tstep - 2n
let tnow = tstep + 14n

meas tran vhold  find vtop at=$&thold
meas tran vnow   find vtop at=$&tnow
meas tran vfinal find vtop at=410n
let error = abs(vnow - vfinal) / lsb
let fullscale = abs(vfinal - vhold) / vhold
echo "error_lsb = $&error"
echo "fullscale_v = $&fullscale"

* gain-unit release after the sampler gates
* The switch is counted off once its gate is down to a tenth of VDDA, and the
* gain units as released once SMPD has left 90% of VDDA.
let vsup = v(vdda)[0]
let gate_low = 0.1 * vsup
let smpd_high = 0.9 * vsup
let tgatep = 1
let tgaten = 1
let tsmpd = 0
meas tran tgatep when v(xcore.xsampler.xsp_g)=$&gate_low fall=1
meas tran tgaten when v(xcore.xsampler.xsn_g)=$&gate_low fall=1
meas tran tsmpd  when v(xcore.smpd)=$&smpd_high fall=1
let tgate = tgatep
if tgaten > tgate
  let tgate = tgaten
end
let margin = (tsmpd - tgate) * 1e9
echo "smpd_margin_ns = $&margin"
.endc
.end

comparator input-referred noise, .noise estimate at the integration point
* ------------------------------------------------------------------------------
* comparator_noise.spice  first-stage noise over the integration window
* ------------------------------------------------------------------------------

.param overdrive = 1m
.param cm_low    = 0.5
.param cm_high   = 0.625
.param period    = 31.25n
.param hold      = {0.75*vdd}

VHALF  HALF  0 {vdd/2}
VDDD   SUPD  0 {vdd}
RDDD   SUPD  VDDD 1
VDDA   SUPA  0 {vdd}
RDDA   SUPA  VDDA 1

* ------------------------------------------------------------------------------
* integration time: whole comparator from the DAC top plates
* ------------------------------------------------------------------------------
.subckt timing_case INP INN CCLK OUTP OUTN VDDA VDDD VSS
VCLK   CKSRC VSS pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
RCLK   CKSRC CKIN 50
XBUF   CCLK  CKIN VDDA VSS sg13g2_buf_2
* extracted array at tt: 3.28 pF of units and 36 fF of wiring, sampler and comparator
CTOPP  INP   VSS 3.32p
CTOPN  INN   VSS 3.32p
XDUT   INP INN CCLK OUTP OUTN VDDA VSS sar_comparator
XNORP  QN OUTP Q  VDDD VSS sg13g2_nor2_1
XNORN  Q  OUTN QN VDDD VSS sg13g2_nor2_1
.ends timing_case

XTL  TINPL TINNL CCLKL OUTPL OUTNL VDDA VDDD 0 timing_case
XTH  TINPH TINNH CCLKH OUTPH OUTNH VDDA VDDD 0 timing_case
.ic v(TINPL)={cm_low+overdrive/2}  v(TINNL)={cm_low-overdrive/2}
.ic v(TINPH)={cm_high+overdrive/2} v(TINNH)={cm_high-overdrive/2}

* ------------------------------------------------------------------------------
* noise: whole comparator with CCLK high and DP and DN held by inductors
* ------------------------------------------------------------------------------
* The inductors hold DP and DN at DC and are open at the frequencies that
* count. Output noise and gain see the same drain impedance, so the
* input-referred noise does not depend on the inductor value. The hold voltage
* of 0.75 VDDA is the middle of the drop that the window covers. The inductors
* reach the inner nets of the comparator by name (xdut.dp), so the same deck
* holds the schematic and the extraction. The latch sees DP and DN only at the
* gates of its reset devices and adds no noise to them.
.subckt noise_case INP OUTP OUTN VDDA VSS params: cm=0.5
VIN    INSRC VSS dc {cm} ac 1
RIN    INSRC INP 100
VREFN  RNSRC VSS dc {cm}
RINN   RNSRC INN 100
VCLK   CKSRC VSS dc {vdd}
RCLK   CKSRC CCLK 50
VHOLD  HOLD  VSS dc {hold}
LHP    HOLD  xdut.dp  1m
LHN    HOLD  xdut.dn  1m
XDUT   INP INN CCLK OUTP OUTN VDDA VSS sar_comparator
.ends noise_case

XNL  NINPL NOUTPL NOUTNL VDDA 0 noise_case cm={cm_low}
XNH  NINPH NOUTPH NOUTNH VDDA 0 noise_case cm={cm_high}

.control
set num_threads=1
save half cclkl cclkh xtl.xdut.dp xtl.xdut.dn xth.xdut.dp xth.xdut.dn

* integration window from the transient
* The window runs from CCLK rising through VDDA/2 to the mean of DP and DN
* falling through VDDA/2, which is where the latch starts to regenerate.
tran 10p 12n
let half = v(half)[0]
let meanl = (v(xtl.xdut.dp) + v(xtl.xdut.dn))/2
let meanh = (v(xth.xdut.dp) + v(xth.xdut.dn))/2
let tintl = -1
let tinth = -1
meas tran tintl trig v(cclkl) val=$&half rise=1 targ meanl val=$&half fall=1
meas tran tinth trig v(cclkh) val=$&half rise=1 targ meanh val=$&half fall=1
let fmaxl = 1/(2*tintl)
let fmaxh = 1/(2*tinth)

* input-referred noise up to the window's noise bandwidth, 1/(2 T_int)
* Noise below 30 kHz moves slower than a 64-sample record and is counted as
* offset, not noise.
save all
noise v(xnl.xdut.dp,xnl.xdut.dn) v.xnl.vin dec 20 30k $&fmaxl
setplot tran1
let sigmal = noise2.inoise_total
noise v(xnh.xdut.dp,xnh.xdut.dn) v.xnh.vin dec 20 30k $&fmaxh
setplot tran1
let sigmah = noise4.inoise_total

let sigma = sigmal
let tint = tintl
if sigmah > sigmal
  let sigma = sigmah
  let tint = tinth
end
if tintl > 0 and tinth > 0 and sigma > 0 and sigma < 1
  let noise_uv = 1e6*sigma
  let tint_ns = 1e9*tint
  echo "comparator_noise: .noise estimate of the first stage over its integration window"
  echo "noise_uv = $&noise_uv"
  echo "tint_ns = $&tint_ns"
else
  echo "comparator_noise: no integration window or no noise figure"
end
.endc

.end

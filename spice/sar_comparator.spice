* ------------------------------------------------------------------------------
* sar_comparator.spice  double-tail dynamic comparator
* ------------------------------------------------------------------------------
* Sizes come from the tables in tables/ (gmid_*.csv at VDS = VDD/2, W = 1 um)
* and from the comparator and comparator_noise benches.

* ------------------------------------------------------------------------------
* first stage
* ------------------------------------------------------------------------------
.subckt sar_comparator_stage1 INP INN CCLK DP DN VDDA VSS
* tail
XMT   TAIL CCLK VSS  VSS  sg13_lv_nmos w=0.5u l=1u    ng=1  $ long tail limits 2*ID to 20 to 30 uA at tt, so the pair sits at gm/ID 14 to 18

* input pair
XMIP  DP   INP  TAIL VSS  sg13_lv_nmos w=4u   l=0.3u  ng=4  $ Vth 0.42 V at ss_cold, 0.53 V at L 0.13. 3.5 uA/um gives gm/ID 16 at tt
XMIN  DN   INN  TAIL VSS  sg13_lv_nmos w=4u   l=0.3u  ng=4  $ gate load 6 fF while integrating and 4 fF in reset, wire included

* dummy fingers at the ends of the rows, off
XMDP  DP   VSS  VSS  VSS  sg13_lv_nmos w=2u   l=0.3u  ng=2  $ shares diffusion with the outer XMIP fingers
XMDN  DN   VSS  VSS  VSS  sg13_lv_nmos w=2u   l=0.3u  ng=2

* precharge
XMPP  DP   CCLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1  $ 7.5 kOhm at ss_cold, tau 0.2 ns on DP, little drain load
XMPN  DN   CCLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1  $ same

* integrating capacitors
* The MIM capacitors set the noise, which goes as 1/sqrt(gm/ID * C * dV) with
* dV the drop on DP before the latch takes over. 3.5 um squares give 0.28 mV
* rms at 85 C for 0.21 pJ a decision at ff_hot.
XCP   DP   VSS  cap_cmim w=3.5u l=3.5u                       $ 19 fF, about 28 fF on DP with devices and wire
XCN   DN   VSS  cap_cmim w=3.5u l=3.5u                       $ same on DN

.ends sar_comparator_stage1

* ------------------------------------------------------------------------------
* latch
* ------------------------------------------------------------------------------
.subckt sar_comparator_latch DP DN CLKB OUTP OUTN VDDA VSS
* tail
* Keep the tail weak. Until DP and DN fall, the reset devices fight the latch
* and the tail current flows straight to VSS. A 1 um tail at L 0.13 added
* 100 fJ a decision at tt and 170 fJ at ff_hot.
XMT   TAIL CLKB VDDA VDDA sg13_lv_pmos w=0.3u l=1u    ng=1  $ 7 to 12 uA, still slews LP or LN at about 1 V/ns

* cross-coupled pair
XMLPP LP   LN   TAIL VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1  $ shortest L, least load on LP and LN
XMLPN LP   LN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as wide as the reset devices
XMLNP LN   LP   TAIL VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMLNN LN   LP   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset and input devices
XMRP  LP   DP   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ hold LP low until DP nears Vth, sets where integration ends
XMRN  LN   DN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* output buffers
* Buffer both latch nodes, because the SR latch loads them by an amount that
* depends on its stored state. With that load on LP and LN and a low first-stage
* gain, 1 mV decisions followed the previous decision.
XMB1PN BP   LP  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMB1PP BP   LP  VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1 $ P/N 1.5 as in the kit inverters
XMB2PN OUTP BP  VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMB2PP OUTP BP  VDDA VDDA sg13_lv_pmos w=0.9u  l=0.13u ng=1 $ fan-out of 2 from the first inverter
XMB1NN BN   LN  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMB1NP BN   LN  VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMB2NN OUTN BN  VSS  VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMB2NP OUTN BN  VDDA VDDA sg13_lv_pmos w=0.9u  l=0.13u ng=1

.ends sar_comparator_latch

* ------------------------------------------------------------------------------
* comparator
* ------------------------------------------------------------------------------
.subckt sar_comparator INP INN CCLK OUTP OUTN VDDA VSS
XS1   INP INN CCLK DP DN VDDA VSS sar_comparator_stage1
XS2   DP DN CLKB OUTP OUTN VDDA VSS sar_comparator_latch

* latch clock
XMCN  CLKB CCLK VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ drives only the latch tail gate, about 3 fF
XMCP  CLKB CCLK VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1

.ends sar_comparator

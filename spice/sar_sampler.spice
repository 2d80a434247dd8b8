* ------------------------------------------------------------------------------
* sar_sampler.spice  bootstrapped differential sampling switches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* one bootstrapped side
* ------------------------------------------------------------------------------
* CBT and CBB are the plates of the boost capacitor, G is the switch gate and
* Z the gate of XMT, which joins CBT to G while tracking. Vth and cgg are from
* tables/gmid_nmos_*.csv at L = 0.13 um (Vth 0.53 V at ss_cold, cgg 1.8 fF/um).
* XMB is long so that CBB, and with it G, rises more slowly than TOP settles
* onto VIN when tracking starts. A fast XMB lifts G to VIN + VDDA while TOP
* still holds the last sample, and |VGD| of XMS reaches 1.44 V at tt.
.subckt sar_boot_side VIN TOP SMP SMPB SMPBC VDDA VSS
XMS  TOP  G     VIN  VSS  sg13_lv_nmos w=2u    l=0.13u ng=2 $ Ron 830 ohm at ss_cold, VIN 1 V; leakage sets the ff_hot droop
XC1  CBT  CBB   cap_cmim w=14u l=14u                         $ 296 fF; VGS 0.90 to 0.92 VDDA once drawn

* hold: CB to VDDA, G to VSS
XMCP CBT  G     VDDA CBT  sg13_lv_pmos w=0.5u  l=0.13u      $ recharges CB within a few ns of the 328 ns hold
XMCN CBB  SMPBC VSS  VSS  sg13_lv_nmos w=8u    l=0.13u ng=2 $ holds CBB within 15 mV of VSS while G charges; 4u let CBT pass VDDA
XMGP G    VDDA  NG   VSS  sg13_lv_nmos w=3u    l=0.13u      $ 3x XMGN keeps NG up as G falls, |VDS| under 1.58 V
XMGN NG   SMPB  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u      $ G falls in 0.07 to 0.11 ns, the sampling edge
XCB  SMPB VSS   cap_cmim w=1.15u l=1.15u                     $ 2 fF keeps the SMP edge kick on SMPB under VDDA
XMZP Z    SMP   VDDA VDDA sg13_lv_pmos w=0.5u  l=0.13u      $ beats XMZF at hold start; wider kicks Z above VDDA

* track: CB across gate and source
XMT  G    Z     CBT  CBT  sg13_lv_pmos w=0.5u  l=0.13u      $ charges G in about 0.1 ns; wider deepens the CBB dip
XMB  CBB  G     VIN  VSS  sg13_lv_nmos w=0.15u l=4u         $ CBB settles in about 12 ns, no faster than TOP
XMZK Z    SMP   CBB  VSS  sg13_lv_nmos w=0.5u  l=0.13u      $ pulls Z to CBB to start XMT
XMZF Z    G     CBB  VSS  sg13_lv_nmos w=0.15u l=0.13u      $ holds Z on CBB above VDDA - Vth; carries no current
XCZ  Z    VSS   cap_cmim w=1.4u l=1.4u                       $ 3 fF damps the SMP edge kick on Z
.ends sar_boot_side

* ------------------------------------------------------------------------------
* differential sampler
* ------------------------------------------------------------------------------
.subckt sar_sampler VINP VINN TOPP TOPN SMP VDDA VSS

* gate pull-down clock
XINVN SMPB  SMP VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u $ slow, so XMGN holds G until Z has fallen
XINVP SMPB  SMP VDDA VDDA sg13_lv_pmos w=1u   l=0.13u

* bottom-plate clock
* SMPBC rises with SMPB but falls about 0.5 ns later, so that G charges from
* CB while CBB is still held at VSS. Released at once, CBB is pulled 0.25 V
* below VSS and Z with it, which overstresses XMZK. At hold start CBB must
* fall with G, since either one running ahead puts more than VDDA on XMB or
* XMCP.
XICN  SMPBC SMP VSS  VSS  sg13_lv_nmos w=0.3u l=1u    $ weak, sets the slow fall
XICP  SMPBC SMP VDDA VDDA sg13_lv_pmos w=2u   l=0.13u $ CBB falls with G at every corner
XCD   SMPBC VSS cap_cmim w=4u l=4u                     $ 24 fF sets the delay and damps the SMP edge kick

XSP VINP TOPP SMP SMPB SMPBC VDDA VSS sar_boot_side
XSN VINN TOPN SMP SMPB SMPBC VDDA VSS sar_boot_side

* cross dummies, same size as XMS, cancel the hold feedthrough
XDP TOPP VSS VINN VSS sg13_lv_nmos w=2u l=0.13u ng=2
XDN TOPN VSS VINP VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends sar_sampler

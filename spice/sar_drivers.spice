* ------------------------------------------------------------------------------
* sar_drivers.spice  DAC bottom-plate drivers on VREF
* ------------------------------------------------------------------------------
* Sizes are set for tau <= 2 ns on the step-1 move at ss, 1.08 V, 85 C, where
* on-resistance is highest. The gm/ID tables give 152 uA/um (NMOS) and 80 uA/um
* (PMOS) at |VGS| = 1.0 V, L = 0.13 um, ss_cold, so about 3.3 and 6.7 kohm um
* over half the swing, and 85 C costs about 1.4 times that. Load per group is
* the group in series with the rest of the array, Cg (Ct - Cg) / Ct, plus
* wiring. PMOS are twice the NMOS width to match the two edges.

* ---- one inverter on VREF ----------------------------------------------------
.subckt sar_driver_cell IN OUT VREF VSS wn=1u wp=2u ng=1
XN OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XP OUT IN VREF VREF sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends sar_driver_cell

* ---- gain unit driver ------------------------------------------------------
* While SMPD is high the bottom plate follows its own input through a long-L
* transmission gate, so the input is sampled with the same gain as the DAC
* steps. SMPD falls after the sampler has opened, and the tristate inverter
* then drives the plate with MB.
.subckt sar_gain_driver IN VIN SMPD OUT VREF VDDA VSS
XINV SMPDB SMPD VDDA VSS sar_enable_inv
XTN  OUT SMPD  VIN VSS  sg13_lv_nmos w=0.5u l=1u    $ long L: lower Vt at mid-rail, ss_cold
XTP  OUT SMPDB VIN VDDA sg13_lv_pmos w=1u   l=1u    $ tracks 45 fF of units and their wiring
XPE  PMID SMPD VREF VREF sg13_lv_pmos w=1u  l=0.13u $ tristate enable, off while tracking
XPI  OUT  IN   PMID VREF sg13_lv_pmos w=1u  l=0.13u $ 7 units, stacked pair still near 1 ns
XNI  OUT  IN   NMID VSS sg13_lv_nmos w=0.5u l=0.13u
XNE  NMID SMPDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ enables only, minimum drive

* The stack nodes float while tracking, and at ff_hot the operating point
* failed on them until they were given a start.
.nodeset v(PMID)=1.0 v(NMID)=0
.ends sar_gain_driver

.subckt sar_enable_inv OUT IN VDDA VSS
XN OUT IN VSS VSS   sg13_lv_nmos w=0.3u l=0.13u $ loads of a few fF
XP OUT IN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
.ends sar_enable_inv

* ---- drivers ------------------------------------------------------------------
.subckt sar_drivers DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SMPD VINP VINN
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPG
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNG VREF VDDA VSS

* MA, MB, C8: 128 units, about 470 fF seen, 1.7 kohm gives tau near 1.1 ns and
* leaves margin for the drawn wiring
XDP9 DP9 BP9 VREF VSS sar_driver_cell wn=2u   wp=4u   ng=2
XDN9 DN9 BN9 VREF VSS sar_driver_cell wn=2u   wp=4u   ng=2
XDP8 DP8 BP8 VREF VSS sar_driver_cell wn=2u   wp=4u   ng=2
XDN8 DN8 BN8 VREF VSS sar_driver_cell wn=2u   wp=4u   ng=2
XDP7 DP7 BP7 VREF VSS sar_driver_cell wn=2u   wp=4u   ng=2
XDN7 DN7 BN7 VREF VSS sar_driver_cell wn=2u   wp=4u   ng=2

* C7: 64 units, 260 fF, 3.3 kohm
XDP6 DP6 BP6 VREF VSS sar_driver_cell wn=1u   wp=2u
XDN6 DN6 BN6 VREF VSS sar_driver_cell wn=1u   wp=2u

* C6 to C1: binary, down to the minimum sizes, tau below 1.2 ns throughout
XDP5 DP5 BP5 VREF VSS sar_driver_cell wn=0.5u wp=1u
XDN5 DN5 BN5 VREF VSS sar_driver_cell wn=0.5u wp=1u
XDP4 DP4 BP4 VREF VSS sar_driver_cell wn=0.3u wp=0.6u
XDN4 DN4 BN4 VREF VSS sar_driver_cell wn=0.3u wp=0.6u
XDP3 DP3 BP3 VREF VSS sar_driver_cell wn=0.3u wp=0.6u
XDN3 DN3 BN3 VREF VSS sar_driver_cell wn=0.3u wp=0.6u
XDP2 DP2 BP2 VREF VSS sar_driver_cell wn=0.3u wp=0.6u
XDN2 DN2 BN2 VREF VSS sar_driver_cell wn=0.3u wp=0.6u
XDP1 DP1 BP1 VREF VSS sar_driver_cell wn=0.3u wp=0.6u
XDN1 DN1 BN1 VREF VSS sar_driver_cell wn=0.3u wp=0.6u
XDP0 DP0 BP0 VREF VSS sar_driver_cell wn=0.3u wp=0.6u
XDN0 DN0 BN0 VREF VSS sar_driver_cell wn=0.3u wp=0.6u

* MG: gain units, follow MB
XDPG DP8 VINP SMPD BPG VREF VDDA VSS sar_gain_driver
XDNG DN8 VINN SMPD BNG VREF VDDA VSS sar_gain_driver

* input wiring from the logic
CWDP9 DP9 VSS 2f
CWDN9 DN9 VSS 2f
CWDP8 DP8 VSS 2f
CWDN8 DN8 VSS 2f
CWDP7 DP7 VSS 2f
CWDN7 DN7 VSS 2f
CWSMPD SMPD VSS 3f

.ends sar_drivers

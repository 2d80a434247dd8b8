varsar10 sampler: held samples of a near-Nyquist sine on the loaded DAC
* ------------------------------------------------------------------------------
* sampler.spice  sampler into the DAC, drivers and comparator
* ------------------------------------------------------------------------------
.include spice/sar_core.spice

* The converter decks' options, because with the drawn comparator the run
* stopped at ss_cold with "timestep too small" on VDDA as SMP rose.
.include bench/options.inc

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------
.param tframe = 500n
.param tcyc   = 31.25n
.param fin    = 968.75k
.param amp    = 0.472
.param tfirst = {15*tcyc}
.param tstop  = {tfirst + 5.5*tcyc + 64*tframe + 325n}

* supplies
VDDA  vdda_src  0 {vdd}
RDDA  vdda_src  vdda 1
VDDD  vddd_src  0 {vdd}
RDDD  vddd_src  vddd 1
VREF  vref_src  0 {vref}
RREF  vref_src  vref 10

* -0.5 dBFS differential sine, 31 cycles in 64 frames
VSIP  vinp_src  0 sin(0.5 {amp}  {fin})
VSIN  vinn_src  0 sin(0.5 {-amp} {fin})
RINP  vinp_src  vinp 100
RINN  vinn_src  vinn 100

* SMP: high from cycle 15 to the falling edge of cycle 4
VSMP  smp_src   0 pulse(0 {vdd} {tfirst} 100p 100p {5.5*tcyc - 100p} {tframe})
RSMP  smp_src   smp_pad 50
XBSD  smp       smp_pad vddd 0 sg13g2_buf_1

* comparator in reset, drivers in their tracking state (MA and C7 at VREF)
XTCK  cclk vddd 0 sg13g2_tielo
XTLO  lo   vddd 0 sg13g2_tielo
XTHI  hi   vddd 0 sg13g2_tiehi

* ------------------------------------------------------------------------------
* core
* ------------------------------------------------------------------------------
XCORE vinp vinn smp cclk lo hi hi lo hi hi hi hi hi hi
+ lo hi hi lo hi hi hi hi hi hi outp outn vref vdda 0 sar_core

* In reset both comparator tails float, and at ff_hot the operating point of
* the drawn comparator failed on them and fell back to a transient one. The
* hints name the extracted nets, so a run on the schematic ignores them.
.nodeset v(xcore.xcomp.xs1_tail)=0.1 v(xcore.xcomp.xs2_tail)=1.0
.nodeset v(xcore.xcomp.xs2_lp)=0 v(xcore.xcomp.xs2_ln)=0

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
* The deck prints no figure. scripts/sampler_post.py reads the held samples
* and the node waveforms it writes.
* A 1 ns step limit gives the same held samples, within 6 uV, as the
* 0.125 ns grid does, at a quarter of the CPU time.
.tran 0.125n {tstop} 0 1n

.control
set num_threads=1
set filetype=binary
* Each side's nodes are saved under their schematic names and under those
* of the extraction (xsp.g becomes xsp_g), because signoff renames probes
* only through instances in the deck itself and the sampler sits in
* sar_core. ngspice saves the ones that exist.
save v(xcore.topp) v(xcore.topn) v(vinp) v(vinn) v(xcore.smpa) v(vdda)
+ v(xcore.xsampler.smpb) v(xcore.xsampler.smpbc)
+ v(xcore.xsampler.xsp.g) v(xcore.xsampler.xsp.cbt) v(xcore.xsampler.xsp.cbb)
+ v(xcore.xsampler.xsp.z) v(xcore.xsampler.xsp.ng)
+ v(xcore.xsampler.xsn.g) v(xcore.xsampler.xsn.cbt) v(xcore.xsampler.xsn.cbb)
+ v(xcore.xsampler.xsn.z) v(xcore.xsampler.xsn.ng)
+ v(xcore.xsampler.xsp_g) v(xcore.xsampler.xsp_cbt) v(xcore.xsampler.xsp_cbb)
+ v(xcore.xsampler.xsp_z) v(xcore.xsampler.xsp_ng)
+ v(xcore.xsampler.xsn_g) v(xcore.xsampler.xsn_cbt) v(xcore.xsampler.xsn_cbb)
+ v(xcore.xsampler.xsn_z) v(xcore.xsampler.xsn_ng)
run
write sampler_nodes.raw

* held samples
* SMP falls at 640.625 ns in frame 0. Each sample is read 10 ns later, and
* again ten bit cycles after that, on a 0.125 ns grid.
linearize v(xcore.topp) v(xcore.topn)
let vtop = v(xcore.topp) - v(xcore.topn)
echo "frame held_uv late_uv" > sampler_held.txt
let frame = 0
while frame < 65
  let first = 5205 + 4000*frame
  let last  = first + 2500
  let held  = vtop[first]*1e6
  let late  = vtop[last]*1e6
  echo "$&frame $&held $&late" >> sampler_held.txt
  let frame = frame + 1
end
.endc

.end

varsar10 block runs: model parameters of sar_core
* ------------------------------------------------------------------------------
* block_runs.spice  group weights, input gain, offsets and top-plate load
* ------------------------------------------------------------------------------
* The script that runs this deck sets transient to 0 for the AC solve alone.
.param tcyc      = 31.25n
.param trel      = 40n
.param lp        = 0
.param transient = 1
.param vsample   = 0.9
.param search       = 32m
.param search_evals = 12
.csparam transient    = {transient}
.csparam tcyc         = {tcyc}
.csparam search       = {search}
.csparam search_evals = {search_evals}

.include spice/sar_core.spice

.include bench/options.inc
.include bench/pads.inc

* ---- phase times --------------------------------------------------------------
* comparator offset search while tracking, two sampled inputs near +-vsample
* held for ten cycles after the first move, then one sample of zero and the
* group steps
.param t_search = 40n
.param t_plus   = {t_search + search_evals*tcyc + tcyc}
.param t_minus  = {t_plus + 18*tcyc}
.param t_zero   = {t_minus + 18*tcyc}
.param t_track  = {5.5*tcyc}
.param t_first  = 7n
.param t_steps  = {t_zero + t_track + 20n}
.param t_move   = 15n
.param t_end    = {t_steps + 40*t_move + 5n}
.csparam t_search = {t_search}
.csparam t_plus  = {t_plus}
.csparam t_minus = {t_minus}
.csparam t_zero  = {t_zero}
.csparam t_track = {t_track}
.csparam t_first = {t_first}
.csparam t_steps = {t_steps}
.csparam t_move  = {t_move}
.csparam t_end   = {t_end}

* ---- input --------------------------------------------------------------------
* The common mode during the offset search, then the two DC inputs and zero.
* The search steps VSEARCHP and VSEARCHN between evaluations.
VINP vinp_pwl 0 pwl(0 0.5 {t_plus - tcyc} 0.5
+ {t_plus} {0.5 + vsample/2} {t_minus} {0.5 + vsample/2} {t_minus + 1n} {0.5 - vsample/2}
+ {t_zero} {0.5 - vsample/2} {t_zero + 1n} 0.5)
VINN vinn_pwl 0 pwl(0 0.5 {t_plus - tcyc} 0.5
+ {t_plus} {0.5 - vsample/2} {t_minus} {0.5 - vsample/2} {t_minus + 1n} {0.5 + vsample/2}
+ {t_zero} {0.5 + vsample/2} {t_zero + 1n} 0.5)
VSEARCHP vinp_src vinp_pwl dc 0
VSEARCHN vinn_src vinn_pwl dc 0

* ---- logic outputs ------------------------------------------------------------
* The sources take the place of the logic's bridges and feed the same kit
* cells, so the core sees the converter's edges.
VSMP  a_smp  0 pwl(0 0 5n 0 5.1n {vdd}
+ {t_plus + t_track} {vdd} {t_plus + t_track + 0.1n} 0
+ {t_minus} 0 {t_minus + 0.1n} {vdd}
+ {t_minus + t_track} {vdd} {t_minus + t_track + 0.1n} 0
+ {t_zero} 0 {t_zero + 0.1n} {vdd}
+ {t_zero + t_track} {vdd} {t_zero + t_track + 0.1n} 0)
VCCLK a_cclk 0 pulse(0 {vdd} {t_search} 100p 100p {tcyc/2 - 100p} {tcyc} {search_evals})

* Each held sample makes the first move of a conversion t_first after SMP
* falls (MA down on the higher side, MB and MG up on the other) and keeps it
* until the next sample. Then each group leaves its tracking state for t_move
* and returns, P before N, from MA down to C1. High on a driver input puts
* its bottom plate on VSS.
.param tstep = {2*t_move}
.param move_plus  = {t_plus + t_track + t_first}
.param move_minus = {t_minus + t_track + t_first}
VDP9 a_dp9 0 pwl(0 0 {move_plus} 0 {move_plus + 0.1n} {vdd} {t_minus} {vdd} {t_minus + 0.1n} 0
+ {t_steps + 0*tstep} 0 {t_steps + 0*tstep + 0.1n} {vdd} {t_steps + 0*tstep + t_move} {vdd}
+ {t_steps + 0*tstep + t_move + 0.1n} 0)
VDN9 a_dn9 0 pwl(0 0 {move_minus} 0 {move_minus + 0.1n} {vdd} {t_zero} {vdd} {t_zero + 0.1n} 0
+ {t_steps + 1*tstep} 0 {t_steps + 1*tstep + 0.1n} {vdd} {t_steps + 1*tstep + t_move} {vdd}
+ {t_steps + 1*tstep + t_move + 0.1n} 0)
VDP8 a_dp8 0 pwl(0 {vdd} {move_minus} {vdd} {move_minus + 0.1n} 0 {t_zero} 0 {t_zero + 0.1n} {vdd}
+ {t_steps + 2*tstep} {vdd} {t_steps + 2*tstep + 0.1n} 0 {t_steps + 2*tstep + t_move} 0
+ {t_steps + 2*tstep + t_move + 0.1n} {vdd})
VDN8 a_dn8 0 pwl(0 {vdd} {move_plus} {vdd} {move_plus + 0.1n} 0 {t_minus} 0 {t_minus + 0.1n} {vdd}
+ {t_steps + 3*tstep} {vdd} {t_steps + 3*tstep + 0.1n} 0 {t_steps + 3*tstep + t_move} 0
+ {t_steps + 3*tstep + t_move + 0.1n} {vdd})
VDP7 a_dp7 0 pulse({vdd} 0 {t_steps + 4*tstep} 100p 100p {t_move - 100p} 1)
VDN7 a_dn7 0 pulse({vdd} 0 {t_steps + 5*tstep} 100p 100p {t_move - 100p} 1)
VDP6 a_dp6 0 pulse(0 {vdd} {t_steps + 6*tstep} 100p 100p {t_move - 100p} 1)
VDN6 a_dn6 0 pulse(0 {vdd} {t_steps + 7*tstep} 100p 100p {t_move - 100p} 1)
VDP5 a_dp5 0 pulse({vdd} 0 {t_steps + 8*tstep} 100p 100p {t_move - 100p} 1)
VDN5 a_dn5 0 pulse({vdd} 0 {t_steps + 9*tstep} 100p 100p {t_move - 100p} 1)
VDP4 a_dp4 0 pulse({vdd} 0 {t_steps + 10*tstep} 100p 100p {t_move - 100p} 1)
VDN4 a_dn4 0 pulse({vdd} 0 {t_steps + 11*tstep} 100p 100p {t_move - 100p} 1)
VDP3 a_dp3 0 pulse({vdd} 0 {t_steps + 12*tstep} 100p 100p {t_move - 100p} 1)
VDN3 a_dn3 0 pulse({vdd} 0 {t_steps + 13*tstep} 100p 100p {t_move - 100p} 1)
VDP2 a_dp2 0 pulse({vdd} 0 {t_steps + 14*tstep} 100p 100p {t_move - 100p} 1)
VDN2 a_dn2 0 pulse({vdd} 0 {t_steps + 15*tstep} 100p 100p {t_move - 100p} 1)
VDP1 a_dp1 0 pulse({vdd} 0 {t_steps + 16*tstep} 100p 100p {t_move - 100p} 1)
VDN1 a_dn1 0 pulse({vdd} 0 {t_steps + 17*tstep} 100p 100p {t_move - 100p} 1)
VDP0 a_dp0 0 pulse({vdd} 0 {t_steps + 18*tstep} 100p 100p {t_move - 100p} 1)
VDN0 a_dn0 0 pulse({vdd} 0 {t_steps + 19*tstep} 100p 100p {t_move - 100p} 1)

* The cells and the core come in the converter's order, so a mismatch sample
* deals them the converter's draws.
.include bench/core_io.inc

* ---- AC probes ----------------------------------------------------------------
* One source at a time carries 1 A. On a bottom plate its transfer to the
* floating top plates is the group's share of the loaded top plate, and on a
* top plate its voltage gives the plate's capacitance.
IBP9 0 xcore.bp9 dc 0 ac 0
IBP8 0 xcore.bp8 dc 0 ac 0
IBPG 0 xcore.bpg dc 0 ac 0
IBP7 0 xcore.bp7 dc 0 ac 0
IBP6 0 xcore.bp6 dc 0 ac 0
IBP5 0 xcore.bp5 dc 0 ac 0
IBP4 0 xcore.bp4 dc 0 ac 0
IBP3 0 xcore.bp3 dc 0 ac 0
IBP2 0 xcore.bp2 dc 0 ac 0
IBP1 0 xcore.bp1 dc 0 ac 0
IBP0 0 xcore.bp0 dc 0 ac 0
IBN9 0 xcore.bn9 dc 0 ac 0
IBN8 0 xcore.bn8 dc 0 ac 0
IBNG 0 xcore.bng dc 0 ac 0
IBN7 0 xcore.bn7 dc 0 ac 0
IBN6 0 xcore.bn6 dc 0 ac 0
IBN5 0 xcore.bn5 dc 0 ac 0
IBN4 0 xcore.bn4 dc 0 ac 0
IBN3 0 xcore.bn3 dc 0 ac 0
IBN2 0 xcore.bn2 dc 0 ac 0
IBN1 0 xcore.bn1 dc 0 ac 0
IBN0 0 xcore.bn0 dc 0 ac 0
ITOPP 0 xcore.topp dc 0 ac 0
ITOPN 0 xcore.topn dc 0 ac 0

* The floating top plates would sit where rshunt and the leakage leave them,
* far below the common mode, and the MIM's voltage coefficient then moved the
* VREF groups by 1%. A 1 Gohm bias holds them at 0.5 V for the AC solve and is
* opened before the transient.
VBIAS tp_bias 0 0.5
RBIASP xcore.topp tp_bias 1g
RBIASN xcore.topn tp_bias 1g

.control
set num_threads=1

* ---- AC solve in the hold state -------------------------------------------------
* The reference's 10 ohm would carry each probe current into every group
* on VREF and shrink the weights of MA and C7 by 1.6%, which a settled step
* never sees, so it is shorted for the solve.
alter rref = 1e-6
op
let op_topp = v(xcore.topp)
let op_topn = v(xcore.topn)
echo "op top = $&op_topp $&op_topn"
foreach plate bp9 bp8 bpg bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bng bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 topp topn
  alter i$plate acmag = 1
  ac lin 1 100k 100k
  let plate_re = real(v(xcore.$plate))
  let plate_im = imag(v(xcore.$plate))
  let diff_re = real(v(xcore.topp) - v(xcore.topn))
  let diff_im = imag(v(xcore.topp) - v(xcore.topn))
  echo "ac $plate = $&plate_re $&plate_im $&diff_re $&diff_im"
  alter i$plate acmag = 0
  destroy
end

alter rref = 10

* ---- transient ---------------------------------------------------------------
* The comparator offset is found by bisection while the core tracks. The run
* stops 1 ns after each CCLK fall, takes the held decision and sets the next
* input, which settles for 14 ns through the sampler before the next rise.
if transient > 0
  alter rbiasp = 1e18
  alter rbiasn = 1e18
  save v(xcore.topp) v(xcore.topn) v(cclk) v(outp) v(outn) v(xcore.smpd) v(smp)
  let evaluation = 1
  while evaluation <= search_evals
    let read_at = t_search + (evaluation - 0.5)*tcyc + 1n
    stop when time = $&read_at
    let evaluation = evaluation + 1
  end
  tran 0.5n $&t_end 0 0.25n

  * the vectors of the search belong to the transient's plot
  let low = -search/2
  let high = search/2
  let trial = 0
  let evaluation = 1
  while evaluation <= search_evals
    let last = length(v(outp)) - 1
    if v(outp)[last] gt v(outn)[last]
      let high = trial
    else
      let low = trial
    end
    let trial = (low + high)/2
    if evaluation = search_evals
      let trial = 0
    end
    let half_trial = trial/2
    alter vsearchp dc = $&half_trial
    let half_trial = -trial/2
    alter vsearchn dc = $&half_trial
    resume
    let evaluation = evaluation + 1
  end
  let vd = v(xcore.topp) - v(xcore.topn)
  let half = vecmax(v(cclk)) / 2

  * comparator: input just before each CCLK rise, the decision held at the
  * fall, and the time from the rise to the latch output where it changed
  let evaluation = 1
  let before_search = t_search - 1n
  let outp_start = 0
  let outn_start = 0
  meas tran outp_start find v(outp) at=$&before_search
  meas tran outn_start find v(outn) at=$&before_search
  let held = outp_start gt outn_start
  while evaluation <= search_evals
    let rise = 0
    let fall = 0
    meas tran rise when v(cclk)=$&half rise=$&evaluation
    meas tran fall when v(cclk)=$&half fall=$&evaluation
    let before_rise = rise - 0.2n
    let input = 0
    let outp_fall = 0
    let outn_fall = 0
    meas tran input find vd at=$&before_rise
    meas tran outp_fall find v(outp) at=$&fall
    meas tran outn_fall find v(outn) at=$&fall
    let decision = outp_fall gt outn_fall
    let delay = 0
    if decision ne held
      let changed = 0
      meas tran changed when v(outp)=$&half cross=1 td=$&rise
      let delay = changed - rise
    end
    let held = decision
    echo "search $&evaluation = $&input $&decision $&delay"
    let evaluation = evaluation + 1
  end

  * held samples after SMPD has fallen, then after the first move and ten
  * cycles later, when the top plates sit near the common mode as they do
  * through a conversion
  foreach phase 1 2
    if $phase = 1
      let smp_fall = t_plus + t_track
      set sign = plus
    else
      let smp_fall = t_minus + t_track
      set sign = minus
    end
    let smpd_fall = 0
    let early = 0
    let moved = 0
    let late = 0
    meas tran smpd_fall when v(xcore.smpd)=$&half fall=1 td=$&smp_fall
    let read_early = smpd_fall + 5n
    let read_moved = smp_fall + t_first + tcyc
    let read_late = read_moved + 10*tcyc
    meas tran early find vd at=$&read_early
    meas tran moved find vd at=$&read_moved
    meas tran late find vd at=$&read_late
    let delay = smpd_fall - smp_fall
    echo "held $sign = $&early $&moved $&late $&delay"
  end

  let smp_fall = t_zero + t_track
  meas tran smpd_fall when v(xcore.smpd)=$&half fall=1 td=$&smp_fall
  let read_early = smpd_fall + 5n
  meas tran early find vd at=$&read_early
  let delay = smpd_fall - smp_fall
  echo "held zero = $&early $&delay"

  * group steps: differential top plate before and after both edges
  let step = 0
  while step < 20
    let move = t_steps + 2*step*t_move
    let back = move + t_move
    let before_move = move - 0.2n
    let after_move = move + t_move - 1n
    let after_back = back + t_move - 1n
    let b1 = 0
    let a1 = 0
    let a2 = 0
    meas tran b1 find vd at=$&before_move
    meas tran a1 find vd at=$&after_move
    meas tran a2 find vd at=$&after_back
    echo "step $&step = $&b1 $&a1 $&a2"
    let step = step + 1
  end
end
.endc
.end

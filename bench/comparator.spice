comparator decision time from the DAC top plates
* ------------------------------------------------------------------------------
* comparator.spice  comparator delay at 1 mV overdrive
* ------------------------------------------------------------------------------

* The gain units' release lowers the common mode of the first two decisions
* below 0.5 V by half their share of the top plate and by the switches' charge
* injection (0.493 V in the levels bench), so the low case sits at 0.47 V.
.param overdrive = 1m
.param cm_low    = 0.47
.param cm_high   = 0.625
.param period    = 31.25n

* ------------------------------------------------------------------------------
* common supplies
* ------------------------------------------------------------------------------
VHALF  HALF  0 {vdd/2}
VDDD   SUPD  0 {vdd}
RDDD   SUPD  VDDD 1

* ------------------------------------------------------------------------------
* cases 1 to 4: common mode low and high, INP above then below INN
* ------------------------------------------------------------------------------
.subckt comparator_case INP INN CCLK OUTP OUTN SUP VDDD VSS
RDDA   SUP   VDDA 1
VCLK   CKSRC VSS pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
RCLK   CKSRC CKIN 50
XBUF   CCLK  CKIN VDDA VSS sg13g2_buf_2

* top plates, left floating after the operating point
* extracted array at tt: 3.28 pF of units and 36 fF of wiring, sampler and comparator
CTOPP  INP   VSS 3.32p
CTOPN  INN   VSS 3.32p

XDUT   INP INN CCLK OUTP OUTN VDDA VSS sar_comparator

* SR latch of the logic as load
XNORP  QN OUTP Q  VDDD VSS sg13g2_nor2_1
XNORN  Q  OUTN QN VDDD VSS sg13g2_nor2_1
.ends comparator_case

VDDA1  SUPA1 0 {vdd}
VDDA2  SUPA2 0 {vdd}
VDDA3  SUPA3 0 {vdd}
VDDA4  SUPA4 0 {vdd}

X1 INP1 INN1 CCLK1 OUTP1 OUTN1 SUPA1 VDDD 0 comparator_case
X2 INP2 INN2 CCLK2 OUTP2 OUTN2 SUPA2 VDDD 0 comparator_case
X3 INP3 INN3 CCLK3 OUTP3 OUTN3 SUPA3 VDDD 0 comparator_case
X4 INP4 INN4 CCLK4 OUTP4 OUTN4 SUPA4 VDDD 0 comparator_case

.ic v(INP1)={cm_low+overdrive/2}  v(INN1)={cm_low-overdrive/2}
.ic v(INP2)={cm_low-overdrive/2}  v(INN2)={cm_low+overdrive/2}
.ic v(INP3)={cm_high+overdrive/2} v(INN3)={cm_high-overdrive/2}
.ic v(INP4)={cm_high-overdrive/2} v(INN4)={cm_high+overdrive/2}

* Each latch starts on the other decision, so the first evaluation times the
* whole path from the core's CCLK pin through the buffer, the comparator and
* the latch.
.ic v(x1.q)=0 v(x1.qn)={vdd} v(x3.q)=0 v(x3.qn)={vdd}
.ic v(x2.q)={vdd} v(x2.qn)=0 v(x4.q)={vdd} v(x4.qn)=0

.control
set num_threads=1
save half cclk1 cclk2 cclk3 cclk4 outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4
+ inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 vdda1#branch vdda2#branch vdda3#branch vdda4#branch x1.q x2.q x3.q x4.q
+ x1.ckin x2.ckin x3.ckin x4.ckin
tran 10p 96n

let half    = v(half)[0]
let vsup    = 2*half
let period  = 31.25n
let worst   = 0
let fastest = period
let path_worst = 0
let path_least = period
let energy  = 0
let kick    = 0
let bad     = 0
let lost    = 0

* three evaluations a case, each from a reset state
* A decision counts when the winner rises within the high phase of CCLK and the
* other output stays below VDDA/2 for the whole phase.
foreach case 1 2 3 4
  if $case = 1 or $case = 3
    set win = outp
    set lose = outn
  else
    set win = outn
    set lose = outp
  end
  if $case = 1
    set latched = x1.q
    set ckin = x1.ckin
  end
  if $case = 2
    set latched = x2.q
    set ckin = x2.ckin
  end
  if $case = 3
    set latched = x3.q
    set ckin = x3.ckin
  end
  if $case = 4
    set latched = x4.q
    set ckin = x4.ckin
  end
  * CCLK pin to the latch output
  let path = -1
  if $case = 1 or $case = 3
    meas tran path trig v($ckin) val=$&half rise=1 targ v($latched) val=$&half rise=1
  else
    meas tran path trig v($ckin) val=$&half rise=1 targ v($latched) val=$&half fall=1
  end
  if path <= 0 or path > period/2
    echo "comparator case $case: no latch change in the first evaluation"
    let bad = bad + 1
  else
    if path > path_worst
      let path_worst = path
    end
    if path < path_least
      let path_least = path
    end
  end

  let evaluation = 1
  while evaluation <= 3
    let edge = -1
    let delay = -1
    let peak = 2*vsup
    meas tran edge when v(cclk$case)=$&half rise=$&evaluation
    let stop = edge + period/2
    meas tran delay trig v(cclk$case) val=$&half rise=$&evaluation targ v($win$case) val=$&half rise=$&evaluation
    meas tran peak max v($lose$case) from=$&edge to=$&stop
    if delay <= 0 or delay > period/2 or peak > half
      echo "comparator case $case evaluation $&evaluation: wrong or missing decision"
      let bad = bad + 1
    else
      if delay > worst
        let worst = delay
      end
      if delay < fastest
        let fastest = delay
      end
    end

    * the SR latch must still hold the decision when the logic reads it
    let held = -1
    let late = edge + period - 0.5n
    meas tran held find v($latched) at=$&late
    if $case = 1 or $case = 3
      if held < half
        let lost = lost + 1
      end
    else
      if held > half
        let lost = lost + 1
      end
    end
    let evaluation = evaluation + 1
  end

  * supply charge over the second clock period
  let charge = 0
  let start = 2n + period - 1n
  let stop = start + period
  meas tran charge integ i(vdda$case) from=$&start to=$&stop
  let each = -charge*vsup
  if each > energy
    let energy = each
  end

  let difference = v(inp$case) - v(inn$case)
  let step = vecmax(abs(difference - difference[0]))
  if step > kick
    let kick = step
  end
end

if bad = 0
  let delay_ns = worst*1e9
  let fastest_ns = fastest*1e9
  let energy_fj = energy*1e15
  let kickback_uv = kick*1e6
  echo "delay_ns = $&delay_ns"
  echo "fastest_ns = $&fastest_ns"
  let path_ns = path_worst*1e9
  let path_fastest_ns = path_least*1e9
  echo "path_ns = $&path_ns"
  echo "path_fastest_ns = $&path_fastest_ns"
  echo "energy_fj = $&energy_fj"
  echo "kickback_uv = $&kickback_uv"
  echo "lost_decisions = $&lost"
else
  echo "comparator: $&bad decisions failed, no delay figure"
end
.endc

.end

comparator systematic offset by bisection from the DAC top plates
* ------------------------------------------------------------------------------
* comparator_offset.spice  input offset found by bisection
* ------------------------------------------------------------------------------

.param period  = 31.25n
.csparam cm_low  = 0.47
.csparam cm_high = 0.625

* ------------------------------------------------------------------------------
* common supplies
* ------------------------------------------------------------------------------
VHALF  HALF  0 {vdd/2}
VDDD   SUPD  0 {vdd}
RDDD   SUPD  VDDD 1

* ------------------------------------------------------------------------------
* cases 1 and 2: common mode low and high
* ------------------------------------------------------------------------------
* Each input is a DC source in series with 100 Ohm, which alter moves between
* evaluations.
.subckt offset_case INP INN CCLK OUTP OUTN SRCP SRCN SUP VDDD VSS
RDDA   SUP   VDDA 1
VCLK   CKSRC VSS pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
RCLK   CKSRC CKIN 50
XBUF   CCLK  CKIN VDDA VSS sg13g2_buf_2

* top plates
* extracted array at tt: 3.28 pF of units and 36 fF of wiring, sampler and comparator
RINP   SRCP  INP 100
RINN   SRCN  INN 100
CTOPP  INP   VSS 3.32p
CTOPN  INN   VSS 3.32p

XDUT   INP INN CCLK OUTP OUTN VDDA VSS sar_comparator

* SR latch of the logic as load
XNORP  QN OUTP Q  VDDD VSS sg13g2_nor2_1
XNORN  Q  OUTN QN VDDD VSS sg13g2_nor2_1
.ends offset_case

VDDA1  SUPA1 0 {vdd}
VDDA2  SUPA2 0 {vdd}
VINP1  SRCP1 0 dc 0.47
VINN1  SRCN1 0 dc 0.47
VINP2  SRCP2 0 dc 0.625
VINN2  SRCN2 0 dc 0.625

X1 INP1 INN1 CCLK1 OUTP1 OUTN1 SRCP1 SRCN1 SUPA1 VDDD 0 offset_case
X2 INP2 INN2 CCLK2 OUTP2 OUTN2 SRCP2 SRCN2 SUPA2 VDDD 0 offset_case

.control
set num_threads=1
save half cclk1 cclk2 outp1 outn1 outp2 outn2 inp1 inn1 inp2 inn2

* ---- bisection ---------------------------------------------------------------
* The first two evaluations check that the bracket holds the trip point, and
* twelve halvings take the bracket from 16 mV to under 4 uV.
let period = 31.25n
let first  = 2n
let count  = 14
let reach  = 8m

* Each evaluation stops 1 ns before CCLK falls, once the decision has settled,
* and the next input is applied there.
let evaluation = 0
while evaluation < count
  let late = first + evaluation*period + period/2 - 1n
  stop when time = $&late
  let evaluation = evaluation + 1
end

let low    = vector(2)
let high   = vector(2)
let trial  = vector(2)
let bad    = 0
let low[0]  = -reach
let low[1]  = -reach
let high[0] = reach
let high[1] = reach
let low_time  = vector(2)
let high_time = vector(2)
let common  = vector(2)
let common[0] = cm_low
let common[1] = cm_high

* evaluation 0 at the low end of the bracket
let trial[0] = low[0]
let trial[1] = low[1]
foreach case 1 2
  let index = $case - 1
  let plus  = common[index] + trial[index]/2
  let minus = common[index] - trial[index]/2
  alter vinp$case dc = $&plus
  alter vinn$case dc = $&minus
end

tran 10p 440n
let half = v(half)[0]

let evaluation = 0
while evaluation < count
  let last = length(time) - 1
  let edge = first + evaluation*period
  foreach case 1 2
    let index = $case - 1
    let up   = v(outp$case)[last]
    let down = v(outn$case)[last]
    if up > half and down < half
      let decision = 1
    else
      if down > half and up < half
        let decision = -1
      else
        let decision = 0
        echo "comparator_offset case $case evaluation $&evaluation: no decision"
        let bad = bad + 1
      end
    end

    * a positive decision puts the trip point below the trial input
    if evaluation = 0
      if decision >= 0
        echo "comparator_offset case $case: trip point below the bracket"
        let bad = bad + 1
      end
      let low_time[index] = edge
    end
    if evaluation = 1
      if decision <= 0
        echo "comparator_offset case $case: trip point above the bracket"
        let bad = bad + 1
      end
      let high_time[index] = edge
    end
    if evaluation > 1
      if decision > 0
        let high[index] = trial[index]
        let high_time[index] = edge
      else
        let low[index] = trial[index]
        let low_time[index] = edge
      end
    end

    if evaluation = 0
      let trial[index] = high[index]
    else
      let trial[index] = (low[index] + high[index])/2
    end
    let plus  = common[index] + trial[index]/2
    let minus = common[index] - trial[index]/2
    alter vinp$case dc = $&plus
    alter vinn$case dc = $&minus
  end
  resume
  let evaluation = evaluation + 1
end

* ---- trip point --------------------------------------------------------------
* The input is read 0.2 ns before each CCLK rise, because the kickback moves
* the top plates after it.
let worst = 0
foreach case 1 2
  let index = $case - 1
  let at_low  = low_time[index] - 0.2n
  let at_high = high_time[index] - 0.2n
  let difference = v(inp$case) - v(inn$case)
  let below = 1
  let above = -1
  meas tran below find difference at=$&at_low
  meas tran above find difference at=$&at_high
  let width = above - below
  if width <= 0 or width > 10u
    echo "comparator_offset case $case: bracket of $&width V left"
    let bad = bad + 1
  end
  let trip = (below + above)/2
  let trip_mv = 1e3*trip
  echo "comparator_offset case $case: trip point $&trip_mv mV"
  if abs(trip) > abs(worst)
    let worst = trip
  end
end

if bad = 0
  let offset_mv = 1e3*worst
  echo "offset_mv = $&offset_mv"
else
  echo "comparator_offset: $&bad checks failed, no offset figure"
end
.endc

.end

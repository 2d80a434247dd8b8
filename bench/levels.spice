varsar10 levels: sixteen DC levels across full scale
* ------------------------------------------------------------------------------
* levels.spice  whole converter, sixteen DC levels
* ------------------------------------------------------------------------------
.param tcyc = 31.25n
.param trel = 40n
.param lp   = 0
.include bench/converter.inc

* Levels run from -0.99 V to +0.99 V in sixteen even steps. Each one is set
* while the previous frame converts, so it has settled before tracking.
VINP vinp_src 0 pwl(
+ 0 0.5
+ 400n 0.5000 401n 0.0050
+ 900n 0.0050 901n 0.0710
+ 1400n 0.0710 1401n 0.1370
+ 1900n 0.1370 1901n 0.2030
+ 2400n 0.2030 2401n 0.2690
+ 2900n 0.2690 2901n 0.3350
+ 3400n 0.3350 3401n 0.4010
+ 3900n 0.4010 3901n 0.4670
+ 4400n 0.4670 4401n 0.5330
+ 4900n 0.5330 4901n 0.5990
+ 5400n 0.5990 5401n 0.6650
+ 5900n 0.6650 5901n 0.7310
+ 6400n 0.7310 6401n 0.7970
+ 6900n 0.7970 6901n 0.8630
+ 7400n 0.8630 7401n 0.9290
+ 7900n 0.9290 7901n 0.9950
+ )
VINN vinn_src 0 pwl(
+ 0 0.5
+ 400n 0.5000 401n 0.9950
+ 900n 0.9950 901n 0.9290
+ 1400n 0.9290 1401n 0.8630
+ 1900n 0.8630 1901n 0.7970
+ 2400n 0.7970 2401n 0.7310
+ 2900n 0.7310 2901n 0.6650
+ 3400n 0.6650 3401n 0.5990
+ 3900n 0.5990 3901n 0.5330
+ 4400n 0.5330 4401n 0.4670
+ 4900n 0.4670 4901n 0.4010
+ 5400n 0.4010 5401n 0.3350
+ 5900n 0.3350 5901n 0.2690
+ 6400n 0.2690 6401n 0.2030
+ 6900n 0.2030 6901n 0.1370
+ 7400n 0.1370 7401n 0.0710
+ 7900n 0.0710 7901n 0.0050
+ )

.control
set num_threads=1
save v(outp) v(cclk) v(xcore.topp) v(xcore.topn)
tran 0.5n 8.875u 0 0.25n
eprvcd dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd

* lowest comparator common mode at the start of an evaluation
let cm = (v(xcore.topp) + v(xcore.topn)) / 2
let half = vecmax(v(cclk)) / 2
let lowest = vecmax(cm)
let edge = 1
while edge <= 170
  let start = 0
  let level = lowest
  meas tran start when v(cclk)=$&half rise=$&edge
  meas tran level find cm at=$&start
  if level < lowest
    let lowest = level
  end
  let edge = edge + 1
end
echo "cm_low_v = $&lowest"
.endc
.end

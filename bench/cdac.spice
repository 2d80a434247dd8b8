varsar10 cdac: unit, group weights and top-plate load of the drawn array at hold
* ------------------------------------------------------------------------------
* cdac.spice  capacitances of sar_cdac from its port currents
* ------------------------------------------------------------------------------
* supplies and hold state: sampler open, comparator in reset
VDDA  vdda 0 {vdd}
VSMP  smp  0 0
VCCLK cclk 0 0
VINP  vinp 0 0.5
VINN  vinn 0 0.5

* top plates at the 0.5 V common mode, one driven at a time
VTP   tp 0 dc 0.5 ac 1
VTN   tn 0 dc 0.5 ac 0

* every bottom plate and VSS held by its own source, whose current is read
VBP9 bp9 0 0
VBP8 bp8 0 0
VBPG bpg 0 0
VBP7 bp7 0 0
VBP6 bp6 0 0
VBP5 bp5 0 0
VBP4 bp4 0 0
VBP3 bp3 0 0
VBP2 bp2 0 0
VBP1 bp1 0 0
VBP0 bp0 0 0
VBN9 bn9 0 0
VBN8 bn8 0 0
VBNG bng 0 0
VBN7 bn7 0 0
VBN6 bn6 0 0
VBN5 bn5 0 0
VBN4 bn4 0 0
VBN3 bn3 0 0
VBN2 bn2 0 0
VBN1 bn1 0 0
VBN0 bn0 0 0

XDAC tp tn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpg
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bng 0 sar_cdac
XSAMPLER vinp vinn tp tn smp vdda 0 sar_sampler
XCOMP tp tn cclk outp outn vdda 0 sar_comparator

.control
set num_threads=1

* units of each group, gain units as in scripts/gen_cdac.py
let gain = 7
let n9 = 128
let n8 = 128 - gain
let ng = gain
let n7 = 128
let n6 = 64
let n5 = 32
let n4 = 16
let n3 = 8
let n2 = 4
let n1 = 2
let n0 = 1

* ---- side P: TOPP driven ----------------------------------------------------
ac lin 1 1meg 1meg
let w = 2 * pi * 1meg
let c9 = imag(i(vbp9)) / w
let c8 = imag(i(vbp8)) / w
let cg = imag(i(vbpg)) / w
let c7 = imag(i(vbp7)) / w
let c6 = imag(i(vbp6)) / w
let c5 = imag(i(vbp5)) / w
let c4 = imag(i(vbp4)) / w
let c3 = imag(i(vbp3)) / w
let c2 = imag(i(vbp2)) / w
let c1 = imag(i(vbp1)) / w
let c0 = imag(i(vbp0)) / w
let total = -imag(i(vtp)) / w
let coupling = imag(i(vtn)) / w

* C0 returns to VSS, so it counts as one mean unit. The errors are made
* positive before compose, which reads a minus sign as a subtraction.
let switched = c9 + c8 + cg + c7 + c6 + c5 + c4 + c3 + c2 + c1 + c0
let unit = switched / 511
let units = unit * 512
let outside = total - units
let e9 = abs(c9 / unit - n9)
let e8 = abs(c8 / unit - n8)
let eg = abs(cg / unit - ng)
let e7 = abs(c7 / unit - n7)
let e6 = abs(c6 / unit - n6)
let e5 = abs(c5 / unit - n5)
let e4 = abs(c4 / unit - n4)
let e3 = abs(c3 / unit - n3)
let e2 = abs(c2 / unit - n2)
let e1 = abs(c1 / unit - n1)
let e0 = abs(c0 / unit - n0)
compose errors values $&e9 $&e8 $&eg $&e7 $&e6 $&e5 $&e4 $&e3 $&e2 $&e1 $&e0
let error = vecmax(errors)
let unit_ff = c0 * 1e15
let units_p_ff = units * 1e15
let outside_p_ff = outside * 1e15
let coupling_ff = coupling * 1e15
let error_p = error
echo "unit_ff = $&unit_ff"
echo "units_p_ff = $&units_p_ff"
echo "outside_p_ff = $&outside_p_ff"
echo "coupling_ff = $&coupling_ff"
set error_p = "$&error_p"
set outside_p = "$&outside_p_ff"
set coupling = "$&coupling_ff"

* ---- side N: TOPN driven ----------------------------------------------------
alter @vtp[acmag] = 0
alter @vtn[acmag] = 1
ac lin 1 1meg 1meg
let w = 2 * pi * 1meg
let c9 = imag(i(vbn9)) / w
let c8 = imag(i(vbn8)) / w
let cg = imag(i(vbng)) / w
let c7 = imag(i(vbn7)) / w
let c6 = imag(i(vbn6)) / w
let c5 = imag(i(vbn5)) / w
let c4 = imag(i(vbn4)) / w
let c3 = imag(i(vbn3)) / w
let c2 = imag(i(vbn2)) / w
let c1 = imag(i(vbn1)) / w
let c0 = imag(i(vbn0)) / w
let total = -imag(i(vtn)) / w
let switched = c9 + c8 + cg + c7 + c6 + c5 + c4 + c3 + c2 + c1 + c0
let unit = switched / 511
let units = unit * 512
let outside = total - units
let e9 = abs(c9 / unit - n9)
let e8 = abs(c8 / unit - n8)
let eg = abs(cg / unit - ng)
let e7 = abs(c7 / unit - n7)
let e6 = abs(c6 / unit - n6)
let e5 = abs(c5 / unit - n5)
let e4 = abs(c4 / unit - n4)
let e3 = abs(c3 / unit - n3)
let e2 = abs(c2 / unit - n2)
let e1 = abs(c1 / unit - n1)
let e0 = abs(c0 / unit - n0)
compose errors values $&e9 $&e8 $&eg $&e7 $&e6 $&e5 $&e4 $&e3 $&e2 $&e1 $&e0
let error_n = vecmax(errors)
let units_n_ff = units * 1e15
let outside_n_ff = outside * 1e15
echo "units_n_ff = $&units_n_ff"
echo "outside_n_ff = $&outside_n_ff"

* the larger side, with the coupling counted a second time for the
* differential load, as the design review's finding R3 counts it
let error_lsb = max($error_p, error_n)
let load_ff = max($outside_p, outside_n_ff) + $coupling
echo "weight_error_lsb = $&error_lsb"
echo "load_ff = $&load_ff"
.endc
.end

# varsar10

varsar10 is a 10-bit differential SAR ADC, delivered as hard IP on IHP SG13G2 for the auxiliary
measurement channel of a mobile transceiver. It converts at 2 MS/s, one conversion in sixteen cycles
of a 32 MHz clock, and drops to 200 kS/s when LP is high. Full scale is ±1.0 V differential around
0.5 V (1 LSB = 1.95 mV) with a 1.0 V reference, from a 1.08 to 1.32 V supply over -40 to 85 C.

## 1. Design

The input is sampled on the top plates of a binary cap_cmim DAC through two bootstrapped sg13_lv
NMOS switches with cross-coupled dummies. A double-tail comparator with an NMOS input pair resolves
one bit a cycle, and inverter drivers supplied from VREF move the bottom plates. The DAC follows an
improved switchback sequence that holds the comparator common mode between 0.5 and 0.625 V. A
synchronous SystemVerilog controller sequences the frame. An SR latch of two kit NOR2 cells inside
sar_core holds each decision from its evaluation to the next one, so OUTP and OUTN of the core are
held decisions that the logic may read late.

```
 VINP ──┬─ sar_sampler (bootstrap, cross dummies) ── TOPP ──┬── sar_comparator ── SR latch
 VINN ──┘                                            TOPN ──┘    (double tail)       │
                                                                                 OUTP/OUTN
         sar_cdac  2 x 512 units, bottom plates BP/BN<9:0>, MG                        │
         sar_drivers  20 inverters, 2 tristates on VREF ◄── DP/DN<9:0>                │
                                                   ▲                                  │
 CLK RST_N LP ─────────────────────────────► sar_logic ◄────────────────────────────────┘
                                                   └──► SMP, CCLK, DOUT<9:0>, DVALID
```

Seven units of the MB group on each side (MG) follow their own input on the bottom plate while
tracking and return to VSS once the sampler has opened. The sampled input then sees the same
attenuation by the top-plate load as every DAC step, so full scale stays at ±1.0 V instead of
Vref Cd/(Cd + Cp). Seven units (44.9 fF at tt) stand against the 47.5 fF that the drawn array, the
drawn sampler and the drawn comparator put on each top plate outside the units (topplate_load of
`signoff/cdac.toml`, section 4). MG leaves its input when SMPD falls, which SMP reaches through two
sg13g2_dlygate4sd3_1 cells, so that the sampler gates are off first.

The DAC unit is a cap_cmim of 1.95 um a side (6.4 fF on the drawn array at tt, section 4), sized so
that the kit's mismatch model gives 0.51% on one unit against the 0.6% matching of the
specification. The DAC array, the sampler and the comparator are each drawn by one script
(section 4), and every converter bench simulates their three extractions at every corner. The
drivers and sar_core, which joins the blocks, are still schematics with estimated wire loads.

The blocks are hand-written SPICE subcircuits. Each device carries the reason for its size, taken
from the gm/ID and delay tables in `tables/`, which `scripts/sizing_tables.py` generates from ngspice
sweeps of the PDK devices.

| Block          | File                       | Contents                                            | Layout                     |
|----------------|----------------------------|-----------------------------------------------------|----------------------------|
| sar_sampler    | spice/sar_sampler.spice    | bootstrapped switch per side, cross dummies         | scripts/draw_sampler.py    |
| sar_cdac       | spice/sar_cdac.spice       | 2 x 512 cap_cmim units of 1.95 um, generated        | scripts/draw_cdac.py       |
| sar_drivers    | spice/sar_drivers.spice    | 20 inverters on VREF, 2 tristate gain-unit drivers  | not drawn                  |
| sar_comparator | spice/sar_comparator.spice | double tail, NMOS inputs at L = 0.3 um              | scripts/draw_comparator.py |
| sar_core       | spice/sar_core.spice       | the four blocks, SR latch and clock buffers on VDDA | not drawn                  |
| sar_logic      | rtl/sar_logic.sv           | frame timing and switching sequence                 | OpenROAD flow (section 7)  |

## 2. Pins

The macro has the following pins.

| Pin        | Direction | Description                                               |
|------------|-----------|-----------------------------------------------------------|
| VDDA       | supply    | analog supply, 1.08 to 1.32 V                             |
| VDDD       | supply    | logic supply, same range, excluded from the power figures |
| VSS        | ground    | common ground                                             |
| VREF       | input     | 1.0 V reference, supplies the DAC drivers only            |
| VINP, VINN | input     | 0 to 1.0 V each around 0.5 V                              |
| CLK        | input     | 32 MHz clock                                              |
| RST_N      | input     | asynchronous reset, active low, released synchronously    |
| LP         | input     | 0 for 2 MS/s, 1 for 200 kS/s, taken at the frame boundary |
| DOUT<9:0>  | output    | offset binary, 512 just above zero differential input     |
| DVALID     | output    | high for one cycle when DOUT is updated, once every frame |

## 3. Frame timing

A frame starts at the rising CLK edge of cycle 15 and lasts 16 cycles (500 ns), or 160 cycles
(5 us) with LP high. The table gives the events of one frame.

| Event                     | Time                                   |
|---------------------------|----------------------------------------|
| SMP rises, drivers reset  | rising edge of cycle 15                |
| SMP falls (sampling)      | falling edge of cycle 4                |
| CCLK high (evaluation)    | first half of cycles 5 to 14           |
| decision taken            | falling edge of cycles 5 to 14         |
| DAC moves                 | falling edge of cycles 5 to 13         |
| DOUT updated, DVALID high | rising edge of cycle 15, for one cycle |

Tracking lasts 5.5 cycles (172 ns) at 2 MS/s and 149.5 cycles in LP mode. SMPD falls 0.35 ns or
more after both sampler gates are off (settling bench at every corner, sign-off run of section 5,
extracted sampler, comparator and DAC). LP passes two flip-flops and changes the frame length only
at a frame boundary. While RST_N is low, SMP and CCLK are low and the drivers hold their tracking
state. After release SMP rises at the third rising CLK edge, and the
first DVALID carries the code of a fully tracked sample.

## 4. Layout

The DAC array, the sampler and the comparator are drawn, each by one script into `build/gds/`, and
each has its own configuration of kind analog, which checks DRC and LVS, extracts the block and
runs its bench on the extraction. The DAC is drawn with gdstk alone. The sampler and the comparator
place each MOS device from the kit's PCell through the klayout module, one at a time; the sampler
draws its wiring with the klayout module and the comparator with gdstk. The table gives the blocks,
with the outline of each built GDS.

| Block          | Script                     | Configuration           | Outline          | Area      |
|----------------|----------------------------|-------------------------|------------------|-----------|
| sar_cdac       | scripts/draw_cdac.py       | signoff/cdac.toml       | 170.1 x 146.2 um | 24866 um² |
| sar_sampler    | scripts/draw_sampler.py    | signoff/sampler.toml    | 23.6 x 52.3 um   | 1232 um²  |
| sar_comparator | scripts/draw_comparator.py | signoff/comparator.toml | 21.0 x 10.0 um   | 210 um²   |

Each block is extracted once by Magic at typical, with capacitance only and no wire resistance, and
every corner simulates that one netlist. The kit's devices in it (the MIM units, the transistors and
their junctions) follow the corner, but the wiring does not. At ss_cold the units grow by 9% and
their wiring stays, so the seven gain units move against the load outside the units, most of
which is wiring, by about 0.1% of full scale. The settling bench measures full scale at every
corner on these extractions (section 8).

### 4.1 DAC array

The DAC array is drawn by `scripts/draw_cdac.py` with gdstk into `build/gds/sar_cdac.gds`. Side P
lies above side N and mirrors it about a channel, which carries the TOPP and TOPN lines on
TopMetal2 with a VSS line between them. Each side places its units on 43 x 12 positions about its
own centre in point-symmetric pairs, so every group's centroid is the centre of its side. C1 and C0
sit half a row pitch above and below the centre, and the other small groups and MG take the
nearest pairs. The outer row pair is shared among MA, MB, C8 and C7 in proportion to their size,
because units beside the dummy ring see less top plate than the others. The remaining pairs are
filled along the rows from the outer rows inwards in runs (MA, MB, C8, C7, C8, MB, MA), so that MA,
MB and C8 each have rows near the edge and near the centre and a row holds few groups. The four
corner positions and a ring around each side are dummy units with both plates on VSS. The group
table and the gain units come from `scripts/gen_cdac.py`, so layout and netlist share one default
(`--gain-units` draws another count).

Each unit is a 1.95 um MIM on its own Metal5 plate, contacted by Vmim as the kit's cmim PCell places
it. A TopMetal1 strap 1.9 um wide runs over each row of units, and a TopMetal2 spine over the third
last column joins the straps. The bottom plate goes down through a via stack in the left Metal5 rim
to one track for each group present in the row. The tracks of a row are spread evenly over the
band below the strap and alternate between Metal2 and Metal3. A track ends at the rightmost unit
it serves. The plate body reaches 1.8 um below the MIM and covers the tracks, because a track in
the gap between rows couples to the TopMetal1 straps and adds to its group's weight. In rows 4 to
7, which carry the most groups, the lowest track lies half below the plate body, in that gap, and
a tab in the left rim of the plate carries the stack down to it. That track carries MG or the
largest group of the row, whose weight the coupling changes least, and the smallest groups lie
farthest from the strap. The tracks end on Metal4 trunks left of each side, where the bottom-plate
ports are labelled. A substrate tap under
the channel ties the substrate to VSS.

The main dimensions are given in the following table.

| Item               | Value                                                |
|--------------------|------------------------------------------------------|
| cell               | 170 x 146 um                                         |
| unit pitch         | 3.40 x 4.75 um                                       |
| positions per side | 43 x 12, of which 4 corner dummies                   |
| dummy ring         | 118 units per side                                   |
| tracks under a row | 9 at most (rows beside the centre), 2 to 4 elsewhere |
| track pitch        | 0.52 um at least, Metal2 and Metal3 alternating      |
| trunk pitch        | 1.50 um on Metal4                                    |

The wiring capacitance of each bottom-plate net is the sum of its coupling capacitances in the
extracted array (`build/signoff/cdac/netlists/sar_cdac.spice`, written by `signoff run
signoff/cdac.toml` in `make signoff` at commit 790049e), given here for side P next to the group's
own units at tt (6.42 fF a unit). Side N is the same. Part of each figure is coupling to TOPP
around the units, which the units' weights include.

| Net | Group | Units at tt | Wiring | Of which to TOPP |
|-----|-------|-------------|--------|------------------|
| BP9 | MA    | 821 fF      | 248 fF | 48.5 fF          |
| BP8 | MB    | 776 fF      | 314 fF | 45.6 fF          |
| BPG | MG    | 45 fF       | 82 fF  | 2.76 fF          |
| BP7 | C8    | 821 fF      | 285 fF | 48.5 fF          |
| BP6 | C7    | 411 fF      | 167 fF | 24.2 fF          |
| BP5 | C6    | 205 fF      | 153 fF | 12.6 fF          |
| BP4 | C5    | 103 fF      | 105 fF | 6.29 fF          |
| BP3 | C4    | 51 fF       | 74 fF  | 3.16 fF          |
| BP2 | C3    | 26 fF       | 60 fF  | 1.59 fF          |
| BP1 | C2    | 13 fF       | 32 fF  | 0.79 fF          |
| BP0 | C1    | 6.4 fF      | 18 fF  | 0.40 fF          |

The coupling to TOPP is 0.377 to 0.379 fF a unit on MA, MB, C8 and C7 and 0.392 to 0.398 fF a unit
on MG and C6 to C1.

MG and the groups from C5 down keep more wiring than units, because their tracks and trunks must
reach from the centre of the side to its left edge.

The next table gives the figures of the same run on the extracted array, with the extracted
sampler (open) and the extracted comparator (in reset) attached at a 0.5 V common mode. The load
outside the units is that of side P. Side N carries 0.025 fF less.

| Corner  | C1 unit | Units per side | Outside load per side | TOPP to TOPN | Largest weight error |
|---------|---------|----------------|-----------------------|--------------|----------------------|
| tt      | 6.42 fF | 3275 fF        | 47.5 fF               | 0.52 fF      | 0.065 LSB            |
| ss_cold | 6.99 fF | 3566 fF        | 47.5 fF               | 0.51 fF      | 0.059 LSB            |
| ff_hot  | 5.85 fF | 2983 fF        | 47.1 fF               | 0.92 fF      | 0.071 LSB            |

The unit matching is 0.47% (sigma over mean of 100 mismatch samples at tt, limit 0.6%). The
extracted array holds no capacitance between TOPP and TOPN, so the coupling in the table comes from
the sampler, the comparator and their devices. The topplate_load row adds it once more to the
larger outside load, as the design review's finding R3 counts it, and gives at most 48.0 fF against
110 fF. The outside load rose from 37.4 fF with the schematics of the sampler and the comparator to
47.5 fF with their drawings, most of it the VSS shields between their two inputs (varsar10 design
failures, section 47).

The centroid row traces the built GDS as `scripts/plot_cdac.py` does (`scripts/trace_cdac.py`),
checks the units of each port against the extracted netlist, and prints the largest distance of a
group's centroid from the centre of its side over the groups of even count: 0 nm in that run, at
most 1 nm allowed. The planted fault `tests/faults/cdac_stack_swap.patch` swaps the via stacks of
one MA and one MB unit, which LVS does not see because it merges parallel units. In the same run
the row read 26.6 nm on the patched copy (MA's centroid) and failed it, as it must.

The first drawing ran eleven Metal2 tracks side by side under every row, and its bottom-plate nets
carried 750 to 1100 fF of wiring each on the large groups, as much as their units. On the
converter that raised the VREF power at 2 MS/s from 4.5 uW to 12.6 uW (power bench at tt). The
present drawing cuts that wiring to under a third (varsar10 design failures, section 24).

The figure below shows the units of the drawn array by group. It is drawn by
`scripts/plot_cdac.py`, which traces each unit's group from the GDS through its via stack, track and
labelled trunk.

![sar_cdac units by group](doc/cdac_layout.png)

### 4.2 Comparator

`scripts/draw_comparator.py` draws sar_comparator into `build/gds/sar_comparator.gds`, mirrored
about one horizontal axis. The input pair XMIP/XMIN forms one common-centroid group on the left:
two rows of six fingers each, a dummy finger at both ends of a row and the four pair fingers
between them, in ABBA order in one row and BAAB in the other, so that each input has two fingers
in each row. A substrate guard ring
surrounds the pair. DP and DN run between the rows on the axis side. The integrating MIMs XCP and
XCN, the precharge and reset devices and the latch sit to the right, DP's side above the axis and
DN's side below, with CCLK and both tails on the axis.

TOPP and TOPN reach the pair by equal wiring. The inner gates of each row meet on a poly bridge and
rise to a Metal4 line, the outer gates take a Metal2 line 1 um further out, and a VSS line and a
VSS plane on Metal3 lie between the two. Outside the ring five Metal2 risers (VSS, INP, VSS, INN,
VSS) join the lines of the two rows. The dummy fingers are off devices with gate and outer strip on
the ring, so that the extraction gives every drain its own junction area (varsar10 design
failures, sections 38 and 46). In the extraction INP and INN see 0.082 fF between them and
6.9 fF each to VSS.

![sar_comparator layout](doc/comparator_layout.png)

### 4.3 Sampler

`scripts/draw_sampler.py` draws sar_sampler into `build/gds/sar_sampler.gds`, its two bootstrapped
sides mirrored about the clock devices on the axis. Each side keeps its switch row beside the axis,
with the cross dummy next to the main switch that it mirrors, and its 296 fF boost capacitor XC1
beyond the row, so that the gate node G joins the switch gates along the row with little wiring,
because the boost falls as CB/(CB + C_G). TOPP and TOPN leave on the side that faces the DAC. Their
straps run on Metal4 with a VSS line between them, and TOPN crosses to its side on Metal2 under a
VSS plate on Metal3, which leaves 45 aF between the two plates in the extraction (varsar10 design
failures, section 45). A substrate ring ties the block to VSS.

![sar_sampler layout](doc/sampler_layout.png)

The figures of the two blocks' own configurations are given in section 5.

## 5. Results

Every figure in the table below comes from `signoff run signoff/varsar10.toml` inside `bash .ci/run`
on a fresh clone of commit b9a929f with an empty HOME, which ended SIGNOFF PASS. Every transistor
bench simulates the extractions of the DAC array, the sampler and the comparator of section 4 and
the schematic of the drivers, so the source column reads "extracted sampler, comparator and DAC,
schematic drivers" for the converter benches and "extracted comparator" for the comparator benches.
The model rows come from the model of section 6 with the parameters of block runs on the same
netlists at the same corner and sample. The worst corner is given where a row runs at several.

| Row                | Figure                                                  | Limit          | Result             | Worst corner      | Source                                                   |
|--------------------|---------------------------------------------------------|----------------|--------------------|-------------------|----------------------------------------------------------|
| sine_sndr          | SNDR, -0.5 dBFS at 968.75 kHz                           | >= 56 dB       | 59.98 dB           | tt                | extracted sampler, comparator and DAC, schematic drivers |
| levels_inl         | sixteen levels from best-fit line                       | <= 2 LSB       | 0.493 LSB          | ss_cold           | extracted sampler, comparator and DAC, schematic drivers |
| offset             | offset, ten mismatch samples                            | within ±20 mV  | -6.8 to 8.8 mV     | tt, sample 8      | extracted sampler, comparator and DAC, schematic drivers |
| power_2ms          | VDDA + VREF power at 2 MS/s                             | <= 40 uW       | 11.23 uW           | tt                | extracted sampler, comparator and DAC, schematic drivers |
| power_200k         | VDDA + VREF power at 200 kS/s                           | <= 6 uW        | 1.28 uW            | tt                | extracted sampler, comparator and DAC, schematic drivers |
| sampler_sfdr       | held-sample SFDR                                        | >= 70 dB       | 78.6 dB            | ss_cold           | extracted sampler, comparator and DAC, schematic drivers |
| comparator_delay   | decision at 1 mV overdrive                              | <= 12 ns       | 4.35 ns            | ss_cold           | extracted comparator                                     |
| comparator_noise   | input noise at 85 C (.noise estimate)                   | <= 450 uV rms  | 265 uV rms         | ff_hot temp=85    | extracted comparator                                     |
| model_sndr         | SNDR, -0.5 dBFS at 999.3 kHz                            | >= 56 dB       | 60.42 dB           | ff_hot            | model                                                    |
| model_dnl          | code density, twenty arrays a corner                    | <= 0.6 LSB     | 0.386 LSB          | ff_hot, sample 17 | model                                                    |
| model_agreement    | sixteen levels, model against codes                     | <= 1 LSB       | 1 LSB              | every corner      | model                                                    |
| settling_error     | step-1 residue 14 ns after the move                     | <= 0.25 LSB    | 1.6e-05 LSB        | ff_hot temp=85    | extracted sampler, comparator and DAC, schematic drivers |
| settling_fullscale | loaded full scale                                       | 0.99 to 1.01 V | 0.9975 to 1.0002 V | ff_hot, ss_cold   | extracted sampler, comparator and DAC, schematic drivers |
| smpd_margin        | gain-unit release after the sampler                     | >= 0.2 ns      | 0.353 ns           | ff_hot temp=-40   | extracted sampler, comparator and DAC, schematic drivers |
| sampler_droop      | droop over ten bit cycles                               | <= 0.25 LSB    | 0.112 LSB          | ff_hot            | extracted sampler, comparator and DAC, schematic drivers |
| sampler_stress     | \|VGS\|, \|VGD\| to VDDA or SMP peak, \|VDS\| to 1.65 V | >= 0 V         | 0.0156 V           | ff_hot            | extracted sampler, comparator and DAC, schematic drivers |
| decision_held      | decisions lost by the SR latch                          | 0              | 0                  | every corner      | extracted comparator                                     |
| model_inl          | code density, twenty arrays a corner                    | <= 1 LSB       | 0.303 LSB          | ff_hot, sample 13 | model                                                    |
| cosim_wrapper      | d_cosim wrapper errors                                  | 0              | 0                  | no corner         | logic                                                    |
| logic_bench        | failed checks of the logic bench                        | 0              | 0                  | no corner         | logic                                                    |
| logic_reset        | unknown outputs after reset                             | 0              | 0                  | no corner         | logic                                                    |
| flow_setup         | routed, slow and fast, 5% derate                        | >= 0 ns        | 0.502 ns           | slow              | routed logic                                             |
| flow_hold          | routed, slow and fast, 5% derate                        | >= 0 ns        | 0.126 ns           | fast              | routed logic                                             |
| flow_drc           | violations left by the router                           | 0              | 0                  | no corner         | routed logic                                             |

The stretch rows printed 11.23 uW against 25 uW and a model SNDR of 60.42 dB against 59 dB, both
met. All three planted faults of this configuration were caught in the same run. The comparator
latch fault gave a decision time of 14.70 ns at ss_cold, the swapped C6 and C5 plates of
`tests/faults/core_c6_c5_swapped.patch` gave a model SNDR of 31.21 to 31.27 dB at the three corners, and
the logic fault failed 2712 checks of the logic bench.

The drawn blocks have their own configurations, which ended SIGNOFF PASS in the same run with zero
DRC errors and an LVS match each. Their rows are given in the following table, all on the
extractions; the planted faults of the DAC and the comparator were caught.

| Configuration | Row               | Figure                                                  | Limit       | Result              | Worst corner |
|---------------|-------------------|---------------------------------------------------------|-------------|---------------------|--------------|
| cdac          | unit_matching     | sigma over mean of the C1 unit, 100 samples             | <= 0.6%     | 0.47%               | tt           |
| cdac          | topplate_load     | top-plate load outside the units                        | <= 110 fF   | 48.0 fF             | ff_hot       |
| cdac          | topplate_coupling | TOPP to TOPN                                            | <= 1 fF     | 0.92 fF             | ff_hot       |
| cdac          | weight_error      | largest systematic group weight error                   | <= 0.25 LSB | 0.071 LSB           | ff_hot       |
| cdac          | centroid_offset   | group centroid from its side's centre, built GDS        | <= 1 nm     | 0 nm                | no corner    |
| comparator    | comparator_delay  | decision at 1 mV overdrive                              | <= 12 ns    | 4.35 ns             | ss_cold      |
| comparator    | comparator_offset | trip point with no mismatch, 0.47 and 0.625 V           | ±0.2 mV     | -0.026 to -0.044 mV | ff_hot       |
| sampler       | sampler_sfdr      | held-sample SFDR into the extracted DAC                 | >= 70 dB    | 78.6 dB             | ss_cold      |
| sampler       | sampler_boost     | main switch's tracking VGS, share of VDDA               | >= 0.85     | 0.8965              | ff_hot       |
| sampler       | sampler_droop     | droop over ten bit cycles                               | <= 0.25 LSB | 0.112 LSB           | ff_hot       |
| sampler       | sampler_stress    | \|VGS\|, \|VGD\| to VDDA or SMP peak, \|VDS\| to 1.65 V | >= 0 V      | 0.0092 V            | ff_hot       |

The comparator's latch fault gave 14.68 ns at ss_cold in its own configuration, and the DAC's stack
swap a centroid distance of 26.6 nm. The sampler's stress margin is 9.2 mV at ff_hot in its own
configuration and 15.6 mV in the converter configuration, from the same deck. In its own
configuration signoff also extracts the kit cells of sar_core from their layouts, and the swing of
the extracted clock buffer on SMP sets a lower oxide ceiling there (1.3529 V against 1.3621 V),
while the worst gate pair stays near 1.345 V. The 1.65 V bound on |VDS| is the project's own limit,
above the kit's SOA value of 1.6 V and the 1.5 V maximum drain-source voltage that its lv MOS models
state. The drain-source voltage of the gate pull-down cascode XMGP passes 1.5 V at the sampling edge
(1.562 V at ff, 1.32 V, -40 C in `make crossings` at commit 5c96afc, extracted sampler).

The power at 2 MS/s splits into 4.354 uW from VDDA and 6.879 uW from VREF. The drivers were not
resized, because the step-1 residue stays four decades under its limit. The sixteen levels print
the lowest comparator common mode at the start of an evaluation (cm_low_v), 0.492 to 0.493 V in
this run.

The model and the transistors differed by one code on one to three levels at each corner: 884
against 883 at +0.726 V at tt, 681 against 680 at +0.33 V at ss_cold, and 274 against 275,
545 against 546 and 1019 against 1020 at -0.462 V, +0.066 V and +0.99 V at ff_hot, the
transistors' code first. The cause is the kickback of the CCLK edge, which the bottom plates turn
into a difference that follows the code (varsar10 design failures, section 40). The block runs of
that run gave the model parameters in the following table (model bench, the .noise estimate for
the comparator noise).

| Corner  | Input gain | Comparator offset | Comparator delay | Droop a cycle | Comparator noise | kT/C, both plates |
|---------|------------|-------------------|------------------|---------------|------------------|-------------------|
| tt      | 0.98625    | -0.020 mV         | 2.97 ns          | -4.8 ppm      | 227 uV rms       | 49.9 uV rms       |
| ss_cold | 0.98622    | -0.004 mV         | 3.41 ns          | -4.1 ppm      | 179 uV rms       | 42.2 uV rms       |
| ff_hot  | 0.98627    | -0.082 mV         | 2.47 ns          | -13.4 ppm     | 265 uV rms       | 57.1 uV rms       |

The input gain is that of the held top-plate difference, which the group weights share, so full
scale stays near 1.0 V. The figures below show the spectra of the 64 codes of the sine bench and of
the 8192 codes of the model bench at tt in that run, drawn by `scripts/plot_sine.py`.

![Spectrum of the sine bench at tt](doc/sine_spectrum.png)

![Spectrum of the model bench at tt](doc/model_spectrum.png)

`signoff/pending` keeps the CPU budget of a converter frame (section 9), which is no check of the
sign-off, and lists what is not built yet: the drivers and sar_core drawn, the macro with its LEF,
and the redundant DAC with foreground calibration. It also keeps one tool item: signoff maps a
probe of an inner net to its extracted name only for an instance written in the deck itself, so the
sampler and settling decks name the extracted nets.

## 6. Model

`rtl/sar_core_model.sv` is a real-number SystemVerilog model of sar_core (sampler, DAC, comparator
and SR latch), driven by the unchanged `rtl/sar_logic.sv`. At decision k the held top-plate
difference is

    vtop(k) = gain * vin + offset_v + ktc + sum of the moved group weights + leak(k)
    leak(k) = droop_per_cycle * (vtop(1) + ... + vtop(k - 1))

where vin is the differential input when SMP falls and ktc one Gaussian draw of the sampled kT/C of
both top plates. The held charge leaks in proportion to the top-plate difference, so the leak of
each period follows the difference held in it. At each CCLK rise the model sets OUTP, cmp_delay_ns
later, when vtop plus a Gaussian draw of the comparator noise exceeds the comparator offset, and
holds the decision until the next evaluation. Noise comes from a seeded generator that gives the same stream
in Verilator and Icarus. `make model` builds the bench top `bench/model/sar_model_bench.sv` with
Verilator. A run of 1.16 million frames took 6.6 s of CPU (a run by hand at commit db3ab3a).

The parameters come from block runs of sar_core at the corner and mismatch sample of the bench
(`scripts/blockruns.py`, deck `bench/block_runs.spice`). The deck places the converter's pad and
output cells and sar_core in the converter's order, so a sample deals it the converter's draws, and
it simulates the extracted array. The table gives what each run provides.

| Parameter              | Block run                                                                |
|------------------------|--------------------------------------------------------------------------|
| group weights          | each group stepped out of its tracking state and back, 15 ns a step     |
| gain, offset           | sampling runs at +0.9 V and -0.9 V with real SMP and SMPD edges, read 5 ns after SMPD falls |
| droop                  | the same samples after the first move of a conversion, over ten cycles, as a share of the held difference |
| comparator offset      | bisection over +-16 mV in twelve evaluations while tracking, each input read 0.2 ns before the CCLK rise |
| comparator delay       | CCLK rise to the latch output, at the change of decision nearest the offset |
| comparator noise       | `bench/comparator_noise.spice` (.noise estimate)                         |
| kT/C                   | top-plate capacitance from an AC solve in the hold state                 |
| weights of a DNL array | the same AC solve, a unit current into each bottom plate               |

The AC solve shorts the bench's 10 ohm reference resistor and biases the floating top plates to
0.5 V through 1 Gohm (varsar10 design failures, section 26). At tt its weights agreed with the group
steps to 1.75e-5 V (0.009 LSB) in block runs by hand at commit 45020b8, on the extracted array of
that commit and the schematics of the other blocks. The three model benches of `signoff/varsar10.toml` each run their
own block runs. `model` converts a -0.5 dBFS sine of 4093 cycles in 8192 samples (999.3 kHz) with
noise on. `model_dnl` runs a ramp to 1.03 times full scale in 1.16 million frames (1,100 hits a code
on average) with noise off, on twenty mismatch samples at every corner, and leaves out the two end
codes. Each sample also solves the nominal array at its corner (the kit's sections without
mismatch) and prints the largest difference of a group weight from it in LSB (weight_spread_lsb),
and fails when that is zero, because such a sample drew no mismatch. The DNL samples run with gain
1.0, no droop and no comparator offset, which the AC solve does not give. The droop's share of the
DNL is at most 0.0067 LSB (ff_hot), as the datasheet's section 6 works out. The `levels` bench converts the sixteen levels on the transistors and then on the model with
noise off, and prints the worst code difference. The measurement code is `scripts/modelcheck.py`.

## 7. Logic flow

`scripts/run_flow.py` runs the stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on sar_logic in
`build/flow/`, with the settings of `flow/config.mk` and the constraints of `flow/sar_logic.sdc`. The
flow repairs the slow and fast Liberty corners, and each corner is then timed in its own OpenROAD
session on the routed design with a 5% derate (early 0.95, late 1.05). The constraints are given in
the following table.

| Item                  | Constraint                                                              |
|-----------------------|-------------------------------------------------------------------------|
| CLK                   | 31.25 ns                                                                |
| CCLK                  | generated clock on the gate that makes it from CLK                      |
| OUTP, OUTN            | 2.11 to 4.61 ns after the CCLK rise, the path from the CCLK pin through the comparator and SR latch (comparator bench of `make signoff` at commit 790049e, ff_hot and ss_cold, extracted comparator) |
| DP, DN                | valid 14 ns before the next CLK rise, the DAC settling window           |
| RST_N, LP             | 6.25 ns after CLK                                                       |
| loads                 | input capacitance of the core's buffers and driver inverters, 10 fF on DOUT and DVALID |

The flow places sg13g2_buf_1 on every output, and the converter benches end the logic's outputs in
the same cells (`bench/core_io.inc`).

## 8. Corners, crossings and mismatch

Full scale is set by the seven gain units against the load outside the units, so it follows the
cap corner only where the wiring, junction and gate parts of that load do not (section 4). The
settling bench gives the loaded full scale in the following table (sign-off run of section 5,
extracted sampler, comparator and DAC, schematic drivers).

| Full scale       | Minimum           | Typical  | Maximum            |
|------------------|-------------------|----------|--------------------|
| loaded, -40/85 C | 0.9975 V (ff_hot) | 0.9990 V | 1.0002 V (ss_cold) |

The top level of the sixteen sits 10 mV inside full scale, so an offset can clip it. The lowest
comparator common mode at the start of an evaluation is 0.492 to 0.493 V in the levels bench in the
same run (cm_low_v), and the comparator bench tests 0.47 V.

The block benches also ran at five crossings of the supply, temperature and process ranges that the
locked corners leave out (`make crossings` at commit 5c96afc, extracted sampler, comparator and DAC,
schematic drivers). Every row was met there. `doc/crossings.rst` holds the figures, of which the
closest are a sampler stress margin of 13.7 mV (ff, 1.08 V, 85 C), an SFDR of 78.2 dB (ss with bcs
passives), a droop of 0.111 LSB (ff, 1.08 V, 85 C), a full scale of 0.9975 V at both crossings with
bcs capacitors and a decision time of 4.37 ns (ss, 1.08 V, 85 C). Slow and cold at high supply (ss,
1.32 V, -40 C) was not among the five crossings, and the sampler stress row fails there with an
input at 1.0 V, because XMGP's |VDS| passes 1.65 V at the sampling edge. That case is not mended,
and `signoff/pending` lists it.

The sixteen levels ran on ten fixed-seed mismatch samples at tt (`make levels-mismatch`, commit
45020b8), on the schematic sampler and comparator, six gain units and the extracted DAC. That run
waits for the drawn sar_core before it is made again. It took 38 min on three cores, too long for
CI, so its results are kept here. The table gives its figures.

| Figure                                       | Result                                                             |
|----------------------------------------------|--------------------------------------------------------------------|
| worst INL of the unclipped levels            | 0.632 LSB (sample 1)                                               |
| INL of every sample, clipped levels included | 0.459 to 1.463 LSB, all within 2 LSB                               |
| spread of one level's code over the samples  | 10 to 12 LSB, set by the offset                                    |
| clipped levels                               | 2: level 1 of sample 2 (code 0), level 16 of sample 10 (code 1023) |

The spread is the converter offset of each sample (about ±12 mV), which moves every level alike.
Sample 10 carries the largest offset, and its top level reaches code 1023.

## 9. Simulation time

One whole-converter frame takes 30.1 s of CPU at tt on one thread, against the 20 s that the
architecture budgets, so the budget is not met and `signoff/pending` lists it. A copy of the tt
levels deck of `make signoff` at commit 790049e, with the 10 pF on vdda that `bench/pads.inc` holds
from commit 5c96afc on, took 534.5 s of CPU for its 17.75 frames, timed by hand with
`/usr/bin/time` while `make crossings` ran on two other cores. The same deck without that
capacitance took 553.6 s (31.2 s a frame), and the decks on the schematic sampler and comparator
took 23.9 s a frame (varsar10 design failures, sections 34 and 49). With trtol put back to 7 the
copy took 19.3 s a frame with the same codes, but the sine and power decks stopped at that setting
in CI (section 51).

The whole `bash .ci/run` on a fresh clone of commit b9a929f with an empty HOME took 42.6 min
(2553 s) on eight cores and passed, over the 40 minutes that a CI run should take. `make test` runs the Python tests (59 s) beside the sign-off and the
three block configurations at a lower priority than the converter's, and the sine bench, which the
varsar10 configuration starts first, bound the run: its reset and 65 frames took 38.1 min of wall
time, 35 s a frame against the 30.1 s of CPU a frame of the levels deck timed by hand. The sine
deck's own CPU was not timed. The CI run at commit
7b6447a, which ran the tests before the sign-off and all four configurations at one priority, took
40.4 min, with 36 min for the sine bench. Only a shorter frame brings the run under 40 minutes. The table gives the wall time
of each bench in that run, from the first to the last file of its run folders, with every corner
and sample of a bench running at once where cores were free; the sharing makes each longer than in
a run alone.

| Bench            | Runs                             | Wall time |
|------------------|----------------------------------|-----------|
| sine             | tt                               | 38.1 min  |
| levels           | 3 corners, transistors and model | 14.9 min  |
| power_lp         | tt                               | 11.2 min  |
| comparator       | 3 corners                        | 8.9 min   |
| sampler          | 3 corners                        | 6.5 min   |
| model_dnl        | 60 (20 samples, 3 corners)       | 6.3 min   |
| offset           | 10 samples                       | 6.0 min   |
| power            | tt                               | 5.9 min   |
| model            | 3 corners                        | 3.1 min   |
| flow             | one                              | 1.3 min   |

The planted faults took 194 s after the rows, most of it the block runs of the model fault at
three corners. A model run itself is short, so the model benches are bound by their block runs. In
runs by hand at commit 45020b8 (tt, one thread, beside other runs) the transient block runs with
the noise deck took 81 s of CPU and the AC solve of a DNL sample 5.9 s, and at commit db3ab3a the
model took 0.05 s for 8192 frames and 6.6 s for 1.16 million.

The converter decks and the block runs include `bench/options.inc`, whose `.option` line comes after
the sign-off options in the deck that signoff writes and so replaces them. The decks keep the
sign-off reltol of 1e-4 and a 0.25 ns step limit, with 200 Newton iterations a time point
(`itl4=200`) and gmin of 1e-12, each of which carried a deck through a stop (varsar10 design
failures, sections 32 and 34). ngspice lowers trtol from 7 to 1 once a circuit holds XSPICE
devices, and `xtrtol` puts it back; the block runs hold none and run at 7. The table gives the
settings that were tried to cut the CPU of a frame. Each saving is from a five-frame copy of the
sine deck at tt on the schematic DAC (commit ecb13ba, 35.9 s a frame), and each stop is from a CI
or sine run on the drawn array.

| Setting                         | CPU a frame | Result on the drawn array                               |
|---------------------------------|-------------|---------------------------------------------------------|
| `set xtrtol=7`                  | 23.0 s      | sine and power decks stopped at 439.5 ns (1a74c1e)      |
| `reltol=1e-3`                   | 20.2 s      | sine deck stopped at 21.44 us (commit 064b43e)          |
| both                            | 11.1 s      | sine and power decks stopped at 3.564 us (db0ced0)      |
| `reltol=1e-3`, logic input band | not timed   | sine at 61.38 dB, then stopped at 3.439 us (d498d9c)    |

Every stop came with "timestep too small". The stops at reltol 1e-3 fell while a decision resolved
(varsar10 design failures, section 25); where the stops at trtol 7 fell in the frame was not
examined (section 51).

## 10. Use

The project needs the `signoff` command, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, KLayout, Magic, Netgen, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, and the
IHP SG13G2 PDK under `PDK_ROOT`, whose KLayout Python library draws the sampler's and the
comparator's devices. gdstk comes from the Python packages in `requirements.txt`. Only a `signoff
run` that ends with SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has open items, which
`signoff/pending` lists. The configurations are `signoff/varsar10.toml` (the converter),
`signoff/cdac.toml`, `signoff/sampler.toml` and `signoff/comparator.toml` (the drawn blocks).

Run the whole converter at typical and print its codes and SNDR:

```
make converter
```

Build everything from source, run the tests and run `signoff run` on every configuration, then
print `signoff/pending`:

```
make test
```

`make tables` regenerates the sizing tables, `make cdac` the DAC netlist and `make gds` the
layouts of the DAC, the sampler and the comparator. `make layout-plots` draws the three layout
pictures of this README and the datasheet from those layouts. `make model` builds the model bench, `make flow` runs the logic through the OpenROAD flow
and prints its slack and violations, and `make timing-plot` draws the frame timing figure of the
datasheet from a converter run. `make datasheet RUN="..."` fills the datasheet's tables from a
finished `signoff run`.

Run the block benches at the crossings of the supply, temperature and process ranges that the
locked corners leave out, and the sixteen levels at the two worst of them (about 17 minutes on two
cores, not in CI):

```
make crossings
```

Run the sixteen levels on ten fixed-seed mismatch samples at tt and print their INL, clipped levels
and code spread (about 35 minutes on three cores, not in CI):

```
make levels-mismatch
```

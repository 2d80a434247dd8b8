.. ----------------------------------------------------------------------------
.. datasheet.rst  varsar10 datasheet
.. ----------------------------------------------------------------------------

=====================================================
varsar10 10-bit 2 MS/s differential SAR ADC datasheet
=====================================================

1. Description
==============

varsar10 is a 10-bit differential successive-approximation ADC, delivered as
hard IP on IHP SG13G2. The input is sampled on the top plates of a binary
cap_cmim DAC through bootstrapped switches, and a double-tail comparator
resolves one bit a clock cycle. The DAC bottom plates are moved by inverter
drivers supplied from VREF, in an improved switchback sequence that keeps
the comparator common mode between 0.5 and 0.625 V. A synchronous
SystemVerilog controller sequences the conversion and delivers the code in
offset binary with a strobe.

The converter has the following features:

* 10 bits at 2 MS/s from a 32 MHz clock, sixteen cycles a conversion
* 200 kS/s low-power mode selected by the LP pin
* full scale of ±1.0 V differential around a 0.5 V common mode
  (1 LSB = 1.95 mV) with a 1.0 V reference
* bootstrapped sg13_lv NMOS sampling switches with cross-coupled dummies
* gain units that follow the input while tracking, so that full scale does
  not shrink with the top-plate parasitics
* supply of 1.08 to 1.32 V, temperature range of -40 to 85 C

2. Block diagram
================

The analog core (sar_core) contains the sampler, the DAC array, the drivers,
the comparator and an SR latch of two kit NOR2 cells. The latch holds each
decision from its evaluation to the next one, so the logic may read OUTP and
OUTN late. The controller (sar_logic) drives the core through kit buffers on
VDDD.

.. code-block:: text

    VINP ─┬─ sar_sampler ────────────── TOPP ─┬─ sar_comparator ─ SR latch
    VINN ─┘  (bootstrapped, dummies)    TOPN ─┘  (double tail)       │
                                                                OUTP, OUTN
             sar_cdac     2 x 512 units, bottom plates BP/BN<9:0>, BPG/BNG
             sar_drivers  on VREF ◄── DP/DN<9:0>, SMPD                │
                                        ▲                             │
    CLK RST_N LP ──────────────► sar_logic ◄──────────────────────────┘
                                        └──► SMP, CCLK, DOUT<9:0>, DVALID

Each side of the DAC holds 512 units in twelve groups. The most significant
step is split into two halves (MA and MB) that move one side down and the
other up. Seven units on each side (MG) follow their own input on the bottom
plate while tracking and return to VSS after the sampler has opened. The
sampled input then sees the same attenuation by the top-plate load as every
DAC step. MG is released by SMPD, which SMP reaches through two kit delay
cells, so that both sampler gates are off first.

3. Pins
=======

The macro has the pins listed in the following table.

==========  =========  ==========================================================
Pin         Direction  Description
==========  =========  ==========================================================
VDDA        supply     analog supply, 1.08 to 1.32 V
VDDD        supply     logic supply, same range, not included in the power figures
VSS         ground     common ground
VREF        input      1.0 V reference, supplies the DAC drivers only
VINP, VINN  input      0 to 1.0 V each around 0.5 V
CLK         input      32 MHz clock
RST_N       input      asynchronous reset, active low, released synchronously
LP          input      low for 2 MS/s, high for 200 kS/s, taken at a frame boundary
DOUT<9:0>   output     offset binary, 512 just above zero differential input
DVALID      output     high for one cycle when DOUT is updated, once every frame
==========  =========  ==========================================================

4. Frame timing
===============

A frame lasts 16 CLK cycles (500 ns), numbered 0 to 15, or 160 cycles (5 us)
with LP high. The events of a frame are listed in the following table.

==============================  ==============================================
Event                           CLK edge
==============================  ==============================================
SMP rises, drivers reset        rising edge of cycle 15 of the previous frame
SMP falls (sample taken)        falling edge of cycle 4
CCLK high (evaluation)          first half of cycles 5 to 14
decision read                   falling edge of cycles 5 to 14
DAC moves                       falling edge of cycles 5 to 13
DOUT updated, DVALID asserted   rising edge of cycle 15, for one cycle
==============================  ==============================================

Tracking lasts 5.5 cycles (172 ns) at 2 MS/s and 149.5 cycles in LP mode.
The DAC settles during the low half of each cycle, and the last decision
sets only DOUT<0>. DVALID is asserted in every frame, whatever the code, and
DOUT holds its value until the next DVALID.

The figure shows the second frame of a converter run at tt with a constant
+0.3 V differential input. It was drawn by ``scripts/plot_timing.py`` from
``make timing-plot`` at commit b9a929f, which runs ``bench/timing.spice`` for
one frame after reset and two more (extracted sampler, comparator and DAC,
schematic drivers; 103 s of wall time on one thread, from the first to the
last file of its run folder). The numbers above CLK mark the cycles.

.. figure:: frame_timing.png
   :alt: CLK, SMP, SMPD, CCLK, TOPP, TOPN, OUTP, DP9 and DVALID over one frame

   Frame timing at tt, ``make timing-plot`` at commit b9a929f.

5. Electrical characteristics
=============================

Every figure comes from the sign-off benches at the corners in the following
table, with VREF at 1.0 V.

=======  =======  ======  ======  =============
Corner   Process  VDD     Temp    res, cap, hbt
=======  =======  ======  ======  =============
tt       tt       1.20 V  27 C    typical
ss_cold  ss       1.08 V  -40 C   wcs
ff_hot   ff       1.32 V  85 C    bcs
=======  =======  ======  ======  =============

The minimum and maximum are taken over every corner, temperature and
mismatch sample that a row ran at, which the corners column names. The
typical value is the one at tt, or the mean of the tt values where a row ran
there at two temperatures or over mismatch samples. The source column names
the netlist. Where it reads "extracted sampler, comparator and DAC,
schematic drivers", those three blocks are simulated from their extracted
layouts and the drivers from their schematic, and "extracted comparator"
marks the comparator benches, which hold the comparator alone. The comparator noise is an estimate from a .noise analysis at the
comparator's integration point, because ngspice has no periodic noise
analysis. The figures of the following table are given at 2 MS/s.

.. begin table electrical

Generated by ``scripts/datasheet.py`` from the run
``bash .ci/run at commit b9a929f``, in which the varsar10 configuration ended
SIGNOFF PASS. A row that the run did not measure reads "not measured in this
run".

==============================  =======================================================  =========================================  =========  =========  =========  =========  ============  ========================================================
Parameter                       Conditions                                               Corners                                    Min        Typ        Max        Unit       Limit         Source
==============================  =======================================================  =========================================  =========  =========  =========  =========  ============  ========================================================
Offset, input-referred          zero input, untrimmed                                    tt, 10 samples                             -6.836     0.1952     8.789      mV         -20 to 20     extracted sampler, comparator and DAC, schematic drivers
Full scale, differential        loaded top plate against DAC steps                       tt, ss_cold, ff_hot, each at -40 and 85 C  0.9975     0.999      1          V          0.99 to 1.01  extracted sampler, comparator and DAC, schematic drivers
Sampler SFDR                    held samples, -0.5 dBFS near Nyquist                     tt, ss_cold, ff_hot                        78.58      95.34      115.6      dB         ≥ 70          extracted sampler, comparator and DAC, schematic drivers
Sampler droop                   ten bit cycles                                           tt, ss_cold, ff_hot                        0.0297     0.0307     0.1116     LSB        ≤ 0.25        extracted sampler, comparator and DAC, schematic drivers
Sampler stress margin           \|VGS\|, \|VGD\| to VDDA or SMP peak, \|VDS\| to 1.65 V  tt, ss_cold, ff_hot                        0.0156     0.019      0.019      V          ≥ 0           extracted sampler, comparator and DAC, schematic drivers
Comparator decision time        1 mV overdrive                                           ss_cold                                    4.351                 4.351      ns         ≤ 12          extracted comparator
Comparator noise                .noise estimate, input-referred                          tt, ss_cold, ff_hot, each at 85 C          240.9      258        265.3      uV rms     ≤ 450         extracted comparator
Decisions lost by the SR latch  both signs, two common modes                             tt, ss_cold, ff_hot                        0          0          0          decisions  ≤ 0           extracted comparator
DAC step-1 residue              14 ns after the move                                     tt, ss_cold, ff_hot, each at -40 and 85 C  1.792e-06  6.861e-06  1.587e-05  LSB        ≤ 0.25        extracted sampler, comparator and DAC, schematic drivers
Gain-unit release margin        SMPD after both sampler gates                            tt, ss_cold, ff_hot, each at -40 and 85 C  0.3528     0.5184     0.7802     ns         ≥ 0.2         extracted sampler, comparator and DAC, schematic drivers
==============================  =======================================================  =========================================  =========  =========  =========  =========  ============  ========================================================

.. end table electrical

The block benches also ran once at five crossings of the supply, temperature
and process ranges that these corners leave out, and met every row there.
That run was made with ``make crossings`` at commit 5c96afc on the
extracted sampler, comparator and DAC, and the sine, offset, power and model
benches did not run at the crossings (varsar10 corner crossings, sections 3
and 5).
Section 8.3 gives the case of the ranges, outside these crossings, where
the sampler stress row fails.

6. Transfer characteristics
===========================

The transistor rows of the following table come from the whole converter at
2 MS/s. The model rows belong to a real-number SystemVerilog model of
sar_core, which takes its group weights, input gain, offsets, droop,
comparator noise and kT/C from block runs of the transistors with the
extracted sampler, comparator and DAC at the same corner and mismatch
sample. The SNDR is taken with
noise on, from 8192 codes of a -0.5 dBFS tone at 999.3 kHz. DNL and INL come
from code density of a ramp past full scale with noise off, on twenty
mismatch arrays at every corner, with the two end codes left out. The
specification gives no INL limit for the model, and the project holds it to
1 LSB.

The DNL arrays run with gain 1.0, no droop and no comparator offset, so
the droop's share of the DNL is stated here. The held difference leaks
before each decision by the droop a cycle times the sum of the differences
held so far. That sum is largest, about 0.98 V, for the transition just
below mid-scale, whose residues halve from 0.49 V, and near zero for the
mid-scale transition beside it. With the droop of the block runs in
``bash .ci/run`` at commit b9a929f, -13.4 ppm a cycle at ff_hot and
-4.8 ppm at tt, the code between them narrows by
13.4e-6 x 0.98 V = 13.1 uV, or 0.0067 LSB at ff_hot and 0.0024 LSB at tt.
The model equations, worked in Python with that run's parameters with and
without the droop, gave the same largest change of a code width, 0.0067
and 0.0024 LSB, against the 0.6 LSB limit.

The model and the transistors differ by one code at one to three of the
sixteen levels at each corner. The kickback of the CCLK edge on the
floating top plates, which the bottom plates turn into a difference that
follows the code, shifts the comparator's threshold by about 0.1 mV
(0.05 LSB) at some codes, and the model holds the plates still through the
evaluation (varsar10 design failures, section 40).

.. begin table transfer

Generated by ``scripts/datasheet.py`` from the run
``bash .ci/run at commit b9a929f``, in which the varsar10 configuration ended
SIGNOFF PASS. A row that the run did not measure reads "not measured in this
run".

=========================  ======================================  ===============================  ======  =====  ======  ====  ===================  ========================================================
Parameter                  Conditions                              Corners                          Min     Typ    Max     Unit  Limit                Source
=========================  ======================================  ===============================  ======  =====  ======  ====  ===================  ========================================================
SNDR, transistors          -0.5 dBFS at 968.75 kHz, 64 codes       tt                                       59.98          dB    ≥ 56                 extracted sampler, comparator and DAC, schematic drivers
INL, transistors           sixteen DC levels, -0.99 to +0.99 V     tt, ss_cold, ff_hot              0.478   0.488  0.493   LSB   ≤ 2                  extracted sampler, comparator and DAC, schematic drivers
SNDR, model                -0.5 dBFS near Nyquist, noise estimate  tt, ss_cold, ff_hot              60.42   60.55  60.74   dB    ≥ 56 (stretch ≥ 59)  model
DNL, model                 code density, twenty mismatch arrays    tt, ss_cold, ff_hot, 20 samples  0.1478  0.246  0.3857  LSB   ≤ 0.6                model
INL, model                 code density, twenty mismatch arrays    tt, ss_cold, ff_hot, 20 samples  0.1123  0.218  0.3033  LSB   ≤ 1                  model
Model against transistors  noise off, sixteen levels               tt, ss_cold, ff_hot              1       1      1       LSB   ≤ 1                  model
=========================  ======================================  ===============================  ======  =====  ======  ====  ===================  ========================================================

.. end table transfer

The figure shows the spectrum of the 64 codes of the sine bench in
``bash .ci/run`` at commit b9a929f (extracted sampler, comparator and DAC,
schematic drivers), drawn by ``scripts/plot_sine.py``.

.. figure:: sine_spectrum.png
   :alt: spectrum of the sine bench codes at tt

   Spectrum of the sine bench at tt, 31 cycles in 64 codes.

The next figure shows the spectrum of the model bench at tt in the same
run, drawn by the same script from the model's 8192 codes.

.. figure:: model_spectrum.png
   :alt: spectrum of the model bench codes at tt

   Spectrum of the model bench at tt, 4093 cycles in 8192 codes.

7. Power
========

Power is the net average current of VDDA and of VREF times the pin voltage,
taken at tt over eight frames at 2 MS/s and over two frames in LP mode. The
logic supply VDDD is not included. The figures are given in the following
table.

.. begin table power

Generated by ``scripts/datasheet.py`` from the run
``bash .ci/run at commit b9a929f``, in which the varsar10 configuration ended
SIGNOFF PASS. A row that the run did not measure reads "not measured in this
run".

==================  =====  =====  =====  ====  ===================  ========================================================
Mode                VDDA   VREF   Total  Unit  Limit                Source
==================  =====  =====  =====  ====  ===================  ========================================================
2 MS/s              4.354  6.879  11.23  uW    ≤ 40 (stretch ≤ 25)  extracted sampler, comparator and DAC, schematic drivers
200 kS/s (LP high)  0.452  0.83   1.282  uW    ≤ 6                  extracted sampler, comparator and DAC, schematic drivers
==================  =====  =====  =====  ====  ===================  ========================================================

.. end table power

Both shares fall nearly in proportion to the conversion rate in LP mode,
because the core draws no bias current.

8. Layout
=========

The DAC array, the sampler and the comparator are drawn, each by one
script, and each has its own sign-off configuration of kind analog, which
checks DRC and LVS, extracts the block with Magic and runs the block's
bench on the extraction. Every converter figure of sections 5 to 7 is
simulated on those three extractions. The extraction is made once at
typical, with capacitance only, and serves every corner, so the wiring
does not follow the cap corner while the devices do. The drivers and the
core that joins the blocks are not drawn yet, so the outlines below are
those of the blocks alone and no macro outline is given.

8.1 DAC array
-------------

The DAC array is drawn by ``scripts/draw_cdac.py`` with gdstk. Side P lies
above side N and mirrors it about a channel that carries the TOPP and TOPN
lines with a VSS line between them. Each side places its 512 units of
1.95 um a side about its own centre, so that every group's centroid is the
centre of its side, inside a ring of grounded dummy units. Its outline and
rows are given in the following table, with the sampler (open) and the
comparator (in reset) attached from their extractions.

.. begin table array

Generated by ``scripts/datasheet.py`` from the run
``bash .ci/run at commit b9a929f``, in which the cdac configuration ended
SIGNOFF PASS. In that run the DRC check of sar_cdac passed (no violation), and
the DRC check of sar_comparator passed (no violation), and the DRC check of
sar_sampler passed (no violation), and the LVS check of sar_cdac passed (1024
devices and 25 ports match), and the LVS check of sar_comparator passed (26
devices and 7 ports match), and the LVS check of sar_sampler passed (33
devices and 7 ports match). A row that the run did not measure reads "not
measured in this run".

================================  =================================  =============================  =======  =============  =======  ====  ======  ============
Parameter                         Conditions                         Corners                        Min      Typ            Max      Unit  Limit   Source
================================  =================================  =============================  =======  =============  =======  ====  ======  ============
Outline                           drawn array                                                                170.1 x 146.2           um            drawn layout
Area                              drawn array                                                                24866                   um²           drawn layout
Unit matching                     sigma over mean of one unit        tt, sigma/mean of 100 samples           0.4695                  \%    ≤ 0.6   extracted
Top-plate load outside the units  larger side, plus TOPP to TOPN     tt, ss_cold, ff_hot            47.99    48.01          48.04    fF    ≤ 110   extracted
TOPP to TOPN coupling             sampler open, comparator in reset  tt, ss_cold, ff_hot            0.5083   0.5193         0.9208   fF    ≤ 1     extracted
Largest group weight error        no mismatch                        tt, ss_cold, ff_hot            0.05926  0.06453        0.07083  LSB   ≤ 0.25  extracted
================================  =================================  =============================  =======  =============  =======  ====  ======  ============

.. end table array

The figure shows the units of the drawn array by group, traced from the
built GDS through each unit's via stack, track and labelled trunk by
``scripts/plot_cdac.py``.

.. figure:: cdac_layout.png
   :alt: units of the sar_cdac array coloured by group

   Units of sar_cdac by group.

8.2 Comparator
--------------

The comparator is drawn by ``scripts/draw_comparator.py``, which places
each transistor from the kit's PCell and mirrors the block about one axis.
The input pair forms one common-centroid group of two rows, with its
fingers in ABBA order between dummy fingers, inside a substrate guard
ring. The integrating capacitors, the precharge and reset devices and the
latch of the DP side lie above the axis and those of the DN side below it,
with the clock and both tails on the axis. The systematic offset is the
trip point of the extraction with no mismatch, found by bisection at 0.47
and 0.625 V common mode, the larger of the two with its sign.

.. begin table comparator

Generated by ``scripts/datasheet.py`` from the run
``bash .ci/run at commit b9a929f``, in which the comparator configuration
ended SIGNOFF PASS. In that run the DRC check of sar_comparator passed (no
violation), and the LVS check of sar_comparator passed (26 devices and 7 ports
match). A row that the run did not measure reads "not measured in this run".

=================  ================  ===================  ======  ===========  ======  ====  ===========  ============
Parameter          Conditions        Corners              Min     Typ          Max     Unit  Limit        Source
=================  ================  ===================  ======  ===========  ======  ====  ===========  ============
Outline            drawn comparator                               21.0 x 10.0          um                 drawn layout
Area               drawn comparator                               210                  um²                drawn layout
Decision time      1 mV overdrive    ss_cold              4.348                4.348   ns    ≤ 12         extracted
Systematic offset  no mismatch       tt, ss_cold, ff_hot  -0.044  -0.038       -0.026  mV    -0.2 to 0.2  extracted
=================  ================  ===================  ======  ===========  ======  ====  ===========  ============

.. end table comparator

.. figure:: comparator_layout.png
   :alt: layout of sar_comparator

   sar_comparator, input pair on the left, latch on the right.

8.3 Sampler
-----------

The sampler is drawn by ``scripts/draw_sampler.py``, which places each
transistor from the kit's PCell and mirrors the two bootstrapped sides
about the clock devices. Each boost capacitor lies beyond its switch row,
whose gate node joins the switch and its cross dummy with little wiring,
and TOPP and TOPN leave on the side that faces the DAC. The sampler's rows
are measured into the extracted DAC, with the extracted comparator on the
top plates.

.. begin table sampler

Generated by ``scripts/datasheet.py`` from the run
``bash .ci/run at commit b9a929f``, in which the sampler configuration ended
SIGNOFF PASS. In that run the DRC check of sar_cdac passed (no violation), and
the DRC check of sar_comparator passed (no violation), and the DRC check of
sar_sampler passed (no violation), and the LVS check of sar_cdac passed (1024
devices and 25 ports match), and the LVS check of sar_comparator passed (26
devices and 7 ports match), and the LVS check of sar_sampler passed (33
devices and 7 ports match). A row that the run did not measure reads "not
measured in this run".

===============================  =======================================================  ===================  ======  ===========  ======  ====  ======  ============
Parameter                        Conditions                                               Corners              Min     Typ          Max     Unit  Limit   Source
===============================  =======================================================  ===================  ======  ===========  ======  ====  ======  ============
Outline                          drawn sampler                                                                         23.6 x 52.3          um            drawn layout
Area                             drawn sampler                                                                         1232                 um²           drawn layout
Held-sample SFDR                 -0.5 dBFS near Nyquist, into the DAC                     tt, ss_cold, ff_hot  78.59   94.87        117.7   dB    ≥ 70    extracted
Tracking VGS of the main switch  share of VDDA                                            tt, ss_cold, ff_hot  0.8965  0.9124       0.9225  VDDA  ≥ 0.85  extracted
Droop                            ten bit cycles                                           tt, ss_cold, ff_hot  0.0297  0.0307       0.1116  LSB   ≤ 0.25  extracted
Stress margin                    \|VGS\|, \|VGD\| to VDDA or SMP peak, \|VDS\| to 1.65 V  tt, ss_cold, ff_hot  0.0092  0.0124       0.0124  V     ≥ 0     extracted
===============================  =======================================================  ===================  ======  ===========  ======  ====  ======  ============

.. end table sampler

The stress margin's bound of 1.65 V on \|VDS\| is the project's own limit,
above the kit's SOA value of 1.6 V and the 1.5 V maximum drain-source
voltage that its lv MOS models state. The drain-source voltage of the gate
pull-down cascode XMGP peaks at the sampling edge and passes 1.5 V (1.562 V
at ff, 1.32 V, -40 C in ``make crossings`` at commit 5c96afc, extracted
sampler). It passes 1.6 V at ss_cold with an input at the top of its range,
and 1.65 V at ss, 1.32 V, -40 C, where the stress row fails.

.. figure:: sampler_layout.png
   :alt: layout of sar_sampler

   sar_sampler, boost capacitors at the top and bottom, clock devices on
   the axis.

9. Logic
========

The controller is checked by a self-checking bench around a model of the
core, by a reset test that fails on any unknown output and by a fixed
pattern through the d_cosim wrapper that the converter benches use. The
flow rows come from the controller routed by the kit's stock OpenROAD flow
(``make flow``), timed on the routed design at the slow and fast Liberty
corners, each in its own session, with a 5% derate. OUTP and OUTN are
bounded by the path from the CCLK pin through the comparator and the SR
latch, 2.11 ns at ff_hot and 4.61 ns at ss_cold in the comparator bench
(``make signoff`` at commit 790049e, extracted comparator). The
figures are given in the following table.

.. begin table logic

Generated by ``scripts/datasheet.py`` from the run
``bash .ci/run at commit b9a929f``, in which the varsar10 configuration ended
SIGNOFF PASS. A row that the run did not measure reads "not measured in this
run".

================================  ========================  =====================  ===  =====  ===  ==========  =====  ======
Parameter                         Conditions                Corners                Min  Typ    Max  Unit        Limit  Source
================================  ========================  =====================  ===  =====  ===  ==========  =====  ======
Failed checks of the logic bench  Verilator                 none                        0           checks      ≤ 0    logic
Unknown outputs after reset       Icarus                    none                        0           outputs     ≤ 0    logic
d_cosim wrapper errors            fixed pattern in ngspice  tt                          0           errors      ≤ 0    logic
Setup slack                       routed, 5% derate         slow and fast Liberty       0.502       ns          ≥ 0    logic
Hold slack                        routed, 5% derate         slow and fast Liberty       0.126       ns          ≥ 0    logic
Router violations                 routed                    none                        0           violations  ≤ 0    logic
================================  ========================  =====================  ===  =====  ===  ==========  =====  ======

.. end table logic

10. Application notes
=====================

10.1 Reference and input drive
------------------------------

The figures were simulated with a 1.0 V reference fed through 10 Ω, VDDA
fed through 1 Ω with 10 pF at the pin in the converter benches, inputs fed
through 100 Ω each and a clock fed through 50 Ω with 100 ps edges. A
higher source impedance was not simulated. VREF supplies only the DAC
drivers and draws its charge in steps
at the falling CLK edges of cycles 5 to 13 and at the SMP rise, so the
reference must recover within the low half of a cycle. The step-1 residue of
the electrical characteristics is measured with the 10 Ω source.

The input charges the top plates of the array (3.32 pF a side at tt, from
the AC solve of the model bench's block runs in ``bash .ci/run`` at commit
b9a929f) and the gain units while SMP is high. It must settle to a fraction of an LSB within
the tracking time of section 4. Each input must stay between 0 and 1.0 V
around a 0.5 V common mode.

10.2 Reset
----------

While RST_N is low, SMP and CCLK are low and the drivers hold their tracking
state, so that the bootstrap capacitors charge. RST_N is released
synchronously, and SMP rises at the third rising CLK edge after the release.
The first frame then tracks for the full 5.5 cycles, and its DVALID carries
the code of a fully tracked sample. Every converter bench discards that
first code, so its accuracy is not verified.

10.3 LP timing
--------------

LP passes two flip-flops and changes the frame length only at the rising
edge of cycle 15, never inside a conversion. In LP mode the conversion
itself keeps the timing of section 4, and the frame adds 144 cycles of
tracking. DOUT then holds each code for 5 us. The time from sampling to the
last decision is the same in both modes, so the droop does not depend on LP.

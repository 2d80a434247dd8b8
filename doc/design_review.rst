.. ----------------------------------------------------------------------------
.. design_review.rst  findings on the varsar10 plan and their cover
.. ----------------------------------------------------------------------------

=======================
varsar10 design review
=======================

1. Scope
========

The plan of the converter was read by reviewers who had no part in it and
received only the requirements and the plan. Each finding below is a concrete
failing case worked by hand. The plan was fixed before design work started,
and no requirement was eased. A second reading of the plan added findings C1
and C2, and building the logic found C3. A reading of the first version's
netlists, benches and a converter waveform added R11 to R13, and a reading of
the updated plan added R14 to R20, and a review of the built specification
added R21 to R29. "Covered by" names the bench or run that
exercises the fix, or says that the covering part is not built yet.

2. Findings
===========

The table lists every finding with its severity, the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With SMP high under reset the bootstrap capacitor never charges, so
       the first code after reset is off by up to 0.7 V and the sine record
       falls to about 17 dB SNDR.
     - serious
     - Under reset SMP and CCLK are low and the drivers hold the tracking
       state. The logic enters at cycle 15, so the first frame tracks for
       5.5 cycles. Every whole-converter bench discards its first frame and
       fails unless it finds exactly the expected number of codes.
     - sine, levels, offset and power benches (code count in
       ``scripts/codecheck.py``), logic reset tests in ``tests/logic``
   * - R2
     - The model had no top-plate gain, which moves the codes at the ends of
       the range by 3 to 4 LSB against the 1 LSB agreement row.
     - serious
     - Weights and gain are taken from group steps on the loaded top plate
       at each corner.
     - model and levels benches, whose block runs
       (``bench/block_runs.spice``) take the weights from group steps and
       the input gain from a sampling run at each corner; model_agreement
       row
   * - R3
     - At cap bcs the array is 2.14 pF, and 30 fF of strap coupling puts full
       scale below the -0.5 dBFS peak.
     - serious
     - Top-plate load outside the units is budgeted at 110 fF, and the array
       is drawn as two mirrored halves with a grounded line between the
       straps.
     - settling bench prints the loaded full scale (fullscale_v) at every
       corner on the drawn array; topplate_load and topplate_coupling rows
       of signoff/cdac.toml
   * - R4
     - Drivers sized at ss_cold leave 0.6 to 1.4 LSB at the second decision
       at ss, 1.08 V, 85 C.
     - serious
     - Drivers sized for tau at most 2 ns at ss, 1.08 V, 85 C, with a short
       settling bench at -40 C and 85 C at every corner.
     - settling bench, project row settling_error
   * - R5
     - CI does not close in 30 minutes with 21 s a frame.
     - serious
     - Every bench has a CPU budget and the first landing times one frame.
     - frame time in the README, CI wall time of each landing
   * - R6
     - In LP mode SMP fell on the edge that raises CCLK.
     - minor
     - One timing rule for both modes: SMP falls at the falling edge of
       cycle 4.
     - logic bench in ``tests/logic`` (both modes)
   * - R7
     - DVALID pulsed only when DOUT changed.
     - minor
     - DVALID pulses once every frame.
     - logic bench in ``tests/logic``, code count of every converter bench
   * - R8
     - A rule of 1.32 V across any two terminals cannot hold in a
       bootstrapped switch.
     - minor
     - \|VGS\| and \|VGD\| at most VDDA, VDS within 1.65 V, gate to bulk
       excluded under inversion.
     - sampler bench, stress_margin_v
   * - R9
     - The DAC energy left out the return of the top plates to 0.5 V.
     - minor
     - The count is 407 Cu Vref\ :sup:`2` a conversion.
     - power bench, VREF share printed
   * - R10
     - Cross dummies were held not to cancel hold leakage near the rails.
     - minor
     - None, the dummy shares the lower terminal of the opposite switch.
       Droop is measured.
     - sampler bench, droop_lsb at every corner
   * - C1
     - Top-plate load shrinks every DAC step but not the sampled input, so
       full scale is Vref Cd/(Cd + Cp), about 0.95 V at the budget, and
       inputs above it saturate.
     - serious
     - Ten units of MB per side (MG) track their own input on the bottom
       plate and return to VSS after the sampler opens. The sampled input
       then sees the same attenuation as the DAC steps when MG matches the
       load. The sixteen levels span -0.99 V to +0.99 V.
     - settling bench, project row settling_fullscale; levels bench
   * - C2
     - The decision is read on the edge that resets the comparator, so a
       clock tree later than the CCLK path reads 0 and 0.
     - serious
     - An SR latch of two kit NOR2 cells holds the decision from the
       evaluation to the next one.
     - comparator bench, project row decision_held; every converter bench;
       the flow bench bounds OUTP and OUTN by the comparator bench's path
       from the CCLK pin through the latch (flow/sar_logic.sdc)
   * - C3
     - The plan gives 150.5 cycles of tracking in LP mode, while its own
       rules (SMP up at cycle 15, down at the falling edge of cycle 4, 160
       cycles a frame) give 149.5.
     - minor
     - The logic follows the rules, and the README states 149.5 cycles.
     - logic bench in ``tests/logic`` (LP frames)
   * - R11
     - The SR latch of C2 sat in the converter benches, so an integrator
       taking sar_core and sar_logic got the C2 failure back.
     - serious
     - The two NOR2 cells moved into sar_core on VDDA, so OUTP and OUTN of
       the core are held decisions.
     - every converter bench (sine, levels, offset, power, power_lp),
       which uses sar_core as it is; decision_held row of the comparator
       bench, which keeps its own latch as the load
   * - R12
     - The sine bench's CPU time (26.4 s a frame) set CI at 30 minutes.
     - serious
     - Simulator settings that keep every code of the sixteen levels within
       one LSB and the sine SNDR within 0.5 dB; CPU a frame before and
       after in the README.
     - README, section 9. Not met: the faster settings stopped the sine
       and power decks near slow decisions (design failures, section 25),
       so the decks keep the sign-off settings and ``frame_cpu`` stands in
       ``signoff/pending``
   * - R13
     - The sampler's stress margin and droop were close to their limits,
       and the crossings that move them had not run.
     - minor
     - The block benches run at the crossings from ``make crossings``.
     - ``doc/crossings.rst``
   * - R14
     - The unit_matching row fails about one run in three at 1.70 um, since
       every netlist change deals new draws.
     - serious
     - Unit of 1.95 um (sigma 0.513% by the PDK model).
     - unit_matching row of ``signoff/cdac.toml`` on the extracted array
   * - R15
     - Six gain units against an extracted top-plate load of about 110 fF
       clip the +0.99 V level, and full scale moves with the cap corner.
     - serious
     - MG set on the extracted array to centre full scale over the corners.
       The drawn array's load with sampler and comparator is 38 fF a side,
       and six units put full scale between 0.9989 and 1.0011 V.
     - settling_fullscale rows on the extracted array at every corner;
       levels at every corner; ``make levels-mismatch`` reports clipped
       levels apart
   * - R16
     - More gain units lower the common mode of the first two decisions
       below the 0.5 V that the comparator bench tested.
     - minor
     - The comparator bench's low case sits at 0.47 V, below the lowest
       common mode that the levels bench prints (cm_low_v).
     - comparator bench at every corner; cm_low_v of the levels bench
   * - R17
     - CI cannot reach 30 minutes once extraction and the model are added.
     - serious
     - At most 20 s of CPU a frame, the sine bench first, both
       configurations at once.
     - README, section 9 (CI wall time and CPU a frame of the last run);
       the 20 s frame is not met
   * - R18
     - A held-sampler gain misses charge injection and the MG release, and
       the droop is not modelled, so the top levels can disagree by two
       codes.
     - serious
     - Gain and offset from a sampling run with real SMP and SMPD edges;
       droop modelled or budgeted; a row for the release margin.
     - smpd_margin row of the settling bench at every corner and both
       temperatures; the sampling run of the block runs, read 5 ns after
       SMPD falls and again ten cycles later, gives gain, offset and droop
       to the model; model_agreement row
   * - R19
     - A code-density run of the -0.5 dBFS tone starves the end codes and
       leaves 0.3 LSB of statistical error at 100 hits a code.
     - minor
     - Input past full scale, two end codes left out, 1,000 hits a code.
     - model_dnl bench (a ramp to 1.03 times full scale, end codes left
       out, 1,100 hits a code on average); ``tests/test_modelcheck.py``
   * - R20
     - A block-run deck and a converter deck can deal different draws to
       the same seed when they list the instances in another order.
     - minor
     - Block runs instantiate sar_core whole.
     - ``bench/block_runs.spice`` includes ``bench/pads.inc`` and
       ``bench/core_io.inc``, the converter's cells in the converter's
       order. At tt with mismatch seed 2 the block runs (by hand at commit
       45020b8, 40 mV ramp) gave a comparator offset of 9.12 mV, 4.7 LSB,
       and the offset bench of ``make signoff`` at that commit a code of
       507 at zero input (design failures, section 27)
   * - R21
     - The model agreement is met with no margin, 1 LSB at tt. The
       comparator offset was read 1 ns after the CCLK rise, inside the
       kickback, on 0.33 mV steps, and the comparator delay was a fixed
       3.0 ns.
     - serious
     - The block runs find the offset by bisection, each input read 0.2 ns
       before the CCLK rise, to 0.008 mV, and take the delay from the CCLK
       rise to the latch output nearest the offset. The droop is read after
       the first move and modelled on the held difference. The cause of
       the tt difference is recorded (design failures, section 35). With
       the comparator drawn the difference came back at 1 LSB, from a
       code-dependent kickback of the CCLK edge through the bottom
       plates, recorded with its figures (section 40).
     - model_agreement row at every corner; ``tests/test_blockruns.py``
       (bisection, delay and droop readings)
   * - R22
     - The twenty DNL arrays run with gain 1.0 and no droop, and nothing
       shows that a sample drew any mismatch.
     - serious
     - Each sample solves the nominal array at its corner as well, prints
       its largest group-weight difference from it and fails at zero. The
       droop's share of the DNL is stated in the datasheet.
     - model_dnl bench (weight_spread_lsb); datasheet, section 6
   * - R23
     - The common centroid is checked only on the placement table, so a
       swap of two via stacks passes DRC, LVS and every drawing test.
     - serious
     - The groups are traced from the built GDS and checked against the
       extracted netlist, and a row holds the largest centroid distance.
     - centroid_offset row of ``signoff/cdac.toml`` (at most 1 nm) with the
       fault ``tests/faults/cdac_stack_swap.patch``, which LVS does not see;
       ``tests/test_trace_cdac.py``
   * - R24
     - The comparator noise deck loads its inputs with 2.36 pF, not the
       3.3 pF of the drawn array.
     - minor
     - The deck takes the array's top-plate capacitance.
     - comparator_noise row
   * - R25
     - The sampler bench builds the core by hand and repeats its SMPD chain
       and latch.
     - minor
     - The bench instantiates sar_core.
     - sampler rows of ``signoff/varsar10.toml`` and ``signoff/sampler.toml``
   * - R26
     - The MSB groups see unequal row-end edges, which give the largest
       systematic weight error (MB, -0.064 LSB at tt).
     - minor
     - None needed at a quarter of the 0.25 LSB row.
     - weight_error row of ``signoff/cdac.toml``
   * - R27
     - One typical capacitance-only extraction serves every corner, and only
       the MIM devices follow the cap corner.
     - minor
     - Stated in the README, section 4.
     - settling_fullscale rows at every corner and both temperatures
   * - R28
     - Only the DAC is drawn, so no figure covers the sampler's gate wiring,
       the comparator's input pair or the drivers' VREF wiring.
     - serious
     - The sampler and the comparator are drawn, each with its own analog
       configuration, and every converter bench simulates their
       extractions. The drivers and sar_core are drawn next.
     - ``signoff/sampler.toml``, ``signoff/comparator.toml`` and every
       bench of ``signoff/varsar10.toml``; the drivers and sar_core are not
       drawn yet (``signoff/pending``)
   * - R29
     - XMGP passes 1.65 V, the project's bound above the kit's 1.5 V, at
       ss, 1.32 V, -40 C with a 1.0 V input, which no crossing ran.
     - serious
     - Listed, not mended. The documents name the references.
     - ``signoff/pending``

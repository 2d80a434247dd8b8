.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==========================
varsar10 design failures
==========================

Each entry records a circuit or bench that did not work when it was first
run, what was seen, the cause and the fix. Figures name the run that showed
them. All runs are on the schematic unless an entry names the extracted layout.
Some runs of entries 26 to 33 were made on working copies whose commits are
not in the history; those entries say so, and a figure that stands for the
present design names a run of a kept commit.

1. Top plates float at the operating point
==========================================

Seen
   The settling bench stopped in the operating point with "timestep too
   small" at every corner.

Cause
   While SMP is low the top plates connect only to capacitors, so the DC
   matrix is singular.

Fix
   Every bench runs with ``rshunt=1e12`` in the sign-off options. The shunt
   discharges a 2.4 pF top plate with a time constant of 2.4 s, far beyond
   the 330 ns hold.

2. Gain units stuck at the tracking state
=========================================

Seen
   With the gain units (MG) raised from 10 to 23 per side, the loaded full
   scale in the settling bench at tt fell from 0.977 V to 0.960 V instead of
   rising.

Cause
   The enable PMOS of the tristate driver had its source on the driver input
   instead of VREF, so MG never followed MB and its units left the DAC steps.

Fix
   Source of the enable PMOS to VREF. The settling bench then gave 1.035 V
   with 23 units, so the top-plate load outside the units is about 29 fF,
   and MG was set to 6 units (1.001 V at tt).

3. Comparator decisions followed the previous decision
======================================================

Seen
   In the first comparator draft, the 0.625 V case with INP above INN gave
   OUTN, then OUTP, then OUTN at tt (comparator bench).

Cause
   DP and DN fell in about 0.5 ns, so the first stage had almost no gain,
   and the latch nodes drove the SR latch directly and saw its
   state-dependent load.

Fix
   MIM integrating capacitors with a long first-stage tail, and output
   buffers between the latch and the SR latch. Either one alone cured the
   case at tt, and both were kept.

4. Comparator energy over budget
================================

Seen
   263 fJ a decision at tt and 316 fJ at ff_hot against 250 fJ (comparator
   bench). Slowing the first stage made it worse (623 fJ at ff_hot).

Cause
   Until DP and DN fall, the latch tail conducts through the reset devices
   to VSS.

Fix
   A 0.3/1 um latch tail. The bench now gives 165 fJ at tt and 210 fJ at
   ff_hot.

5. Noise bench stopped in the operating point
=============================================

Seen
   The .noise bench stopped with "timestep too small" on node vdda while the
   first-stage drains were held by 1 H inductors.

Cause
   Not found. The 1 H inductors gave the solver trouble.

Fix
   1 mH inductors. Output noise and gain see the same drain impedance, so the
   input-referred figure does not depend on the value. ``.noise`` also saved
   no data after a ``save`` list, so the deck saves all nodes.

6. Boost capacitor pulled below VSS at track start
==================================================

Seen
   At ff_hot the bottom plate of the boost capacitor went to -0.28 V and
   node Z to -0.26 V, which put 1.59 V across XMZK (sampler bench).

Cause
   The bottom plate was released just as the gate began to charge, so the
   floating capacitor supplied the gate charge and sank.

Fix
   A separate bottom-plate clock that falls about 0.5 ns late, XMCN widened
   to 4 um and XMT cut to 0.5 um. The dip is now about 20 mV.

7. Main switch VGD of 1.44 V at track start
===========================================

Seen
   At tt with the real DAC, the gate reached VIN + 0.93 VDDA within 1 ns while
   the top plate still held the previous sample.

Cause
   The top plate settles with a time constant of a few ns, set by the 100 ohm
   source, the switch and the DAC drivers.

Fix
   XMB made long (0.15/4 um), so the gate rises in about 12 ns, no faster
   than the top plate.

8. Gate pull-down cascode over 1.65 V at hold start
===================================================

Seen
   \|VDS\| of XMGP reached 1.70 V at hold start (sampler bench).

Cause
   Node NG collapsed under XMGN while the gate was still high, because the
   gate was still pulling the boost capacitor along through XMT.

Fix
   XMGP at 3 um against XMGN at 1 um. The worst is now 1.57 V at ss_cold.

9. Race between gate and bottom plate at hold start
===================================================

Seen
   The bottom plate falling first put 1.36 V on XMB (tt). Lagging, it put
   1.22 V on XMCP (ss_cold, VDDA 1.08 V).

Cause
   Both must fall together, or one of the two devices sees more than VDDA.

Fix
   The pull-up of the bottom-plate clock set to 2 um, so that both fall
   together at every corner.

10. Droop of 0.31 LSB at ff_hot
===============================

Seen
   0.31 LSB over ten bit cycles with a 4 um main switch, on a scratch deck
   with a 2.375 pF load a side.

Cause
   Subthreshold leakage at the input extremes. The cross dummies cancel it
   only while the two top plates are close, and here they stay up to 0.94 V
   apart.

Fix
   Main switch and dummies cut to 2 um. The sampler bench gives 0.22 LSB at
   ff_hot with the real cells.

11. SMP overshoot against the stress rule
=========================================

Seen
   The kit buffer sg13g2_buf_4 that drives SMP on VDDA overshoots VDDA by 42
   to 61 mV for about 30 ps at each edge, so the literal stress figure reads
   -0.04 to -0.06 V although no node of the sampler exceeds the rail that
   the kit buffer itself makes.

Cause
   Capacitive feedthrough in the kit buffer's output stage.

Fix
   None in the circuit. The stress_margin_v figure takes the larger of VDDA
   and the SMP peak of the kit buffer as the gate ceiling, and leaves out
   gate pairs whose two nodes are both plain VDDA logic. VDS is held to
   1.65 V with no allowance. The row's description says so.

12. d_cosim output vector over 32 bits read wrongly
===================================================

Seen
   With a 34-bit output vector, bit 31 read 1 while the logic drove 0.

Cause
   The shim that ``ngspice vlnggen`` writes tests output bits with a 32-bit
   integer shift.

Fix
   Two output vectors of at most 32 bits. The build checks the port order
   that Verilator generated against the order the decks assume.

13. vlnggen named the library ".so"
===================================

Seen
   The build left a file named ``.so`` and exited 0 even when it failed.

Cause
   vlnggen names the library after the first source ending in ``.v``.

Fix
   The make rule renames the file and judges the build by the files that it
   leaves.

14. Logic bench missed a one-flop LP synchroniser
=================================================

Seen
   A planted LP bug (frame-length flop loaded every cycle) passed the logic
   bench.

Cause
   That flop was read only in cycle 15, so it was a redundant third stage.

Fix
   The flop was removed, and the bench now changes LP at cycles 13 and 14,
   the edge of the rule. The one-flop version is caught.

15. Reset test hung on a design stuck in reset
==============================================

Seen
   A planted stuck-reset bug made the Icarus reset test run without end.

Cause
   The test waited on SMP with no limit.

Fix
   A limit of 100 us of simulated time, after which the test ends without a
   figure and so fails.

16. Converter run stopped near a metastable decision
====================================================

Seen
   Mismatch sample 5 of the offset bench stopped at 1.095 us with "timestep
   too small", in the last bit cycles of a zero-input conversion, where the
   comparator input is close to zero. The nine other samples converted.

Cause
   The regeneration of a near-metastable latch with the default gmin of
   1e-12 S and a 0.5 ns step limit. The exact mechanism was not found.

Fix
   Every whole-converter deck runs with ``gmin=1e-15`` and a 0.25 ns step
   limit. Sample 5 then converts to code 517 (10.7 mV), and samples 1 and
   10 give the same codes within one LSB, at about 10% more CPU time.
   Section 34 puts gmin back to 1e-12, beside itl4=200 and the 0.25 ns
   step limit, and sample 5 runs through with it.

17. Logic bench reference wrong on exact code edges
===================================================

Seen
   The first logic bench reported 17 mismatches, at 0 V and at the sixteen
   levels of the plan (odd sixteenths of full scale).

Cause
   Its ideal quantizer used floor, while the comparator model is strict, so
   an input exactly on a code edge takes the lower code.

Fix
   The reference code is ceil(vd / LSB) + 511. The levels bench uses levels
   from -0.99 to +0.99 V, which avoid the edges.

18. Comparator bench rejected slow but correct decisions
========================================================

Seen
   The first comparator bench judged the outputs at a fixed time after the
   clock edge and refused decisions that came later.

Cause
   A fixed sampling time says nothing of a decision that completes within
   the high phase.

Fix
   The winning output must rise, and the other stay below VDDA/2, anywhere
   within the high phase of CCLK.

19. Operating point lost at 85 C in the settling bench
======================================================

Seen
   After the DAC unit grew to 1.95 um and the decision latch moved into
   sar_core, the settling bench at tt and 85 C failed its operating point
   (gmin and source stepping, then the transient fallback, all failed). The
   sampler bench at ff_hot converged only through the transient fallback.

Cause
   The SR latch has no single operating point, the top plates float while
   SMP is low, and the stack nodes of the gain-unit tristate drivers (PMID,
   NMID) float while tracking. The sampler bench converged once PMID alone
   had a start.

Fix
   ``.nodeset`` hints in sar_core (a held decision, top plates at 0.5 V), in
   the gain-unit driver (PMID at 1.0 V, NMID at 0 V) and in the sampler
   bench's own latch. Both benches then converge by dynamic gmin stepping at
   every corner (``signoff sim`` of settling and of an operating-point copy
   of the sampler deck at ff_hot, commit c11040b).

20. Gain units released with the sampler gate
=============================================

Seen
   A new measurement in the settling bench put the fall of SMPD (below 90%
   of VDDA) 0.03 to 0.05 ns before the sampler gates reached 10% of VDDA at
   every corner, with one sg13g2_dlygate4sd1_1 between SMPA and SMPD.

Cause
   The kit's delay cells are short. The sd2 and sd3 cells gave only 0.01 and
   0.12 ns of margin at ff_hot, -40 C.

Fix
   Two sg13g2_dlygate4sd3_1 cells in series. The margin is 0.37 ns at
   ff_hot, -40 C and 0.48 to 0.83 ns elsewhere (settling bench, commit
   c11040b), and the project row smpd_margin holds it at 0.2 ns or more.

21. DAC bench merged two group errors
=====================================

Seen
   The first cdac bench, on the extracted array, gave a largest weight
   error of 0.102 LSB at tt, while the largest of the eleven group errors
   it printed was 0.063 LSB.

Cause
   ngspice's compose read the list "-3.85e-02 -6.32e-02" as one
   subtraction (-0.102), so the MA and MB errors became a single entry.

Fix
   The errors are made positive before compose. The bench now gives
   0.063 LSB at tt (MB).

22. Transient operating point at the crossings
==============================================

Seen
   In ``make crossings`` at commit 9966090 the sampler bench at ff_hot_low
   and ff_passive_wcs, and the levels bench at ff_passive_wcs, reached
   their operating point only through ngspice's transient fallback. The
   nodesets of section 19 were in place.

Cause
   The first Newton pass from the nodesets diverged, and dynamic gmin
   stepping then started from its last iterate and failed. Which hints
   helped changed from corner to corner, so more nodesets were no fix.

Fix
   ``noopiter`` in the sign-off options, so that gmin stepping starts at
   once. Operating-point copies of the sampler, settling and levels decks
   then converged by dynamic gmin stepping at the three locked corners and
   the five crossings. On the reworked array with seven gain units the
   sampler bench at ff_hot fell back again in the CI run at commit
   ec7b972, and so did the copies at ff_hot_low and ff_passive_wcs.
   ``itl1=400`` (400 iterations for each gmin step, 100 by default) let
   the copies of the sampler, settling, levels and offset decks converge
   at all eight corners again. Both checks were scripts in the build
   folder.

23. Outer row gave MA a low weight
==================================

Seen
   With the large groups of the DAC array placed in runs along the rows
   (a draft of commit ab1de71),
   the cdac bench gave a largest weight error of 0.318 LSB at ff_hot
   against 0.25 LSB. The extracted coupling of MA to TOPP was 0.38 fF a
   unit, against 0.39 to 0.40 fF for MB, C8 and C7.

Cause
   The first run gave MA the whole outer row pair. Units beside the dummy
   ring see less of the neighbouring top plates, so MA lost weight.

Fix
   The outer row pair is shared among MA, MB, C8 and C7 in proportion to
   their size before the runs are filled. The largest weight error is then
   0.123 LSB at ff_hot (commit 32e02f2).

24. Bottom-plate wiring tripled the VREF power
==============================================

Seen
   Once the converter benches simulated the first drawn array, the power
   bench at tt gave 12.6 uW from VREF at 2 MS/s against 4.5 uW on the
   schematic with estimated wiring (the power deck of the CI run at commit
   db0ced0, run again by hand with its sign-off reltol of 1e-4). In its extraction the bottom-plate nets of MA,
   MB, C8 and C7 carried 750 to 1100 fF of wiring each, and BP7 to BP8
   alone was 436 fF.

Cause
   Up to eleven Metal2 tracks ran side by side at minimum pitch under every
   row and over its whole length, under the plates of other groups, so
   every DAC move charged the neighbouring tracks from VREF.

Fix
   The large groups are placed in runs along the rows, so a row holds two
   to four groups (nine beside the centre), the tracks alternate between
   Metal2 and Metal3 at 0.52 um pitch or more and end at the last unit they
   serve, and each plate reaches its track through a tab clear of other
   plates. The wiring of the four large nets fell to 123 to 232 fF
   (commit 32e02f2). The load outside the units rose from 36 to 43 fF, so
   MG went from six to seven units.

25. Converter decks stopped during slow decisions
=================================================

Seen
   The CI run at commit db0ced0 lost the sine and power figures at tt. Both
   decks stopped at 3.564 us with "timestep too small" (timestep 3e-22 s),
   1.4 ns after CCLK rose in cycle 13 of the seventh frame, on the
   extracted DAC, with ``set xtrtol=7`` and reltol 1e-3. Without xtrtol,
   reltol 1e-3 alone stopped the sine deck at 21.44 us, 6.5 ns into an
   evaluation (commit 064b43e). With the sign-off reltol of 1e-4 the sine
   deck ran through (61.54 dB).

Cause
   Not found. Every stop fell in the high phase of CCLK while a decision
   resolved. On the power deck, each single change tried carried it past
   its stop: trtol of 1, 3 or 5, method trap, abstol 1e-10, vntol 1e-5, a
   d_cosim delay of 100 ps, bridge delays of 10 ps, or a threshold band on
   the logic inputs. A larger itl4 (50, 100) and gmin of 1e-12 did not.
   The stop moves with any small change, so no setting is shown to remove
   it.

Fix
   None that holds. reltol 1e-3 with a threshold band of 40% to 60% of
   VDDD on the logic inputs carried the sine deck through at 61.38 dB
   (commit 064b43e with the band added), but the CI run at commit d498d9c
   stopped both decks again at 3.439 us on the reworked array. The
   converter decks went back to the sign-off reltol of 1e-4 and trtol of
   1, with which the sine deck at commit 064b43e and the power deck of
   that CI run ran through. The CPU a frame then stays above the 20 s
   budget, and signoff/pending lists it.

26. Block-run weights of the VREF groups 1.6% low
=================================================

Seen
   The first AC solve of the block runs (tt, extracted DAC, run by hand
   on a working copy whose commits are not in the history) gave MA a
   weight of 0.2426 V against 0.2465 V for C8, which has as many units, and
   C7 1% less than twice C6. The transient group steps of the same netlist
   gave 0.2465 V for both.

Cause
   The probe current into a bottom plate on VREF returns through the
   bench's 10 ohm reference resistor, so the VREF node moves with it and
   carries the other groups on VREF (MA and C7 of both sides) along. A
   settled step never sees that drop.

Fix
   The AC solve shorts the reference resistor and runs at 100 kHz, and the
   top plates are biased to 0.5 V through 1 Gohm, which is opened before the
   transient. The AC weights then agreed with the group steps to 1.75e-5 V
   (0.009 LSB) at tt, in block runs by hand at commit 45020b8.

27. Comparator ramp missed the offset of a mismatch sample
==========================================================

Seen
   The block runs at tt with mismatch seed 2 (by hand on a working copy
   whose commits are not in the history) stopped with "the comparator
   ramp never crossed the offset". The ramp spans -4 to +4 mV at 0.33 mV a
   step.

Cause
   The comparator offset of that sample is 9.1 mV. The span was set from
   the nominal corners, where the offset is 0.16 mV.

Fix
   None needed in the benches, because only the nominal model and levels
   benches run the ramp, and the twenty DNL samples take their weights from
   the AC solve, in which the offset plays no part. A wider ramp (40 mV,
   48 steps, by hand at commit 45020b8) gave 9.12 mV for that sample, against
   a whole-converter code of 507 at zero input in the offset bench of
   ``make signoff`` at the same commit.
   The ramp still fails loudly when an offset falls outside it.

28. Stock flow wrote into its own folder
========================================

Seen
   Run as ``make -C $FLOW_HOME``, the final report step of the flow wrote a
   file named ``sar_logic.totCap`` into ``$FLOW_HOME`` and deleted it again.

Cause
   That step writes into the current folder.

Fix
   ``scripts/run_flow.py`` runs ``make --file=$FLOW_HOME/Makefile`` from
   ``build/flow``, so nothing is written under ``$FLOW_HOME``.

29. Model noise stream differed between simulators
==================================================

Seen
   The model bench gave other noisy codes in Icarus than in Verilator with
   the same seed.

Cause
   Icarus takes SMP falling from X and CCLK rising to X before reset as real
   edges, so it drew extra noise values.

Fix
   The bench drives RST_N low at time zero instead of starting it low, and
   the model takes a sample only after a real rise of SMP. Both simulators
   then give the same codes.

30. Model DNL over 0.6 LSB on two of twenty arrays
==================================================

Seen
   ``signoff sim -j 3 signoff/varsar10.toml model_dnl --corner tt
   --samples 20`` on a working copy whose commits are not in the history
   gave a worst DNL of 0.618 LSB (sample
   17) and 0.607 LSB (sample 4) against the 0.6 LSB limit, both at the
   middle code. The other eighteen arrays gave 0.38 to 0.56 LSB. The model
   with the weights of the nominal array (no mismatch) gives -0.39 LSB at
   codes 256 and 768 and -0.35 LSB at code 512.

Cause
   The extracted array coupled each bottom-plate net to TOPP by 0.308 fF a
   unit on the large groups, but by 0.33 to 0.50 fF a unit on C6 to C1.
   The tracks of the smallest groups ran in the 1.2 um gap between rows,
   where no Metal5 plate lies over them, and faced the TopMetal1 straps.
   C6 to C1 together carried 2.2 fF more than their unit share (about a
   third of a unit), so every transition of a 128-unit group was a third
   of an LSB narrow before any mismatch.

Fix
   Two drawings did not serve. Giving the gap slots to other groups moved
   the coupling onto C8, which crosses under the TopMetal2 spine there, and
   raised its weight error to 0.19 LSB. A Metal4 VSS sheet over the gaps
   added about 32 fF to the top-plate load. The unit plates now reach down
   over the lowest track, so every track runs under Metal5, and the slots
   at the lower plate edge go to C0 or the largest groups of the row. The
   excess of C6 to C1 fell to 0.97 fF, and the per-unit coupling of every
   group lies within 0.020 fF of the large groups' 0.378 fF. The worst DNL
   over twenty arrays is now 0.42 LSB at tt, 0.41 LSB at ss_cold and
   0.43 LSB at ff_hot (model_dnl of ``make signoff`` at commit 45020b8,
   20 samples a corner, six gain units).

31. Gain units above the load outside the units
===============================================

Seen
   The drawing of section 30 lowered the load outside the units from
   43.1 fF to 37.8 fF a side (topplate_load of ``signoff run
   signoff/cdac.toml``), while the seven gain units carry 45 fF at tt.

Cause
   The longer plates take the top plate's fringe that used to land on the
   substrate and the tracks.

Fix
   Six gain units (39 fF at tt). The settling bench then gives a loaded full
   scale of 0.9989 V at ff_hot and 1.0011 V at ss_cold, at -40 C and 85 C.

32. Sine deck stopped on the redrawn array
==========================================

Seen
   A CI run on a working copy whose commits are not in the history lost
   the sine figure at tt. The deck stopped
   at 19.0326 us with "timestep too small" (timestep 3e-22 s), 1.26 ns after
   a CLK rise, while a decision resolved. Every other converter deck of that
   run ran through, at the sign-off reltol of 1e-4.

Cause
   As in section 25, not found. The stop came with the redrawn array of
   section 30 and the six gain units of section 31, on options with which
   the sine deck had run through before. A copy of the deck that only
   changed the print step to 10 ps ran past the stop.

Fix
   Copies of the sine deck of that run were run at tt with one change each.
   Three ran through with the same 64 codes (61.04 dB): itl4=200, gmin of
   1e-12, and a threshold band of 40% to 60% of VDDD on the logic inputs.
   Three were stopped by hand before the end and are not counted: a 0.1 ns
   step limit, maxord=1 and reltol 5e-5. The converter decks now allow 200
   Newton iterations a time point (itl4=200), which leaves the circuit, its
   thresholds and the tolerances as they were.

33. Code-density check refused narrow codes
===========================================

Seen
   The first code-density measurement failed a hand-written parameter set
   with perturbed weights, because code 4 held 984 hits against a minimum
   of 1,000 in every inner code.

Cause
   A minimum on every code fails any array whose narrowest code lies below
   the mean, so an array with a DNL of -0.6 LSB would fail although it
   meets the row. A narrow code is its DNL, not a short record.

Fix
   ``scripts/modelcheck.py`` requires 1,000 hits a code on average over
   the inner codes and hits in both end codes, and the model_dnl bench
   records 1,100 a code on average. A test holds a code of -0.7 LSB as a
   figure, not a failure.

34. Levels deck stopped on mismatch sample 4
============================================

Seen
   ``make levels-mismatch`` at commit db3ab3a lost sample 4 at tt. The deck
   stopped at 6.095 us with "timestep too small" (timestep 3e-22 s), 1.4 ns
   after a CLK rise, while a decision resolved. The nine other samples ran
   through. That commit ends the logic's SMP and CCLK outputs in
   sg13g2_buf_1, the cells the routed logic places there, where the decks
   before it had sg13g2_buf_2.

Cause
   As in sections 25 and 32, not found. Copies of the deck of that sample
   were run at tt with one change each, and both ran through with the same
   sixteen codes (INL 0.585 LSB): sg13g2_buf_2 on SMP and CCLK, and gmin of
   1e-12 in place of 1e-15.

Fix
   The converter decks and the block runs keep the flow's cells and run
   with gmin of 1e-12 beside itl4=200. With that gmin, copies of the ten
   offset decks of ``make signoff`` at commit db3ab3a ran through, sample 5
   of section 16 among them, and gave the same ten codes. A leak of 1e-12 S
   takes 0.05 uV from a top plate over the hold, far under an LSB.

35. Model and transistors one code apart at tt
==============================================

Seen
   The levels bench at tt gave the model 208 and 343 against the
   transistors' 207 and 342 at -0.594 V and -0.33 V, a model agreement of
   1 LSB (``make signoff`` at commit 45020b8, and again by hand at commit
   8fe638f).

Cause
   A copy of the levels deck of commit 8fe638f that wrote the top plates
   showed the transistors' top-plate difference just before each CCLK rise
   within 0.05 mV of the model's at every evaluation of the sixteen levels.
   Two parameters moved the model by more than the margins of those two
   levels. At -0.594 V the model's sixth decision lay 0.015 mV above the
   comparator offset of -0.174 mV, which had been read 1 ns after the CCLK
   rise, inside the kickback, on a ramp of 0.33 mV steps. A bisection of
   the input just before the rise gives -0.012 mV. At -0.33 V the tenth
   decision lay 0.169 mV above that offset, and the model's top plate had
   drifted from the transistors' by 5 uV a cycle at full scale. The model
   took a droop of -4.67 ppm a cycle on the input from a sample held at
   +-0.9 V with the DAC in its tracking state. There the cross dummy of one
   side has 0.9 V across it and the main switch of the other side none, so
   the held difference leaks. Through a conversion the plates sit near the
   common mode, both devices leak alike, and the held difference droops in
   proportion to itself: the block runs lost 41 uV over ten cycles at
   0.889 V without a move and 19 uV at 0.395 V after the first move.

Fix
   The block runs find the offset by bisection over +-16 mV in twelve
   evaluations, each read 0.2 ns before the CCLK rise, and take the
   comparator delay from the CCLK rise to the latch output at the change
   of decision nearest the offset (2.78 ns at tt). The droop is read over
   ten cycles after the first move of a conversion, and the model applies
   it to the held top-plate difference at each decision. The levels bench
   at tt then gave the same sixteen codes on model and transistors (run by
   hand at commit 3bfcb6e, schematic sampler and comparator). The model
   equations worked in Python with the parameters of that run put the
   -0.33 V level 0.006 mV from a decision threshold, so the agreement at
   that level has no margin.

36. Latch tail shorted to VSS in the first comparator drawing
=============================================================

Seen
   ``signoff extract signoff/comparator.toml sar_comparator`` on the first
   drawing reported 15 nets in the layout against 16 in the schematic, with
   the sources of the three PMOS of the latch tail net on port VSS. The run
   was on a working copy before commit 6464352.

Cause
   The Metal2 line of VSS on the axis, which leaves the NMOS cross pair,
   was drawn as long to the right as to the left and ran into the Metal2
   line of the latch tail, which leaves the PMOS cross pair.

Fix
   The VSS line runs to the right only 0.3 um past the LP contact of the
   NMOS pair, which keeps the Metal2 over both cross connections of the
   pair alike.

37. First DRC run of the comparator drawing
===========================================

Seen
   ``signoff run signoff/comparator.toml --only drc`` on the first drawing
   found pSD.b, pSD.d, M1.b, M1.c1, M1.d, V1.c1, V4.b and Cnt.d errors, 55 in
   all, on a working copy before commit 6464352.

Cause
   The gaps between the pSD of the kit's PMOS cells were under 0.31 um, the
   tap pSD came within 0.14 um of XMCN, vias sat on bare device strips
   without Metal1 pads, two Via4 in the VSS rail were 0.11 um apart, and the
   poly pads of some gate contacts began at the end of the finger instead of
   around the contact.

Fix
   pSD fills the gaps between the latch tail and XMCP and between the PMOS
   pair and XMPP, every Via1 has its own Metal1 pad, the rail has one Via4,
   and a gate contact's poly always encloses the contact by 0.07 um.

38. Comparator offset of -0.33 mV from the input-pair dummies
=============================================================

Seen
   The comparator_offset row of ``signoff/comparator.toml`` missed on the
   first extraction that passed LVS: -0.33 mV at tt (-0.256 mV at 0.47 V and
   -0.33 mV at 0.625 V common mode), on a working copy before commit 6464352.
   Copies of that extraction with every wiring capacitance replaced by the
   mean of it and its mirror image gave -0.298 mV, and with no wiring
   capacitance at all -0.346 mV.

Cause
   The dummy fingers had gate, drain and source on DP or DN, so that LVS
   left them out. Magic gave one end of each such dummy no diffusion area
   (as=0), and the kit's sg13_lv_nmos wrapper computes all four junction
   values afresh whenever as is 0. The computed drain area replaced 0.34 um²
   on one DP dummy and 0.19 um² on the matching DN dummy, so DN carried
   0.15 um² and 1.3 um more junction than DP.

Fix
   The dummies are off devices with gate and outer strip on the guard ring
   (XMDP and XMDN in the schematic), so that Magic gives every end its own
   area. ``signoff run -j 2 signoff/comparator.toml`` at commit b89ad22 gave
   -0.030 mV at tt, -0.018 mV at ss_cold and -0.034 mV at ff_hot.
   On the same extraction the lines joining the two rows of each input were
   moved out of the ring to the input side, because DP and DN left the ring
   under the INN join and coupled 0.1 fF more to INN than to INP; that move
   alone had changed the offset from -0.33 to -0.318 mV.

39. Latch fault on the drawn comparator
=======================================

Seen
   The planted fault comparator_latch slipped only the schematic, which the
   benches no longer simulate once the comparator's extraction is used. With
   the slip made in the drawing, the cross-pair NMOS at L = 15 um gave wrong
   decisions at 0.625 V common mode in the comparator bench at ss_cold, so
   the bench printed no delay. Longer reset devices (L of 2.6 um and more)
   also gave wrong decisions, and 2.5 um gave 6.8 ns. The longer pair first
   failed M3.b, where the lengthened DP riser passed the VSS stack of the
   guard ring. These runs were on copies of the tree before commit fb8edf5.

Cause
   A 15 um pair adds about 7 fF of wiring to LP and LN besides its gates.
   The drawing had no room for a longer pair until the P side was placed
   relative to the pair's height.

Fix
   The drawing lifts the P side above the NMOS pair by the pair's extra
   height, and the fault slips both the drawing and the schematic to
   L = 12 um, which misses the 12 ns row with 14.7 ns at ss_cold on the
   extraction, with every decision right (the faults check of the run at
   commit b89ad22). The ring's VSS stack moved to
   x = 2.9 um, clear of the riser.

40. Model one code apart again on the drawn comparator
======================================================

Seen
   With the comparator extracted, the levels bench gave a model agreement
   of 1 LSB at tt, ss_cold and ff_hot (``signoff sim`` by hand at commit
   72f1bb4). The codes differ in mirrored pairs of levels: 275 against
   274 at -0.462 V and 748 against 749 at +0.462 V at tt, 140 against 139
   and 883 against 884 at -0.726 V and +0.726 V at ss_cold, and 477
   against 478 and 545 against 546 at -0.066 V and +0.066 V at ff_hot,
   the transistors' code first each time. With seven gain units
   (``make signoff`` at commit 790049e) the tt levels differ at +0.726 V
   alone, 884 against the model's 883.

Cause
   At each CCLK rise the comparator's tail pulls the floating top plates
   down in common mode, by 1.7 mV within 3 ns at tt. The bottom plates do
   not hold still under that kick: in the first 0.2 ns BP9, on VSS, dipped
   0.63 mV and BN9, on VREF, 0.87 mV, since a unit on VREF is held through
   a PMOS driver and the VREF source and a unit on VSS through an NMOS
   driver. The common-mode kick therefore turns into a differential one
   that follows how each side's units are split between VREF and VSS, that
   is the code, with opposite signs at mirrored codes. The model holds the
   plates still through the evaluation, so its threshold misses that
   code-dependent shift.

   The figures come from a copy of the tt levels deck of commit 790049e,
   run by hand with each level held for two frames and the top plates,
   DP, DN and the bottom plates written. At +0.726 V the plate difference
   before the eighth decision was -0.105 mV against the model's
   -0.116 mV, with the comparator threshold of the block runs at
   -0.020 mV. In the 0.2 ns after the rise the difference jumped by
   +0.215 mV, and from 0.6 ns until the latch resolved it stayed 0.065 mV
   above its value before the rise. The transistors decided high and the
   model low, which gives 884 against 883. At -0.726 V the same decision
   saw +0.102 mV (model +0.115 mV), a jump of -0.213 mV and a settled
   shift of -0.065 mV, and both decided high. Those two decisions put the
   code-dependent threshold shift at that state between 0.085 and
   0.121 mV. At the last decision of the -0.462 V level, with +0.58 mV and
   -0.58 mV on the plates, the plates moved by -46.6 and +47.1 uV in the
   first 0.5 ns: the input's own kickback, with a code term under 0.1 uV.
   From the fourth decision to the eighth the transistors' plate
   difference stayed within 14 uV of the model's at both levels.

   The same copy showed that the levels bench moves its input to the next
   level between the third and fourth decisions of each conversion. A
   1.45 V differential step there moved the held difference by 99 uV
   through the open sampler, so the bench's 0.132 V steps add about 9 uV,
   which the model does not see either.

Fix
   None in the circuit yet. The threshold shift is 0.05 LSB, and it moves
   a code only where the model's input lies within 0.12 mV of its
   threshold. The model_agreement row is met at 1 LSB at every corner.
   Stiffer bottom plates during the evaluation (drivers whose VREF and VSS
   sides hold alike) or a clock edge that kicks less would remove it; the
   drivers are drawn next, and their sizing is the place for that change.

41. Sampler pin shorted to VSS in the first drawing
===================================================

Seen
   LVS of the first drawing of sar_sampler (``signoff run`` on the
   sampler alone, ``--only drc,lvs``) reported the ports SMP and VSS
   shorted on the substrate's net. A connectivity pass of the same GDS in
   KLayout kept the two nets apart.

Cause
   The Via1 of the SMP pin's stack lay 0.18 um from the Via1 on XICN's
   source, under the 0.22 um of V1.b, which DRC also reported. Magic read
   the two cuts as one contact.

Fix
   The SMP stack was moved 0.67 um from XICN's source. DRC then passed and
   LVS matched 33 devices and 7 ports.

42. Sampler gate probes missing on the extraction
=================================================

Seen
   The first ``signoff sim signoff/sampler.toml sampler --corner tt`` on
   the extracted sampler ended in the post script with
   "v(xcore.xsampler.xsp.g) not in the raw file".

Cause
   signoff renames probes of inner nets (xsp.g to xsp_g) only through
   instances written in the deck itself. Both the sampler and the settling
   decks reach the sampler through sar_core, which they include.

Fix
   The sampler deck saves each side's nodes under both names, since
   ngspice saves only those that exist, and ``scripts/sampler_post.py``
   takes the one that is there and fails on none or both. The settling deck
   names the extracted gates (xsp_g, xsn_g).

43. Sampler stress margin negative once drawn
=============================================

Seen
   On the first extraction the stress margin was -21.7 mV at tt and
   -24.8 mV at ff_hot (7.7 mV on the schematic at tt). XMCP set it at the
   start of tracking, with CBT 15 mV above VDDA while G dipped to -45 mV.
   After the first layout changes XMGN set it instead, with SMPB kicked
   above the SMP peak by the rising SMP edge (-8.4 mV at tt, -12.0 mV at
   ss_cold).

Cause
   Wiring that the estimates did not hold. The extraction put 0.72 fF
   between Z and G, 0.3 fF of it where XMT's gate head sat beside XMCP's,
   and 0.34 fF between SMP and SMPB, where the SMPB lines crossed the SMP
   gate lines of the axis devices. Z also carried 3.7 fF of wiring against
   the 0.5 fF estimate, so it fell after XMGN had released G, and G floated
   down with it.

Fix
   In the drawing, XMT and XMCP were moved apart with the CBT well tap
   between them, Z was routed on Metal4, and the axis devices were placed
   so that SMPB reaches them without crossing an SMP line, which left
   0.31 fF from Z to G and 0.20 fF from SMP to SMPB. In the circuit, XINVN
   went to 0.3 um, so that XMGN holds G until Z has fallen, XMCN to 8 um
   (two fingers), which holds CBB within 15 mV of VSS, and each side got
   XCB, 2 fF on SMPB. ``signoff sim signoff/sampler.toml sampler`` then gave
   12.7 mV at tt, 9.2 mV at ff_hot and 9.5 mV at ss_cold.

44. Magic did not finish the sampler's extraction
=================================================

Seen
   After XMCP was moved 1.2 um along the row, Magic ran for 11 minutes on
   the sampler's extraction without ending and was stopped by hand. The
   same layout with XMCP moved 0.8 um was extracted in a second.

Cause
   Not found. The move had shifted every row device against axis devices
   and wiring that the script still placed at fixed columns, so the
   drawing held shorted and misaligned shapes.

Fix
   The script places the axis devices and every column that meets them
   from the gate of XMGN, so a change in the row moves them together.
   DRC, LVS and the extraction then ran in seconds.

45. Sampler top plates coupled through their straps
===================================================

Seen
   The topplate_coupling row of ``signoff/cdac.toml`` read 4.4 to 4.8 fF
   against its limit of 1 fF. The sampler's extraction
   (``signoff extract signoff/sampler.toml sar_sampler``) held 0.657 fF of
   wiring capacitance from TOPP to TOPN.

Cause
   The cross dummies take each top plate to the other side's row, so the
   two straps ran the height of the block 1.0 um apart on Metal4, and TOPN
   crossed TOPP on Metal3, one level below it. Trial drawings extracted in
   the same way put about 0.35 fF on the parallel straps, 0.14 fF on the
   Metal2 row tracks of the two plates, which lie 1.06 um apart above each
   switch, and 0.08 fF on the crossing.

Fix
   A VSS line on Metal4 was placed between the straps and tied to each
   substrate strip, and a VSS track on Metal2 between the row tracks. TOPN
   now crosses on Metal2 under a VSS plate on Metal3. Further VSS plates on
   Metal1 and Metal5 were added, so that each crossing line runs between two
   plates, and the plates are cut back 0.45 um around TOPN's stacks. Without
   the Metal1 and Metal5 plates the two top plates differed by 37 aF to VSS.
   The block's area is unchanged. The figures of the extraction are given
   below.

   ============================  ======  =====  ====
   Figure                        Before  After  Unit
   ============================  ======  =====  ====
   TOPP to TOPN, wiring          657     45     aF
   TOPP to VSS, wiring           949     2963   aF
   TOPN to VSS, wiring           985     2948   aF
   ============================  ======  =====  ====

   Most of the remaining 45 aF lies between the switch and dummy drains of
   each row, which share one VIN strip. ``signoff run -j 2
   signoff/sampler.toml`` then passed, with a stress margin of 12.5 mV at
   tt, 9.2 mV at ss_cold and 9.2 mV at ff_hot (12.6, 8.6 and 9.2 mV before).
   ``signoff sim signoff/cdac.toml cdac --corner tt`` gave 3.76 fF of
   topplate_coupling, which is still over the limit because of the
   comparator's input wiring. The other corners of that bench were not run.

46. Comparator inputs coupled by 3.3 fF of wiring
=================================================

Seen
   The topplate_coupling row of ``signoff/cdac.toml`` read 4.37 fF at tt
   against at most 1 fF (``signoff sim signoff/cdac.toml cdac --corner tt``
   on the drawing of commit 300866a). The comparator's extraction held
   3.31 fF of wiring from INP to INN.

Cause
   In the gate region of each row the INP and INN lines ran side by side on
   Metal2 0.25 um apart for about 5 um, and the inner gates ran under the
   line of the outer ones. Outside the ring the two joins ran parallel on
   Metal3 0.6 um apart, and each crossed the port line of the other input.
   Once those were apart, Magic still found 0.10 fF between the near lines
   of the two rows, which faced each other on Metal4 across the axis 4 um
   apart, because its sidewall terms reach 8 um and are screened only by
   shapes on the same layer. The gates and pads of one row facing those of
   the other across the axis added 0.03 fF, and the poly of the inner gates
   up to their contacts, beside the outer gates, another 0.03 fF.

Fix
   The inner gates of each row meet on a poly bridge just past the
   diffusion and rise from one contact to a Metal4 line. The outer gates
   take a Metal2 line 1 um further out, with a VSS line on Metal2 and a VSS
   plane on Metal3 between the two. The top and bottom of the guard ring
   moved out by 0.45 um to make room, and its sides stayed where they were.
   Outside the ring each near line runs on Metal4 to a Metal2 riser that
   climbs to the far line of the other row. Five risers (VSS, INP, VSS,
   INN, VSS) under the Metal3 plane keep the joins apart, so that each join
   has the same shield. VSS on poly, Metal1, Metal3 and Metal4 runs along
   the axis between the rows, and the dummy straps run in over the outer
   gates. The cell grew from 201 to 210 um² (0.9 um wider).

   The table gives the figures before (commit 300866a) and after (commit
   076bc0e). The comparator rows come from ``signoff run -j 2
   signoff/comparator.toml`` (with ``--only spec`` on 300866a), which ended
   SIGNOFF PASS at 076bc0e, and the noise from ``signoff sim signoff/varsar10.toml comparator_noise --corner
   ff_hot``. The DAC bench was run at tt only.

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 10

      * - Figure
        - 300866a
        - 076bc0e
        - Unit
      * - INP to INN wiring in the extraction
        - 3.31
        - 0.082
        - fF
      * - INP and INN wiring to VSS
        - 1.44, 1.52
        - 6.87, 6.86
        - fF
      * - topplate_coupling at tt
        - 4.37
        - 1.13
        - fF
      * - comparator_delay at ss_cold
        - 4.30
        - 4.35
        - ns
      * - comparator_offset at tt, ss_cold, ff_hot
        - -0.030, -0.018, -0.034
        - -0.038, -0.026, -0.044
        - mV
      * - comparator_noise at ff_hot
        - 265.2
        - 265.3
        - uV rms

   The remaining 0.082 fF is the sidewall term between the kit cell's poly
   fingers where an INP finger stands next to an INN finger, 39 aF in each
   row. The ABBA order sets it, and no shield fits in the 0.38 um between
   the fingers. The 1.13 fF of the DAC bench also holds the coupling of the
   sampler and of the devices, which this change leaves as it was.

47. Full scale low with the drawn sampler and comparator
========================================================

Seen
   With the sampler and the comparator extracted, the settling bench gave
   a loaded full scale of 0.9954 to 0.9981 V over the corners at -40 C
   and 85 C (``signoff run signoff/varsar10.toml`` by hand at commit
   300866a), against 0.9989 to 1.0011 V on their schematics.

Cause
   The drawings put more on each top plate than the estimated wire loads
   did. The load outside the units rose from 37.4 fF to 47.5 fF a side at
   tt (cdac bench, commit 79405dc), of which about 12 fF is the VSS
   shields between the two inputs of the sampler and of the comparator
   (sections 45 and 46). The six gain units carry 38.5 fF.

Fix
   Seven gain units (44.9 fF at tt), with MB at 121. The settling bench
   then gave 0.9975 to 1.0002 V (by hand at commit 21314c9).

48. Block runs stopped at ff_hot on the planted C6 and C5 swap
==============================================================

Seen
   ``make signoff`` at commit 790049e ended SIGNOFF FAIL on
   ``signoff/varsar10.toml``: every row was met, but the planted fault
   ``core_c6_c5_swapped`` was not caught, because the model bench at
   ff_hot gave no value. Its block runs had stopped with "timestep too
   small ... trouble with node vdda" at 292.46 ns, 2.4 ns after the eighth
   CCLK rise of the comparator search, while the comparator resolved
   -0.125 mV against an offset near -0.09 mV. The same deck run by hand
   stopped at the same time.

Cause
   The benches fed VDDA from an ideal source through 1 ohm and nothing
   else, so vdda carried only the capacitance of the cells on it, and the
   solver cut its step to 3e-22 s on that node while the decision
   resolved. Which decision stops moves with any change of the netlist,
   here the swapped plates of the fault (section 25 saw the same class of
   stop). The unpatched netlist ran through at every corner in the same
   run.

Fix
   ``bench/pads.inc``, which every converter deck and the block runs
   include, puts 10 pF on vdda, the capacitance of the pin, 10 ps with
   the 1 ohm. The copy of the stopped block runs then ran to the end with
   10 pF and with 100 pF, while 400 Newton iterations a time point in
   place of 200 (``itl4``) stopped it at the same time. Against ``make
   signoff`` at commit 790049e, the CI run at commit b9a929f, with the
   10 pF, gave the same figure on every row but two: model_sndr at ff_hot
   went from 60.416 to 60.424 dB and power_2ms from 11.235 to 11.233 uW.
   The block runs' droop at ff_hot went from -17.8 to -13.4 ppm a cycle,
   and the planted fault was caught at every corner (model SNDR 31.21 to
   31.27 dB).

49. Frame CPU up with the drawn sampler and comparator
======================================================

Seen
   A copy of the tt levels deck of ``make signoff`` at commit 790049e,
   timed by hand with ``/usr/bin/time`` on one thread, took 553.6 s of CPU
   for its 17.75 frames, 31.2 s a frame, against 23.9 s on the schematic
   sampler and comparator (README section 9) and the 20 s budget of the
   architecture.

Cause
   The extractions of the sampler and the comparator replace a few
   estimated wire loads with the coupling capacitances between their nets
   and the junction areas of every device, which the solver carries at
   each time point. Which part of the rise each block brings was not
   measured.

Fix
   None yet; ``signoff/pending`` keeps the frame budget open. The 10 pF
   on vdda of section 48 cut the same deck to 534.5 s, 30.1 s a frame.

50. Fault build of the array lost a kit file to the comparator drawing
======================================================================

Seen
   In ``bash .ci/run`` on a fresh clone of commit 414af26,
   ``signoff/cdac.toml`` ended SIGNOFF FAIL: the planted fault
   ``cdac_stack_swap`` counted as not caught, because its build, ``make
   gds``, stopped in ``scripts/draw_comparator.py`` with
   ``FileNotFoundError: /tmp/bondpad_code_pre.py`` while the kit's PCell
   library loaded.

Cause
   The kit's library writes each PCell module to ``<temp>/<name>_pre.py``
   and removes it once loaded, at the same path for every process.
   ``make signoff`` runs the four configurations at once, and their fault
   builds and rebuilds draw the sampler and the comparator, so two loads
   overlapped and one removed the other's file.

Fix
   Each of the two drawing scripts points Python's temp folder at a folder
   of its own before it loads the kit, and removes it at exit.
   ``tests/test_draw_together.py`` puts a folder at the shared path, as
   another drawing's file would stand there, and fails both scripts before
   the change and passes them after it.

51. Converter decks stopped at trtol 7
======================================

Seen
   A converter frame took 30.1 s of CPU at tt with the drawn sampler and
   comparator (section 49), against the 20 s budget of the architecture.
   With ``set xtrtol=7`` in the .control section of each converter deck, a
   copy of the tt levels deck of section 49 took 343.3 s of CPU for its
   17.75 frames, 19.3 s a frame, and gave the same sixteen codes as at
   trtol 1 (4 72 140 207 275 342 410 478 545 613 681 748 816 884 951
   1019). In ``bash .ci/run`` on a fresh clone of commit 1a74c1e, which
   carried that setting, the sine and power decks then stopped at
   439.5 ns and the power_lp deck at 14.94 us with "timestep too small",
   and the run was ended there.

Cause
   ngspice lowers trtol from 7 to 1 in a circuit that holds A devices, and
   the converter decks hold the d_cosim logic and its bridges. At 7 the
   time step follows the truncation error seven times as loosely, as in
   the block runs, which hold no A device. What stopped the solver at
   those times was not examined; section 25 had tried trtol 7 only with
   reltol 1e-3, and saw the same class of stop.

Fix
   The decks went back to trtol 1 at commit b9a929f, as at commit 7b6447a,
   whose CI run ran every deck through. The frame stays at 30.1 s, and
   ``signoff/pending`` keeps the budget open.

52. Gate pull-down cascode over 1.65 V at slow, cold, high supply
=================================================================

Seen
   The sampler stress row fails at ss, 1.32 V, -40 C with an input at the
   top of its range (1.0 V), where the drain to source of XMGP passes
   1.65 V at the sampling edge. No project bench runs that case. The
   crossings take fast and cold at high supply as the stress case, and the
   sampler bench's sine peaks at 0.972 V a side.

Cause
   At the sampling edge XMGN pulls NG down faster than XMGP discharges the
   boosted gate G, as in section 8, and the peak of G rises with the input
   and the supply.

Fix
   None in the circuit yet. ``signoff/pending`` lists the case, and the
   datasheet, the README and the crossings record state it.

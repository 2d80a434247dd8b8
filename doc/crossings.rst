.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

===========================
varsar10 corner crossings
===========================

1. Crossings
============

The locked corners pair the slow process with low supply and cold, and the
fast process with high supply and hot. The crossings below take the other
combinations that the specification's ranges allow (1.08 to 1.32 V, -40 to
85 C, process and passives apart), and each block's shortest bench runs there
once, outside CI. They are the corners of ``crossings/varsar10_crossings.toml``,
which ``make crossings`` runs with ``signoff run -j 2``. Its ``[library]``,
``[[cell]]`` and ``[spice]`` equal those of the sign-off configuration, so the
DAC is the extracted array, and the make target refuses to run if they
differ.

The table gives each crossing. VREF is 1.0 V at every one.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 12 40

   * - Crossing
     - Process
     - VDD
     - Temp
     - res, cap, hbt
     - Case
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs, wcs, wcs
     - highest driver on-resistance with the largest array
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs, bcs, bcs
     - hold leakage at low supply with the smallest array
   * - ff_cold_high
     - ff
     - 1.32 V
     - -40 C
     - wcs, wcs, wcs
     - sampler stress
   * - ss_passive_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs, bcs, wcs
     - slow transistors, small capacitors
   * - ff_passive_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs, wcs, bcs
     - fast transistors, large capacitors

No device of the IP is a kit resistor or an HBT, so only the cap_cmim corner
matters, and res and hbt follow it where the choice was free. A larger
cap_cmim slows the drivers' settling, raises the boost capacitor's share of
the switch gate and slows the top plate at track start, so wcs is the slow
case and the stress case. A smaller one gives more droop for the same
leakage.

2. Benches and rows
===================

The comparator, comparator_noise, sampler and settling benches run at every
crossing, with the decks, cells, schematics, options and post scripts of the
sign-off configuration. The rows that these benches feed are repeated with
the specification's limits and the sign-off configuration's ``at``
combinations, so comparator_noise runs at 85 C and the settling bench at
-40 C and 85 C of each crossing. comparator_delay, which the sign-off holds at
ss_cold alone, is held at every crossing. The levels bench (whole converter,
about 8 minutes a corner) runs at ss_hot_low, which has the slowest
comparator, and at ff_passive_wcs, which has the largest droop and the least
stress margin.

3. Results
==========

Every figure in this section comes from ``make crossings`` at commit
5c96afc, which ended SIGNOFF PASS with all eleven rows met. The DAC, the
sampler and the comparator are simulated from their extractions
(``build/gds/sar_cdac.gds`` with seven gain units, ``sar_sampler.gds`` and
``sar_comparator.gds``), and the drivers and sar_core from their
schematics.

The table gives the row figures. Settling figures are given at -40 C and
85 C, in that order.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 12 12 12

   * - Row (bench)
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_passive_bcs
     - ff_passive_wcs
   * - comparator_delay (comparator)
     - <= 12 ns
     - 4.37
     - 2.74
     - 2.37
     - 3.97
     - 2.92
   * - decision_held (comparator)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_noise (comparator_noise, 85 C)
     - <= 450 uV rms
     - 241
     - 277
     - 251
     - 270
     - 251
   * - sampler_sfdr (sampler)
     - >= 70 dB
     - 81.1
     - 90.4
     - 123.2
     - 78.2
     - 115.3
   * - sampler_droop (sampler)
     - <= 0.25 LSB
     - 0.027
     - 0.111
     - 0.030
     - 0.033
     - 0.095
   * - sampler_stress (sampler)
     - >= 0 V
     - 0.0160
     - 0.0137
     - 0.0204
     - 0.0197
     - 0.0153
   * - settling_error (settling), LSB
     - <= 0.25 LSB
     - 1.9e-6, 1.8e-6
     - 1.2e-5, 1.4e-5
     - 1.0e-6, 3.0e-6
     - 7.2e-6, 5.1e-7
     - 1.0e-6, 3.0e-6
   * - settling_fullscale_low and _high (settling), V
     - 0.99 to 1.01 V
     - 1.0002, 1.0002
     - 0.9975, 0.9976
     - 1.0002, 1.0002
     - 0.9976, 0.9976
     - 1.0002, 1.0002
   * - smpd_margin (settling), ns
     - >= 0.2 ns
     - 0.63, 0.78
     - 0.46, 0.58
     - 0.35, 0.46
     - 0.64, 0.79
     - 0.35, 0.46
   * - levels_inl (levels)
     - <= 2 LSB
     - 0.493
     - not run
     - not run
     - not run
     - 0.493

The sixteen codes are 5 72 140 207 275 343 410 478 545 613 681 748 816 883
951 1018 at both crossings. At 85 C, ff_cold_high and ff_passive_wcs differ
only in the hbt corner, so their comparator_noise figures are the same run
twice, and the settling bench, which no kit resistor or HBT enters, gives
the same figures at both.

The same run prints further figures that no row judges. The table gives
them.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (bench)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_passive_bcs
     - ff_passive_wcs
   * - energy a decision, fJ (comparator)
     - 145
     - 143
     - 235
     - 138
     - 243
   * - kickback, uV (comparator)
     - 6.1
     - 7.3
     - 8.0
     - 6.7
     - 7.9
   * - integration window at 85 C, ns (comparator_noise)
     - 1.87
     - 1.11
     - 1.22
     - 1.66
     - 1.22
   * - tracking VGS of the main switch, share of VDDA (sampler)
     - 0.917
     - 0.892
     - 0.920
     - 0.908
     - 0.913

4. Close rows and operating points
==================================

Every row holds at every crossing, and no block was changed for them. The
sampler stress margin, the least margin of \|VGS\| and \|VGD\| to the oxide
ceiling (the higher of VDDA and the SMP buffer's peak) and of \|VDS\| to
1.65 V, is the closest row, at 13.7 to 20.4 mV. The table gives the devices
that set it at each crossing, from the comment line of the sampler post
script in the same run.

.. list-table::
   :header-rows: 1
   :widths: 18 18 32 32

   * - Crossing
     - Oxide ceiling
     - Worst gate pair
     - Worst drain to source
   * - ss_hot_low
     - 1.1300 V
     - XSP.XMZP, 1.1140 V
     - XSN.XMGP, 1.4733 V
   * - ff_hot_low
     - 1.1191 V
     - XSN.XMZP, 1.1054 V
     - XSN.XMGP, 1.3595 V
   * - ff_cold_high
     - 1.3717 V
     - XSP.XMZP, 1.3513 V
     - XSN.XMGP, 1.5624 V
   * - ss_passive_bcs
     - 1.1440 V
     - XSN.XMZP, 1.1243 V
     - XSN.XMGP, 1.5512 V
   * - ff_passive_wcs
     - 1.3619 V
     - XSN.XMZP, 1.3465 V
     - XSN.XMGP, 1.4475 V

The gate figure sets the margin at every crossing. The worst drain to source
is 1.562 V on XMGP at ff_cold_high, 88 mV under the 1.65 V limit. That limit
is the project's own and lies above the kit's SOA value of 1.6 V and the
1.5 V maximum drain-source voltage that its lv MOS models state. The droop
is largest at ff_hot_low (0.111 LSB), inside 0.25 LSB. The lowest SFDR is
78.2 dB at ss_passive_bcs, where the slow switch meets the small array. The
full scale is lowest, 0.9975 V, at ff_hot_low and ss_passive_bcs, the two
crossings with bcs capacitors, where the seven gain units are smallest
against the wiring of the load outside the units. The sampler deck at
ff_hot_low and ff_passive_wcs reached its operating point through ngspice's
transient operating point after gmin and source stepping failed, and that
step finished; no other run log of the run reports that fallback.

Slow and cold at high supply (ss, 1.32 V, -40 C) is not among the five
crossings, and the sampler stress row fails there with an input at 1.0 V,
because XMGP's drain to source passes 1.65 V at the sampling edge. That case
is not mended, and ``signoff/pending`` lists it.

5. Not run
==========

The following was not run:

- levels at ff_hot_low, ff_cold_high and ss_passive_bcs
- the sine, offset and power benches at any crossing
- the model benches at any crossing
- mismatch samples at the crossings

``make crossings`` took 16.6 min of wall time on two cores for the run of
commit 5c96afc, from the first to the last file of its run folder, while a
converter deck was timed by hand beside it.

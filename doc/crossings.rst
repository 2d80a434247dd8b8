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

Every figure in this section comes from ``make crossings`` at commit 45020b8,
which ended SIGNOFF PASS with all eleven rows met. The DAC is the extracted
array of ``build/gds/sar_cdac.gds`` (plates over every track, six gain
units), and every other block is simulated from its schematic.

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
     - 4.09
     - 2.57
     - 2.22
     - 3.69
     - 2.72
   * - decision_held (comparator)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_noise (comparator_noise, 85 C)
     - <= 450 uV rms
     - 254
     - 292
     - 265
     - 269
     - 265
   * - sampler_sfdr (sampler)
     - >= 70 dB
     - 81.7
     - 90.5
     - 116.3
     - 78.6
     - 116.5
   * - sampler_droop (sampler)
     - <= 0.25 LSB
     - 0.024
     - 0.126
     - 0.018
     - 0.025
     - 0.113
   * - sampler_stress (sampler)
     - >= 0 V
     - 0.0062
     - 0.0062
     - 0.0107
     - 0.0058
     - 0.0051
   * - settling_error (settling), LSB
     - <= 0.25 LSB
     - 4.2e-6, 7.0e-6
     - 7.6e-6, 1.1e-5
     - 5.3e-6, 5.4e-6
     - 6.9e-6, 6.0e-6
     - 5.3e-6, 5.4e-6
   * - settling_fullscale_low and _high (settling), V
     - 0.99 to 1.01 V
     - 1.0011, 1.0011
     - 0.9989, 0.9990
     - 1.0010, 1.0011
     - 0.9990, 0.9990
     - 1.0010, 1.0011
   * - smpd_margin (settling), ns
     - >= 0.2 ns
     - 0.68, 0.83
     - 0.48, 0.61
     - 0.36, 0.47
     - 0.68, 0.83
     - 0.36, 0.47
   * - levels_inl (levels)
     - <= 2 LSB
     - 0.288
     - not run
     - not run
     - not run
     - 0.288

The sixteen codes are 5 73 140 208 275 343 410 478 545 613 680 748 815 883
950 1018 at both crossings. At 85 C, ff_cold_high and ff_passive_wcs differ
only in the hbt corner, so their comparator_noise figures are the same run
twice.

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
     - 135
     - 135
     - 221
     - 126
     - 229
   * - kickback, uV (comparator)
     - 5.5
     - 7.4
     - 7.6
     - 6.8
     - 8.1
   * - integration window at 85 C, ns (comparator_noise)
     - 1.72
     - 1.01
     - 1.13
     - 1.52
     - 1.13
   * - sampler power, uW (sampler)
     - 0.26
     - 0.28
     - 0.42
     - 0.24
     - 0.45

4. Close rows and operating points
==================================

Every row holds at every crossing, and no block was changed for them. The
sampler stress margin is the closest row, at 5.1 to 10.7 mV. The table gives
the device that sets it at each crossing, from the comment line of the
sampler post script in the same run.

.. list-table::
   :header-rows: 1
   :widths: 18 18 32 32

   * - Crossing
     - Oxide ceiling
     - Worst gate pair
     - Worst drain to source
   * - ss_hot_low
     - 1.1292 V
     - XSN.XMGN, 1.1230 V
     - XSN.XMGP, 1.4932 V
   * - ff_hot_low
     - 1.1189 V
     - XSP.XMT, 1.1127 V
     - XSP.XMGP, 1.3901 V
   * - ff_cold_high
     - 1.3711 V
     - XSN.XMT, 1.3604 V
     - XSN.XMGP, 1.5980 V
   * - ss_passive_bcs
     - 1.1423 V
     - XSP.XMT, 1.1366 V
     - XSN.XMGP, 1.5614 V
   * - ff_passive_wcs
     - 1.3617 V
     - XSN.XMCP, 1.3566 V
     - XSP.XMGP, 1.5055 V

The gate figure sets the margin at every crossing. The worst drain to source
is 1.598 V on XMGP at ff_cold_high, 52 mV under the 1.65 V limit. The droop
is largest at ff_hot_low (0.126 LSB), inside 0.25 LSB. The lowest SFDR is
78.6 dB at ss_passive_bcs, where the slow switch meets the small array.
Every deck of the run found its operating point without the transient
fallback (no run log of the run reports one).

5. Not run
==========

The following was not run:

- levels at ff_hot_low, ff_cold_high and ss_passive_bcs
- the sine, offset and power benches at any crossing
- the model benches at any crossing
- mismatch samples at the crossings

``make crossings`` took 21 min 28 s of wall time on two cores for the run of
commit 45020b8, including the ``make all`` prerequisites, while ``make
signoff``, ``make levels-mismatch`` and ``make timing-plot`` ran beside it.

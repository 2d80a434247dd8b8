.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==========================
varsar10 design failures
==========================

Each entry records a circuit or bench that did not work when it was first
run, what was seen, the cause and the fix. Figures name the run that showed
them. All runs are on the schematic.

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

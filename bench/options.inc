* ------------------------------------------------------------------------------
* options.inc  simulator options of the converter decks and the block runs
* ------------------------------------------------------------------------------
* Both come after the sign-off options in the deck and so replace them. The
* block runs share them, so that a slow decision that stops nothing in the
* converter decks stops nothing there.

* A near-metastable decision stopped one mismatch sample with "timestep too
* small". A smaller gmin and a 0.25 ns step limit carried it through. Another
* stopped the sine deck on the redrawn array, 1.3 ns after a CLK rise, and 200
* Newton iterations a time point (itl4, default 10) carried it through. A
* third stopped mismatch sample 4 of the levels deck 1.4 ns after a CLK rise,
* and gmin back at 1e-12 carried it through (varsar10 design failures, section
* 34). 1e-12 S leaks 0.5 pA from a top plate at 0.5 V, 0.05 uV over the hold.
.option gmin=1e-12 itl4=200

* ---- time-step control --------------------------------------------------------
* The decks run at the sign-off reltol of 1e-4 and ngspice's trtol of 1 for
* circuits with A devices. reltol 1e-3, alone or with trtol put back to 7,
* cut the CPU of a frame by 35 to 60%, but stopped the sine and power decks
* with "timestep too small" while a decision resolved.

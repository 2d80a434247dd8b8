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
* The decks run at the sign-off reltol of 1e-4. ngspice lowers trtol from 7 to
* 1 in a circuit with A devices, so each converter deck sets xtrtol=7 in its
* .control section, which puts it back; the block runs hold no A device and
* run at 7 already. That cut a frame from 30.1 s to 19.3 s of CPU with the same
* sixteen codes at tt (varsar10 design failures, section 51). reltol 1e-3,
* alone or with trtol 7, stopped the sine and power decks with "timestep too
* small" while a decision resolved (section 25).

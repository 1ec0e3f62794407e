* The converter decks' integration (ramp, sine, wake, poweron, and the hold bench): the trapezoidal rule with
* chgtol = 1e-16 C. ngspice bounds each step's error by the charge on each capacitance with chgtol as its floor;
* at its default of 1e-14 C the floor is more than a latch node of a few femtofarads swings, so a held latch could
* jump to its other state in one time step unseen by the step control (design failures, items 21, 23, 24 and 40;
* design review RV10). With the floor at 1e-16 C, about 1/30 of the smallest latch node's swing (the later
* comparators' X1/X2 nodes, about 2 fF over 1.6 V), every latch node's charge is checked. Gear, used before,
* damped the trapezoidal rule's ringing at the default floor but did not stop the jumps; with this floor it took
* 1.3 times the trapezoidal rule's time (design failures, item 40). trtol is 1: the decks' XSPICE devices set it.
.option klu method=trap chgtol=1e-16

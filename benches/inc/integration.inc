* The converter decks' integration (ramp, sine, wake, poweron, and the hold bench): Gear, trtol 1 (the decks'
* XSPICE devices set it), ngspice's default chgtol. ngspice bounds each step's error by the charge on each
* capacitance with chgtol (1e-14 C) as its floor, more than a latch node of a few femtofarads swings: a held latch
* could then jump in one time step unseen (design failures, items 21, 23, 24 and 40). The cure is in the circuit:
* the later comparators write each bit in an 11 to 17 ns strobe and hold it on an SR latch whose nodes carry about
* 42 fF each (68 fC of swing, over the floor). A floor of 1e-16 C instead cost too much: the whole sine had not
* ended after 52 CPU-minutes at any corner, against 15 to 17 with this setting (design failures, item 40).
.option klu method=gear

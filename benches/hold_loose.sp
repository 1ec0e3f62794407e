Laufold hold_loose: the hold bench at a looser integration than the converter decks'
* The circuit and its measures are benches/inc/hold.inc; this deck takes the trapezoidal rule where the converter
* decks take Gear (inc/integration.inc; trtol 1 as theirs): no damping of the latches' stiff nodes, under which
* held decisions of the earlier comparators jumped (design failures, item 21). The held bits must not depend on it.
* (At ngspice's default trtol of 7 the decisions themselves go wrong inside the 11 to 17 ns strobes: design
* failures, item 40; that setting is not used for any deck of the converter.)
.include inc/hold.inc
.option klu method=trap trtol=1
.end

Laufold hold_loose: the hold bench at a looser integration than the converter decks'
* The circuit and its measures are benches/inc/hold.inc; this deck keeps the converter decks' charge floor
* (chgtol = 1e-16 C, inc/integration.inc) but takes ngspice's default trtol of 7 where they run at 1, so its
* steps are longer: the held bits must not depend on the step.
.include inc/hold.inc
.option klu method=trap chgtol=1e-16 trtol=7
.end

Laufold hold_loose: the hold bench at a looser integration than the converter decks'
* The circuit and its measures are benches/inc/hold.inc; this deck integrates as the converter decks do
* (inc/integration.inc) but at ngspice's default trtol of 7, where they run at 1, so its steps are longer: the
* held bits must not depend on the step.
.include inc/hold.inc
.include inc/integration.inc
.end

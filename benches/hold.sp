Laufold hold: later comparators write each decision in their strobe and hold it, at the converter decks' integration
* The circuit and its measures are benches/inc/hold.inc (its header says what it prints); this deck integrates as
* the converter decks do (inc/integration.inc), with trtol 1 as their XSPICE devices set it.
.include inc/hold.inc
.include inc/integration.inc
.option trtol=1
.end

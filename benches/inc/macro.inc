* The whole macro with the sequencer as its gate netlist on the kit's cell transistors (`make gates`); signoff
* supplies the gate netlist and its cells (signoff/laufold.toml, [spice] include).
.include core.inc
.include ../../spice/laufold.spice

* The whole macro with the sequencer as its gate netlist on the kit's cell transistors (`make gates`).
.include core.inc
.include ../../build/gates/hd_cells.spice
.include ../../build/gates/laufold_seq.spice
.include ../../spice/laufold.spice

A made-up sign-off folder for tests/test_datasheet.py: spec/values.csv in the layout that signoff writes,
with figures chosen to exercise the electrical table (a row met and unmet, several samples, corners not run,
a sigma over samples, a command bench).
It holds no record of a real run.
`spec/sine/tt/cells.spice` holds only the line by which signoff marks an extracted stage 1 in a run's cells,
so that the sine row is labelled extracted although its netlist column says schematic.

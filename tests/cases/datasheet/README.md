A made-up sign-off folder for tests/test_datasheet.py: spec/values.csv in the layout that signoff writes,
with figures chosen to exercise the electrical table (a row met and unmet, several samples, corners not run).
It holds no record of a real run.

* The cells of bench sine (made up for tests/test_datasheet.py: only these two lines)
* fold_stage1, extracted by Magic

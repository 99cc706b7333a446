Test cases for tests/test_spice.py and tests/test_devices.py, after the output of ngspice-45: measures.log (good, failed and garbled `name = value` lines) and three wrdata files, each broken one way (iv_garbled.txt: a row that is not numbers; iv_short.txt: two rows; iv_three_columns.txt: a row of three columns where two were written). The wrdata files hold no comment line, because a comment would itself be a garbled row.

# ngspice output cases

These cases for tests/test_spice.py and tests/test_devices.py follow the output of ngspice-45.

| file | case |
|---|---|
| measures.log | good, failed and garbled `name = value` lines |
| iv_garbled.txt | a wrdata row that is not numbers |
| iv_short.txt | two rows, too few for a sweep |
| iv_three_columns.txt | a row of three columns where two were written |

The wrdata files carry no comment line, because a comment would itself be a garbled row.

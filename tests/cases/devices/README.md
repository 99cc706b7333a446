# Device facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.devices.facts`, which `python -m predriver size lidar_pulse` calls to fill its device cache, with ngspice-45 and sky130A under $PDK_ROOT, and copied here unchanged.

Each file holds the device facts of the g5v0d10v5 pair at one corner of signoff/lidar_pulse.limits.toml, at a 5 V swing and L = 0.5 um (cache key g5v0d10v5_sw5V_l0.5um). A fresh run of all seven corners into a scratch cache gave byte-identical files. tests/test_devices.py reruns tt_27 and compares (marker spice).

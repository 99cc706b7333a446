# Device facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.facts.buffer.facts`, which `python -m predriver size lidar_pulse` calls to fill its device cache, with ngspice-45 and sky130A under $PDK_ROOT, and copied here unchanged.

Each file holds the device facts of the g5v0d10v5 pair at one corner of signoff/lidar_pulse.limits.toml, at a 5 V swing and L = 0.5 um (cache key g5v0d10v5_sw5V_l0.5um). A fresh run of all seven corners into a scratch cache gave byte-identical files. tests/test_devices.py reruns tt_27 and compares (marker spice).

ss_125_low.json belongs to the project's own corner (ss at 125 C with res and cap low, the [[corner]] of configs/lidar_pulse.toml). It was copied unchanged from build/lidar_pulse/devices/g5v0d10v5_sw5V_l0.5um/ss_125_low.json, and a fresh run of that corner alone into a scratch cache gave a byte-identical file. It is also byte-identical to ss_125.json, as expected, because these facts come from MOS devices only and the passive corner does not touch them.

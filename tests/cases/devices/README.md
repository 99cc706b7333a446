Generated files (JSON holds no comment, so this line says it): device facts of the g5v0d10v5 pair (swing 5 V, L = 0.5 um, cache key g5v0d10v5_sw5V_l0.5um), one file per corner of signoff/lidar_pulse.limits.toml, written by predriver.devices.facts (the call that `python -m predriver size lidar_pulse` makes to fill build/devices/g5v0d10v5_sw5V_l0.5um/CORNER.json) with ngspice-45 and the kit under $PDK_ROOT/sky130A, and copied here unchanged; a fresh run into a scratch cache gave byte-identical files. tests/test_devices.py reruns tt_27 and compares (marker spice).

# Device facts at the low supply's swing

The JSON files here are generated and can hold no comment, so this note says so. They hold the same facts as tests/cases/devices/, the g5v0d10v5 pair of the HO buffer at L = 0.5 um, measured at a 4.5 V swing (vboot_low of configs/lidar_pulse.toml) instead of 5 V. The receiver's stage model and the pulse sizing read them for the low supply's points, where the HO buffer and the latch's loads run on HB - HS = 4.5 V.

There is one file for each corner of configs/lidar_pulse.toml. They were written by `predriver.facts.buffer.facts(corners, 4.5, 0.5, cache)`, the call that `python -m predriver size lidar_pulse` makes besides the one at 5 V, with ngspice-45 and sky130A under $PDK_ROOT. Each file is a copy of the cache file that `buffer.path(corner, 4.5, 0.5, "build/lidar_pulse/devices")` names, renamed to `CORNER.json`, with its content unchanged, and each was compared with cmp against that cache file and found the same. Tests that need a filled cache copy these files to the names that `buffer.path()` gives for the low swing.

ss_125_low.json is byte-identical to ss_125.json, as in tests/cases/devices/, because the passive corner does not touch these facts. tests/test_devices.py checks the set against the 5 V one and reruns tt_27 at 4.5 V, comparing within 1e-6 relative (marker spice).

# Device facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.facts.buffer.facts`, the function that `python -m predriver size lidar_pulse` calls to fill build/lidar_pulse/devices/buffer/, with ngspice-45 and sky130A under $PDK_ROOT. Each file is a copy of the tool's cache file `CORNER-KEY.json` renamed to `CORNER.json`, with its content unchanged.

Each file holds the device facts of the g5v0d10v5 pair at one corner of configs/lidar_pulse.toml, at a 5 V swing and L = 0.5 um. The tool keys its cache file on the deck, every model file that the deck reaches, the run's .spiceinit and the ngspice program (predriver/facts/cache.py). Tests that need a filled cache copy these files to the names that `buffer.path()` gives, so they never repeat the key rule.

The set was checked again when the cache keys were introduced. `buffer.facts(..., jobs=1)` measured all eight corners into an empty scratch cache, and each new file was compared with cmp against the file here and found the same, so no file was replaced. `python -m predriver size lidar_pulse --out` on that scratch cache then sized from it without starting ngspice. tests/test_devices.py reruns tt_27 and compares within 1e-6 relative (marker spice).

ss_125_low.json belongs to the project's own corner (ss at 125 C with res and cap low, the [[corner]] of configs/lidar_pulse.toml). It is byte-identical to ss_125.json, as expected, because these facts come from MOS devices only and the passive corner does not touch them.

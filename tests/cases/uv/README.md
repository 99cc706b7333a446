# Under-voltage detector facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.facts.detector.facts(config, cache)`, the function that `python -m predriver size lidar_pulse` calls to fill build/lidar_pulse/devices/uv_detector/, with ngspice-45 and sky130A under $PDK_ROOT. Each file is a copy of the tool's cache file `CORNER-KEY.json` renamed to `CORNER.json`, its content unchanged and compared again with cmp. There is one file for each corner of configs/lidar_pulse.toml. The sizes in that run are the detector's constants in predriver/sizing/latch.py (diode 0.42/4 um, forty 0.42/4 um sink nfets, sensing nfets 0.42/10 um, fifteen 0.42/4 um load pfets, inverters 0.42/0.84 um) and the latch's NOR sizes of the configuration (1 and 4 um).

Each file holds, in A and V with HB - HS swept from 0 to 6 V in `step` = 0.1 V:

- `diode_i`, the diode pfet's current over its source-gate voltage in `diode_step` = 0.01 V steps, its body on its source;
- `sink_i`, `sense_i` and `hold_i`, one row per HB - HS, each over G from HS up to one step past HB: the sink stack from G with its gates at HB, the sensing nfet and the second path (MUH through MUE, MUE's gate at HB), both with their drain X on a replica of the first inverter with its input on its output;
- `load_i`, the load stack into that X, `load_low_i`, the load into HS, and `x_v`, X itself;
- `v_tn` and `v_tp`, the gate-source voltages of the latch's nfet and pfet, each diode-connected at 100 nA per square.

Tests that size with a filled cache copy these files to the names that `detector.path()` gives. tests/test_uv_detector.py measures tt_27 again and compares every fact within 1e-6 relative (marker spice).

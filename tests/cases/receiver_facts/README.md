# Receiver facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.facts.receiver.facts(config, cache)`, the function that `python -m predriver size lidar_pulse` calls to fill build/lidar_pulse/devices/receiver/, with ngspice-45 and sky130A under $PDK_ROOT. Each file is a copy of the tool's cache file `CORNER-KEY.json` renamed to `CORNER.json`, with its content unchanged. The limiter in that run is the one of configs/lidar_pulse.toml (pair_w = 4 um, 2 um diodes and three 0.42/20 um bias pfets in series from the top rail into REF).

There is one file for each corner of configs/lidar_pulse.toml: the seven of signoff/lidar_pulse.limits.toml and the project's own ss_125_low. Each corner is measured at two supplies with the gate, limiter and resistor sizes of the configuration's [receiver] section.

At the nominal supply (the corner's VDD, 1.8 V, and vboot = 5 V), the top level of each file holds:

- the level-shift pair's drain current per um at the VDD gate drive (W = 10 um, Vds from 0 to 10.5 V in 0.1 V steps, one list per length: `pair_vds_step`, `pair_i_per_um`);
- the res_high_po and cap_mim_m3_1 figures (`rsh_per_um`, `r_heads`, `c_res_per_um`, `c_mim_area`, `c_mim_perimeter`), which do not move with the supply, measured at the configured res_w (0.35 um);
- the thresholds of the blocking inverter, accepting NOR and latch NOR as depths below HB (`v_block`, `v_accept`, `v_latch`);
- the swing limiter: the current per um of a follower nfet (W = 10 um, L = 0.5 um) whose gate sits on the limiter's REF, its source swept from HS to vboot in 0.05 V steps (`follower_step`, `follower_i_per_um`, 101 values), REF above HS (`v_ref`), the current of the series bias pfets (`i_bias`) and the gate charge per um that a follower draws from REF as its source steps from the top rail to 0.4 V (`q_follower`).

Under the key `low` sit the same supply-dependent facts measured again at the low supply (VDD = vdd_low = 1.62 V, vboot = vboot_low = 4.5 V): `v_block`, `v_accept`, `v_latch`, `v_ref`, `i_bias`, `q_follower`, the pair table at 1.62 V gate drive and the follower table, whose sweep there runs to 4.5 V (91 values).

The tool keys its cache file on both decks, every model file that they reach, the run's .spiceinit and the ngspice program (predriver/facts/cache.py). Tests that need a filled cache copy these files to the names that `receiver.path()` gives.

The set was checked again when the cache keys were introduced. `receiver.facts(config, cache, jobs=1)` measured all eight corners into an empty scratch cache, and each new file was compared with cmp against the file here and found the same, so no file was replaced. tests/test_receiver_facts.py reruns tt_27 at both supplies and compares within 1e-6 relative (marker spice).

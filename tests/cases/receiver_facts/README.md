# Receiver facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.facts.receiver.facts(config, cache)`, the function that `python -m predriver size lidar_pulse` calls to fill build/lidar_pulse/devices/receiver/, with ngspice-45 and sky130A under $PDK_ROOT. Each file is a copy of the tool's cache file `CORNER-KEY.json` renamed to `CORNER.json`, with its content unchanged. The sizes in that run are those of configs/lidar_pulse.toml (pair_w = 4 um, 2 um limiter diodes and fifteen 0.42/4 um bias pfets in series from the top rail into REF, the accepting NOR at 1/6 um and the latch's NOR2 at 1/4 um).

There is one file for each corner of configs/lidar_pulse.toml: the seven of signoff/lidar_pulse.limits.toml and the project's own ss_125_low. Each corner is measured at two supplies with the gate, limiter and resistor sizes of the configuration's [receiver] section.

At the nominal supply (the corner's VDD, 1.8 V, and vboot = 5 V), the top level of each file holds:

- the level-shift pair's drain current per um at the VDD gate drive, taken on a device of the configured pair_w (4 um), because a narrow device carries more per um (Vds from 0 to 10.5 V in 0.1 V steps, one list per length: `pair_vds_step`, `pair_i_per_um`);
- the res_high_po and cap_mim_m3_1 figures (`rsh_per_um`, `r_heads`, `c_res_per_um`, `c_mim_area`, `c_mim_perimeter`), which do not move with the supply, measured at the configured res_w (0.35 um);
- the thresholds of the blocking inverter, accepting NOR and latch NOR as depths below HB (`v_block`, `v_accept`, `v_latch`);
- the swing limiter: the current per um of a follower nfet (W = 10 um, L = 0.5 um) whose gate sits on the limiter's REF, its source swept from HS to vboot in 0.05 V steps (`follower_step`, `follower_i_per_um`, 101 values), REF above HS (`v_ref`), the current of the series bias pfets (`i_bias`) and the gate charge per um that a follower draws from REF as its source steps from the top rail to 0.4 V (`q_follower`);
- the stage models' gate tables, described below;
- the pair's current per um over its gate at the configured width, described below.

The gate tables hold the DC current in A that a gate drives into its output, positive where it pulls the output up. Each is a list of rows, one per output voltage, and each row holds one value per voltage of the driven input, both from HS to the top rail in `gate_step` = 0.25 V steps (21 x 21 at 5 V). The other inputs sit at HS, and each NOR has its pfets in series from the top rail in reverse input order, as predriver.netlist draws it.

| fact | gate | driven input | sizes (um) |
|---|---|---|---|
| `accept_i` | accepting NOR2 of the filter | D, next to the output | nfets 1, pfets 6 |
| `latch_set_i` | latch NOR2 (S, Q to QB) | S, next to the output | nfets 1, pfets 4 |
| `latch_rise_i` | latch NOR3 (R, UV, QB to Q), Q rising | QB, next to the top rail | nfets 1, pfets 6 |
| `latch_reset_i` | latch NOR3, Q falling | R, next to the output | nfets 1, pfets 6 |

`pair_gate_i_per_um` holds, for each pair length, two lists of the pair's drain current per um over its gate voltage from 0 to VDD in `pair_gate_step` = 0.05 V steps (37 values), at the two drain biases of `pair_gate_vds` (vboot and 2 vboot, where a pulse starts at HS = 0 and at HS = vboot). The level-shift delay scales the pair's drive by these while SET ramps up.

Under the key `low` sit the facts that move with the supply, measured again at the low supply (VDD = vdd_low = 1.62 V, vboot = vboot_low = 4.5 V): the thresholds, the limiter's facts, the pair table at 1.62 V gate drive, the follower table (91 values to 4.5 V), the gate tables (19 x 19 to 4.5 V) and the pair's gate table at drain biases of 4.5 and 9 V. The gate sweep there runs in the same 0.05 V steps and so stops at 1.6 V (33 values), short of VDD. tests/test_receiver_facts.py lists this as a miss.

The tool keys its cache file on both decks, every model file that they reach, the run's .spiceinit and the ngspice program (predriver/facts/cache.py). Tests that need a filled cache copy these files to the names that `receiver.path()` gives.

The set was replaced when the stage tables were added and the pair was measured at its configured width, and again when the bias stack became fifteen 4 um pfets. The files were copied unchanged from build/lidar_pulse/devices/receiver/ after `python -m predriver size lidar_pulse`, and each was compared again with cmp against the cache file that `receiver.path(corner, config, "build/lidar_pulse/devices")` names and found the same. tests/test_receiver_facts.py reruns tt_27 at both supplies and compares every fact, the stage tables included, within 1e-6 relative, and holds three points of the gate tables and one of the pair's gate table against operating points of gates drawn by predriver.netlist (marker spice).

# Logic facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.facts.logic.facts(config, cache, pair_l_um)`, the function that `python -m predriver size lidar_pulse` calls to fill build/lidar_pulse/devices/logic/, with ngspice-45 and sky130A under $PDK_ROOT. Each file is a copy of the tool's cache file `CORNER-KEY.json` renamed to `CORNER.json`, with its content unchanged.

There is one file for each corner of configs/lidar_pulse.toml: the seven of signoff/lidar_pulse.limits.toml and the project's own ss_125_low. Each holds ten times in seconds of the sky130_fd_sc_hd cells that the input stage and pulse generator are built from. The top level holds them at the nominal supply (the corner's VDD, 1.8 V, with the level-shift pair's drains at vboot = 5 V). Under the key `low` sit the same ten measured again at the low supply (VDD = vdd_low = 1.62 V, the pair's drains at vboot_low = 4.5 V). `logic.at_supply(facts, "low")` lays them over the nominal ones.

| Fact | Time |
|------|-------|
| stage_rise | an inv_1 output rising, loaded by its cap_mim_m3_1 and the next stage, 50 % to 50 % |
| stage_fall | an inv_1 output falling, with the same load |
| hold_rise | IN rising to the maj3_1 hold gate's output rising |
| hold_fall | IN falling to the hold gate's output falling |
| set_rise | the hold gate's output rising to SET rising (and2b_1) |
| set_fall | the delayed line input rising to SET falling |
| rst_rise | the hold gate's output falling to RST rising (and2b_1) |
| rst_fall | the delayed line input falling to RST falling |
| set_edge | SET rising from 10 % to 90 % of VDD at the pair's gate |
| rst_edge | RST rising from 10 % to 90 % of VDD at the pair's gate |

The stage delays are averaged over the third and fourth stages of a chain of six inv_1, each into a square cap_mim_m3_1 of the [pulse] stage_cap_side (5 um), so the line's load follows the corner's cap section. The hold gate drives two such stages and both edge gates, and each edge gate drives the gate of one level-shift nfet_g5v0d10v5 of the [receiver] pair_w at the pair's sized length. The pulse sizing now runs after the level shifter's, so the decks take that length, 0.6 um for lidar_pulse as cells/lidar_pulse/level_shifter_lidar_pulse.spice has it, and a changed length gives other decks and another cache key. The two decks of a corner differ only in the supply, the input levels and the thresholds of the measures.

The runs set ng_nomodcheck, as every run of the tool does. tests/test_logic_facts.py shows that inv_1, maj3_1 and and2b_1 pass BSIM4's parameter check at the ss corners with the check left on, while dlygate4sd3_1 fails it, which is why netlist.BARRED_LOGIC refuses that cell.

The tool keys its cache file on both decks, every model file that they reach, the sky130_fd_sc_hd netlist, the run's .spiceinit and the ngspice program (predriver/facts/cache.py). Tests that need a filled cache copy these files to the names that `logic.path()` gives for the 0.6 um pair.

The set was replaced when the edges were added and the pair took its sized length in place of 0.5 um. The files were copied unchanged from build/lidar_pulse/devices/logic/ after `python -m predriver size lidar_pulse`, and each was compared again with cmp against the cache file that `logic.path(corner, config, "build/lidar_pulse/devices", 0.6)` names and found the same. Against the set they replaced, the stage and hold delays differ by at most 3e-5 relative, while the edge gates' delays are 2 % to 5 % longer behind the longer pair. At the low supply the times are 12 % to 38 % longer than at the nominal one. tests/test_logic_facts.py reruns tt_27 at both supplies and compares within 1e-6 relative. Two second decks at tt_27 check them (marker spice): a chain of five inv_1 on 5 um MIM loads at 1.62 V gives both stage delays within 2 % of the committed low ones, and one and2b_1 on a 0.2 ns input ramp into the pair gives SET's edge within 3 % at each supply.

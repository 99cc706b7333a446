# Logic facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.facts.logic.facts(config, cache)`, which `python -m predriver size lidar_pulse` calls to fill build/lidar_pulse/devices/logic/, with ngspice-45 and sky130A under $PDK_ROOT, and copied here unchanged after that run.

There is one file for each corner of configs/lidar_pulse.toml: the seven of signoff/lidar_pulse.limits.toml and the project's own ss_125_low. Each holds eight delays in seconds of the sky130_fd_sc_hd cells that the input stage and pulse generator are built from, measured at the corner's VDD between 50 % crossings.

| Fact | Delay |
|------|-------|
| stage_rise | an inv_1 output rising, loaded by its cap_mim_m3_1 and the next stage |
| stage_fall | an inv_1 output falling, with the same load |
| hold_rise | IN rising to the maj3_1 hold gate's output rising |
| hold_fall | IN falling to the hold gate's output falling |
| set_rise | the hold gate's output rising to SET rising (and2b_1) |
| set_fall | the delayed line input rising to SET falling |
| rst_rise | the hold gate's output falling to RST rising (and2b_1) |
| rst_fall | the delayed line input falling to RST falling |

The stage delays are averaged over the third and fourth stages of a chain of six inv_1, each into a square cap_mim_m3_1 of the [pulse] stage_cap_side (5 um), so the line's load follows the corner's cap section. The hold gate drives two such stages and both edge gates, and each edge gate drives the gate of one level-shift nfet_g5v0d10v5 of the [receiver] pair_w at L = 0.5 um.

The runs set ng_nomodcheck, as every run of the tool does. tests/test_logic_facts.py shows that inv_1, maj3_1 and and2b_1 pass BSIM4's parameter check at the ss corners with the check left on, while dlygate4sd3_1 fails it, which is why netlist.BARRED_LOGIC refuses that cell.

Each file was compared with cmp against its source in build/lidar_pulse/devices/logic/ and found the same. No second, independent run into a scratch cache was made for this set, so no byte-identical rerun is claimed. tests/test_logic_facts.py reruns tt_27 and compares within 1e-6 relative (marker spice).

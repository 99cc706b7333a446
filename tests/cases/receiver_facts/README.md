# Receiver facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.receiver_facts.facts(config, cache)`, which `python -m predriver size lidar_pulse` calls to fill build/lidar_pulse/devices/receiver/, with ngspice-45 and sky130A under $PDK_ROOT, and copied here unchanged.

There is one file for each corner of configs/lidar_pulse.toml: the seven of signoff/lidar_pulse.limits.toml and the project's own ss_125_low. Each holds the level-shift pair's drain current per um at 1.8 V gate drive (W = 10 um, Vds from 0 to 10.5 V in 0.1 V steps, one list per length), the res_high_po and cap_mim_m3_1 figures and the thresholds of the blocking inverter, accepting NOR and latch NOR as depths below HB, all measured at a 5 V swing with the gate sizes of the configuration's [receiver] section.

A fresh call of `receiver_facts.facts` for all eight corners into a scratch cache gave byte-identical files. tests/test_receiver_facts.py reruns tt_27 and compares within 1e-6 relative (marker spice).

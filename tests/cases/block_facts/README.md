# Block facts

The JSON files here are generated and can hold no comment, so this note says so. They were written by `predriver.facts.block.facts`, the function that `python -m predriver size lidar_pulse` calls to fill build/lidar_pulse/devices/block/, with ngspice-45 and sky130A under $PDK_ROOT, on 2026-12-23, from the cells with C_f as two 7.1 um squares in series and the 6.1 um hold capacitors. Each file is a copy of the tool's cache file `CORNER-KEY.json` renamed to `CORNER.json`, with its content unchanged.

The sizing runs the whole block on the schematic twice to centre the low side's line, so there are two sets with one file for each corner of configs/lidar_pulse.toml.

| Folder | Block run with |
|--------|----------------|
| pass1 | the untrimmed line, R_f's copy at the filter's 50 um |
| pass2 | the trim that pass 1 chose, 13 um off R_f's copy (37 um) |

From pass 2 the sizing chose the trim of build/lidar_pulse/sizing.json, 11.5 um (R_f's copy at 38.5 um), with 0.7 um level-up pull-ups. No block run holds that last line, because the trim of the second pass is taken from the model of the trim's sensitivity and is not simulated again.

Each file holds four runs of 94 ns, at the nominal supply (the corner's VDD, 1.8 V, and VCC = HB - HS = vboot = 5 V) and at the low one (vdd_low = 1.62 V, vboot_low = 4.5 V), each with HS at 0 and at HB - HS. The runs are named `nominal_hs0`, `nominal_hs5`, `low_hs0` and `low_hs4.5`. Both inputs rise at 22.1 ns and fall at 72.1 ns (the midpoints of their edges), and HO and LO drive the configuration's 10 pF.

| Fact | Time in s |
|------|-----------|
| ho_on | HI rising to HO - HS rising through half of HB - HS |
| ho_off | HI falling to HO - HS falling through half of HB - HS |
| lo_on | LI rising to LO rising through half of VCC |
| lo_off | LI falling to LO falling through half of VCC |
| up_on | EL rising through half of VDD to the level-up's U rising through half of VCC |
| up_off | ELB rising through half of VDD to U falling through half of VCC |
| missed | the count of those crossings that never came within their edge's window |

Every run here has a missed count of 0. The tool keys its cache file on the four decks, every model and cell file that they reach (the netlists of every cell of the block are in the decks), the run's .spiceinit and the ngspice program (predriver/facts/cache.py), so a change to any cell gives other keys.

Each file was compared with cmp against the cache file of its corner and found the same. The pass 1 and pass 2 files are those whose names `cache.path` gives for the block's netlist with the untrimmed line and with the 13 um trim. tests/test_sizing_low_side.py replays both passes from these files and reaches 13 um and then 11.5 um, and tests/test_netlist.py compares the committed low side cell with the one that replay gives.

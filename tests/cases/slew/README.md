# Slew bench cases

stand_in.spice stands in for the high side and the block in tests/test_slew_bench.py. It is included in place of their netlists around benches/lidar_pulse/slew.sp, slew_in_pulse.sp and slew_slow.sp, and needs none of the kit's models.

| parameter | case |
|---|---|
| delay_ns, level1 to level4 | HO - HS takes each level (0 or 1, times vboot) delay_ns after the HI edges at 20, 41, 62 and 83 ns |
| flip_on_ns, flip_off_ns | HO inverted between the two times |
| glitch_ns, glitch_v, glitch2_ns, glitch2_v | two 1 ns steps added to HO - HS |

The stand-in takes its edges from the benches' timelines. slew.sp reads the in-pulse cases at 31.3, 51.8, 72.8 and 99.9 ns and holds HO in the windows 31.5 to 41, 52 to 62 and 73 to 83 ns; slew_in_pulse.sp reads at 40.9, 61.9, 82.9 and 99.9 ns; slew_slow.sp reads at 51.9 and 89.9 ns and holds HO from 51.9 to 90 ns. A change to a timeline must be copied here.

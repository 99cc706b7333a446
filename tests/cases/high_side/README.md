# High-side bench cases

These files serve tests/test_high_side_bench.py. The stand-ins are included in place of the high side's netlist around benches/lidar_pulse/high_side.sp, high_side_stages.sp or short_low.sp and need none of the kit's models. hold_gate.sp is a bench of its own, run on the committed cells with the kit's models.

| file | case |
|---|---|
| switching_stand_in.spice | HO - HS as a fixed waveform with the delays, 10 to 90 % edges, 20 ns pulse width and short-pulse levels given by the test |
| stages_stand_in.spice | SET and Y as pulses of known start and width, for the stage bench's probes |
| short_low_stand_in.spice | HO - HS held at level0 to level4 over the five reads of benches/short_low.sp (61.5, 101.5, 141.5, 181.5 and 225.5 ns) |
| hold_gate.sp | input_stage_lidar_pulse alone on benches/high_side_drive.sp, printing Y's width for the 20 ns pulse and for the 1, 2, 3 and 5 ns pulses |
| cut_high_side.spice | a subcircuit line with three of its six ports |
| not_spice.spice | a file that is not SPICE |

The stand-ins and hold_gate.sp place their edges and windows from the drive's timeline in benches/high_side_drive.sp. HI crosses vdd/2 at 22.1 ns, 22.1 ns plus half a period and 94.1 ns, the short pulses start at 136, 176, 216 and 256 ns, and high_side.sp reads HO - HS at 175.5, 215.5, 255.5 and 295.5 ns. high_side.sp runs to 296 ns and high_side_stages.sp to 176 ns, and an edge placed past the end of the run never comes. A change to the timeline must be copied here.

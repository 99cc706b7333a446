# Receiver bench cases

These files stand in for the floating receiver in tests/test_receiver_bench.py. Each is included in place of the cell's netlist around benches/lidar_pulse/receiver.sp, receiver_slew.sp, receiver_stages.sp or receiver_common_mode.sp, and none needs the kit's models.

| file | case |
|---|---|
| switching_stand_in.spice | HO - HS as a fixed waveform with the delays and 10 to 90 % edges given by the test, and D_set and D_rst dropping to given levels above HS through their pulses |
| slew_stand_in.spice | HO - HS following the slew bench's pulses after a given delay, scaled, offset, and with one triangular glitch |
| stages_stand_in.spice | the stage bench's inner nodes (OK, S and Q on the set path, OK, R and Q on the reset path) stepping at the stage times given by the test, with HO - HS following Q |
| common_mode_stand_in.spice | HO - HS stepping to given states at 30, 45 and 80 ns, around the common-mode bench's reads at 39.9, 59.9 and 89.9 ns |
| cut_receiver.spice | a subcircuit line with three of its six ports |
| not_spice.spice | a file that is not SPICE |

The stand-ins place their edges from the benches' own timelines (SET and RST crossing vdd/2 at 10.1 and 60.1 ns in receiver.sp and receiver_stages.sp, which runs to 120 ns, and at 5.1, 60.1, 120.1 and 160.1 ns in receiver_slew.sp), so a change to a timeline must be copied here.

* stand-in high side for benches/high_side.sp: HO - HS is a fixed waveform with known delays, edges and levels
* HI crosses vdd/2 at 22.1 ns, 22.1 ns + 0.5 / freq and 94.1 ns, so on_ns and off_ns count from there
* the 20 ns pulse's HO is pulse_ns wide, and HO - HS is held at left1 to left4 over each short-pulse read
* an edge placed past the run's end (296 ns) never comes
.subckt high_side_lidar_pulse HI HO VDD HB HS GND
BHO HO HS v = max({vboot} * max(v(first), v(long)), v(left))
VFIRST first 0 pwl(0 0 {(22.1 + on_ns - 0.625 * edge_ns) * 1n} 0 {(22.1 + on_ns + 0.625 * edge_ns) * 1n} 1
+ {22.1n + 0.5 / freq + (off_ns - 0.625 * edge_ns) * 1n} 1 {22.1n + 0.5 / freq + (off_ns + 0.625 * edge_ns) * 1n} 0)
VLONG long 0 pwl(0 0 {(94.1 + on_ns - 0.625 * edge_ns) * 1n} 0 {(94.1 + on_ns + 0.625 * edge_ns) * 1n} 1
+ {(94.1 + on_ns + pulse_ns - 0.625 * edge_ns) * 1n} 1 {(94.1 + on_ns + pulse_ns + 0.625 * edge_ns) * 1n} 0)
VLEFT left 0 pwl(0 0 155.5n 0 155.6n {left1} 175.6n {left1} 175.7n 0
+ 195.5n 0 195.6n {left2} 215.6n {left2} 215.7n 0
+ 235.5n 0 235.6n {left3} 255.6n {left3} 255.7n 0
+ 275.5n 0 275.6n {left4} 295.6n {left4} 295.7n 0)
RHI HI GND 1meg
RVDD VDD GND 1meg
.ends high_side_lidar_pulse

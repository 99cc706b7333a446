* stand-in high side for benches/high_side.sp: HO - HS is a fixed waveform with known delays, edges and levels
* HI crosses vdd/2 at 18.1 ns, 18.1 ns + 0.5 / freq and 86.1 ns, so on_ns and off_ns count from there
* the 20 ns pulse's HO is pulse_ns wide, and HO - HS is held at left1 to left4 over each short-pulse read
* an edge placed past the run's end (250 ns) never comes
.subckt high_side_lidar_pulse HI HO VDD HB HS GND
BHO HO HS v = max({vboot} * max(v(first), v(long)), v(left))
VFIRST first 0 pwl(0 0 {(18.1 + on_ns - 0.625 * edge_ns) * 1n} 0 {(18.1 + on_ns + 0.625 * edge_ns) * 1n} 1
+ {18.1n + 0.5 / freq + (off_ns - 0.625 * edge_ns) * 1n} 1 {18.1n + 0.5 / freq + (off_ns + 0.625 * edge_ns) * 1n} 0)
VLONG long 0 pwl(0 0 {(86.1 + on_ns - 0.625 * edge_ns) * 1n} 0 {(86.1 + on_ns + 0.625 * edge_ns) * 1n} 1
+ {(86.1 + on_ns + pulse_ns - 0.625 * edge_ns) * 1n} 1 {(86.1 + on_ns + pulse_ns + 0.625 * edge_ns) * 1n} 0)
VLEFT left 0 pwl(0 0 134.5n 0 134.6n {left1} 154.6n {left1} 154.7n 0
+ 165.5n 0 165.6n {left2} 185.6n {left2} 185.7n 0
+ 196.5n 0 196.6n {left3} 216.6n {left3} 216.7n 0
+ 227.5n 0 227.6n {left4} 247.6n {left4} 247.7n 0)
RHI HI GND 1meg
RVDD VDD GND 1meg
.ends high_side_lidar_pulse

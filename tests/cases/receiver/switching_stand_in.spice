* stand-in receiver for benches/receiver.sp: HO - HS is a fixed waveform with known delays and edges
* the bench's SET and RST cross vdd/2 at 10.1 ns and 60.1 ns, so on_ns and off_ns count from there
* on_ns, off_ns and edge_ns (10 to 90 %) are given as .param lines by the test
.subckt receiver_lidar_pulse SET RST HO HB HS GND
VHO HO HS pwl(0 0 {(10.1 + on_ns - 0.625 * edge_ns) * 1n} 0 {(10.1 + on_ns + 0.625 * edge_ns) * 1n} {vboot}
+ {(60.1 + off_ns - 0.625 * edge_ns) * 1n} {vboot} {(60.1 + off_ns + 0.625 * edge_ns) * 1n} 0)
RSET SET GND 1meg
RRST RST GND 1meg
.ends receiver_lidar_pulse

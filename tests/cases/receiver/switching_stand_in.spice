* stand-in receiver for benches/receiver.sp: HO - HS is a fixed waveform with known delays and edges
* the bench's SET and RST cross vdd/2 at 10.1 ns and 60.1 ns, so on_ns and off_ns count from there
* on_ns, off_ns and edge_ns (10 to 90 %) are given as .param lines by the test
* D_set and D_rst sit at HB and drop to d_set_v and d_reset_v above HS through their 8 ns pulses; a test's own
* .param lines, which come later, replace these
.param d_set_v = 0.7
.param d_reset_v = 0.9
.subckt receiver_lidar_pulse SET RST HO HB HS GND
VHO HO HS pwl(0 0 {(10.1 + on_ns - 0.625 * edge_ns) * 1n} 0 {(10.1 + on_ns + 0.625 * edge_ns) * 1n} {vboot}
+ {(60.1 + off_ns - 0.625 * edge_ns) * 1n} {vboot} {(60.1 + off_ns + 0.625 * edge_ns) * 1n} 0)
VDS ds HS pwl(0 {vboot} 10.2n {vboot} 10.4n {d_set_v} 18.2n {d_set_v} 18.4n {vboot})
VDR dr HS pwl(0 {vboot} 60.2n {vboot} 60.4n {d_reset_v} 68.2n {d_reset_v} 68.4n {vboot})
RSET SET GND 1meg
RRST RST GND 1meg
.ends receiver_lidar_pulse

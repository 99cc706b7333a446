* stand-in high side for benches/high_side_stages.sp: its SET and Y nodes carry pulses of known widths
* SET crosses vdd/2 at set_at_ns and stays high set_ns, Y at y_at_ns for y_ns
* a pulse placed past the run's end (176 ns) never comes
.subckt high_side_lidar_pulse HI HO VDD HB HS GND
VSET set GND pwl(0 0 {(set_at_ns - 0.1) * 1n} 0 {(set_at_ns + 0.1) * 1n} {vdd}
+ {(set_at_ns + set_ns - 0.1) * 1n} {vdd} {(set_at_ns + set_ns + 0.1) * 1n} 0)
VY y GND pwl(0 0 {(y_at_ns - 0.1) * 1n} 0 {(y_at_ns + 0.1) * 1n} {vdd}
+ {(y_at_ns + y_ns - 0.1) * 1n} {vdd} {(y_at_ns + y_ns + 0.1) * 1n} 0)
RHO HO HS 1meg
RHI HI GND 1meg
.ends high_side_lidar_pulse

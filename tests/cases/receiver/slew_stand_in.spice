* stand-in receiver for benches/receiver_slew.sp: HO - HS follows the bench's pulses after delay_ns
* ho_gain scales that response and ho_base is added, so 0 and 0 give HO stuck low, 0 and vboot stuck high
* a 1 ns triangle of glitch_v (signed) peaks at glitch_ns, on top of the response
.subckt receiver_lidar_pulse SET RST HO HB HS GND
BHO HO HS v = {ho_base} + {ho_gain} * v(resp) + v(bump)
VRESP resp 0 pwl(0 0 {(5.1 + delay_ns - 0.5) * 1n} 0 {(5.1 + delay_ns + 0.5) * 1n} {vboot}
+ {(60.1 + delay_ns - 0.5) * 1n} {vboot} {(60.1 + delay_ns + 0.5) * 1n} 0
+ {(120.1 + delay_ns - 0.5) * 1n} 0 {(120.1 + delay_ns + 0.5) * 1n} {vboot}
+ {(160.1 + delay_ns - 0.5) * 1n} {vboot} {(160.1 + delay_ns + 0.5) * 1n} 0)
VBUMP bump 0 pwl(0 0 {(glitch_ns - 0.5) * 1n} 0 {glitch_ns * 1n} {glitch_v} {(glitch_ns + 0.5) * 1n} 0)
RSET SET GND 1meg
RRST RST GND 1meg
.ends receiver_lidar_pulse

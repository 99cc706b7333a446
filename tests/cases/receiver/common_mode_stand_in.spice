* stand-in receiver for benches/receiver_common_mode.sp: HO - HS is vboot times state, which takes state1 at 30 ns,
* state2 at 45 ns and state3 at 80 ns; the bench reads HO at 39.9, 59.9 and 89.9 ns
.subckt receiver_lidar_pulse SET RST HO HB HS GND
BHO HO HS v = {vboot} * v(state)
VSTATE state 0 pwl(0 0 30n 0 30.1n {state1} 45n {state1} 45.1n {state2} 80n {state2} 80.1n {state3})
RSET SET GND 1meg
RRST RST GND 1meg
.ends receiver_lidar_pulse

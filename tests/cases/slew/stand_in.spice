* stand-in high side and block for the slew benches: HO - HS follows a fixed waveform of known states and glitches
* HO - HS is vboot times |follow - flip| plus glitch: follow takes level1 to level4 delay_ns after the HI edges at 20,
* 41, 62 and 83 ns, flip inverts the state from flip_on_ns to flip_off_ns, and glitch adds glitch_v for 1 ns at
* glitch_ns and glitch2_v at glitch2_ns; a time past the run's end (100 ns) never comes
.subckt high_side_lidar_pulse HI HO VDD HB HS GND
BHO HO HS v = {vboot} * abs(v(follow) - v(flip)) + v(glitch)
VFOLLOW follow 0 pwl(0 0 {(20 + delay_ns) * 1n} 0 {(20.1 + delay_ns) * 1n} {level1}
+ {(41 + delay_ns) * 1n} {level1} {(41.1 + delay_ns) * 1n} {level2}
+ {(62 + delay_ns) * 1n} {level2} {(62.1 + delay_ns) * 1n} {level3}
+ {(83 + delay_ns) * 1n} {level3} {(83.1 + delay_ns) * 1n} {level4})
VFLIP flip 0 pwl(0 0 {flip_on_ns * 1n} 0 {(flip_on_ns + 0.1) * 1n} 1 {flip_off_ns * 1n} 1
+ {(flip_off_ns + 0.1) * 1n} 0)
VGLITCH glitch 0 pwl(0 0 {glitch_ns * 1n} 0 {(glitch_ns + 0.1) * 1n} {glitch_v} {(glitch_ns + 1) * 1n} {glitch_v}
+ {(glitch_ns + 1.1) * 1n} 0 {glitch2_ns * 1n} 0 {(glitch2_ns + 0.1) * 1n} {glitch2_v} {(glitch2_ns + 1) * 1n} {glitch2_v}
+ {(glitch2_ns + 1.1) * 1n} 0)
RHI HI GND 1meg
RVDD VDD GND 1meg
.ends high_side_lidar_pulse
.subckt predriver_lidar_pulse HI LI HO LO VDD VCC HB HS GND
XHI HI HO VDD HB HS GND high_side_lidar_pulse
RLI LI GND 1meg
RLO LO GND 1meg
RVCC VCC GND 1meg
.ends predriver_lidar_pulse

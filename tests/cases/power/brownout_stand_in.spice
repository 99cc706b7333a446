* stand-in high side for the brownout bench: HO - HS is before_v from 50 ns to 2.3 us, after_v from 2.4 to 2.55 us
* and fresh_v from 3.1 us on, else 0
.subckt high_side_lidar_pulse HI HO VDD HB HS GND
VHO HO HS pwl(0 0 50n 0 51n {before_v} 2.3u {before_v} 2.301u 0 2.4u 0 2.401u {after_v} 2.55u {after_v}
+ 2.551u 0 3.1u 0 3.101u {fresh_v})
RHI HI GND 1meg
RVDD VDD GND 1meg
.ends high_side_lidar_pulse

* stand-in high side for benches/short_low.sp: HO - HS is held at level0 to level4 over each of the five reads
.subckt high_side_lidar_pulse HI HO VDD HB HS GND
VHO HO HS pwl(0 0 60n 0 60.1n {level0} 62n {level0} 62.1n 0 100n 0 100.1n {level1} 102n {level1} 102.1n 0
+ 140n 0 140.1n {level2} 142n {level2} 142.1n 0 180n 0 180.1n {level3} 182n {level3} 182.1n 0
+ 224n 0 224.1n {level4})
RHI HI GND 1meg
RVDD VDD GND 1meg
.ends high_side_lidar_pulse

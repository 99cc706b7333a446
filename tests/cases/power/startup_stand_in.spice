* stand-in block for the startup bench: HO - HS and LO sit at 0 but for one 1 us step each
* HO - HS is ho_v from ho_at_us to ho_at_us + 1 us and ho2_v from ho2_at_us on for 1 us, else 0; LO the same
.subckt predriver_lidar_pulse HI LI HO LO VDD VCC HB HS GND
VHO HO HS pwl(0 0 {ho_at_us * 1u} 0 {ho_at_us * 1u + 1n} {ho_v} {(ho_at_us + 1) * 1u} {ho_v}
+ {(ho_at_us + 1) * 1u + 1n} 0 {ho2_at_us * 1u} 0 {ho2_at_us * 1u + 1n} {ho2_v} {(ho2_at_us + 1) * 1u} {ho2_v}
+ {(ho2_at_us + 1) * 1u + 1n} 0)
VLO LO GND pwl(0 0 {lo_at_us * 1u} 0 {lo_at_us * 1u + 1n} {lo_v} {(lo_at_us + 1) * 1u} {lo_v}
+ {(lo_at_us + 1) * 1u + 1n} 0)
RHI HI GND 1meg
RLI LI GND 1meg
RVDD VDD GND 1meg
RVCC VCC GND 1meg
RHB HB HS 1meg
.ends predriver_lidar_pulse

* high side cut short: its subcircuit line has three of the six ports
.subckt high_side_lidar_pulse HI HO VDD
RHO HO 0 1k
.ends high_side_lidar_pulse

* receiver cut short: its subcircuit line has three of the six ports
.subckt receiver_lidar_pulse SET RST HO
RHO HO 0 1k
.ends receiver_lidar_pulse

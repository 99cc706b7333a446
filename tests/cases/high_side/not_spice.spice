this is not a netlist
{"cell": "high_side_lidar_pulse", "ports": 6}

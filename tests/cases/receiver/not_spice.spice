this is not a netlist
{"cell": "receiver_lidar_pulse", "ports": 6}

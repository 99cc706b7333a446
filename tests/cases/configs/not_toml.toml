# unclosed string, not TOML
name = "lidar_pulse"
spec = "signoff/lidar_pulse.limits.toml
[load]
cload = "10 pF"

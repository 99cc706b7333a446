# Test case for tests/test_config.py: a configuration that is not TOML (an unclosed string).
name = "lidar_pulse"
spec = "signoff/lidar_pulse.limits.toml
[load]
cload = "10 pF"

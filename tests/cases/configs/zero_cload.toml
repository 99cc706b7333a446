# Test case for tests/test_config.py: a copy of configs/lidar_pulse.toml with a load of 0 pF; loading it must raise ConfigError naming load.cload.
name = "lidar_pulse"
spec = "signoff/lidar_pulse.limits.toml"

[load]
cload = "0 pF"
freq = "10 MHz"

[supplies]
vcc = "5 V"
vboot = "5 V"
vdd = "1.8 V"

[margins]
# The final stage is sized for an edge of (edge limit) / edge at the weakest corner.
edge = 1.5

[buffer]
l = "0.5 um"          # gate length of the g5v0d10v5 devices (the kit's least)
first_wn = "1 um"     # nfet width of the first stage: the load that the latch output drives
finger_max = "5 um"   # widest finger drawn
input_edge = "0.4 ns" # 10-90 % edge of the latch output into IN (benches/buffer.sp drives IN so)

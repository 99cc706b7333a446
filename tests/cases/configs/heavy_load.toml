# a second configuration for tests/test_outputs.py: lidar_pulse at the 50 pF of motor_predriver
name = "heavy_load"
spec = "signoff/motor_predriver.limits.toml"

[load]
cload = "50 pF"
freq = "10 MHz"

[supplies]
vcc = "5 V"
vboot = "5 V"
vdd = "1.8 V"

[margins]
edge = 1.5

[buffer]
l = "0.5 um"
first_wn = "1 um"
finger_max = "5 um"
input_edge = "0.4 ns"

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
[receiver]
pair_w = "2.1 um"
res_w = "0.35 um"
clamp_w = "1 um"
block_wn = "0.42 um"
block_ln = "5 um"
block_wp = "4 um"
accept_wn = "1 um"
accept_wp = "6 um"
latch_wn = "1 um"
latch_wp = "4 um"
cf_side = "5 um"
wire_c = "2 fF"
slew_v_per_ns = 5
swing_margin = 1.4
window_margin = 1.5
filter_margin = 1.5
delay_share = "8 ns"
hs_share = "1 ns"

[pulse]
stage_cap_side = "5 um"
margin = 2.0
recovery_margin = 2.0

[[corner]]
name = "ss_125_low"
process = "ss"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

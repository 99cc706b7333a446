# configs/lidar_pulse.toml with a load of 0 pF, which must fail naming load.cload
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
# final stage sized for the edge limit over this
edge = 1.5

[buffer]
l = "0.5 um"          # least g5v0d10v5 length
first_wn = "1 um"     # first-stage nfet, the latch's load
finger_max = "5 um"   # widest finger
input_edge = "0.4 ns" # 10-90 % at IN, as benches/buffer.sp drives it

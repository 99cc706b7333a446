# configs/lidar_pulse.toml with a load of -1 pF, which must fail naming load.cload
name = "lidar_pulse"
# corners and limits, whose parameters must match cload, freq, vcc and vboot
spec = "signoff/lidar_pulse.limits.toml"

[load]
cload = "-1 pF"
freq = "10 MHz"

[supplies]
vcc = "5 V"
vboot = "5 V"
vdd = "1.8 V"
# the low end of the supply range: the logic library's least VDD and a bootstrap supply 10 % down
vdd_low = "1.62 V"
vboot_low = "4.5 V"

[margins]
# final stage sized for the edge limit over this
edge = 1.5

[buffer]
l = "0.5 um"          # least g5v0d10v5 length
first_wn = "1 um"     # first-stage nfet, the latch's load
finger_max = "5 um"   # widest finger
input_edge = "0.4 ns" # 10-90 % at IN, as benches/buffer.sp drives it

[receiver]
pair_w = "4 um"         # about ten times the least width, so the pair's current is set by its length
res_w = "0.35 um"
clamp_w = "1 um"
block_wn = "0.42 um"
block_ln = "5 um"       # weak nfet puts the blocking threshold near HB
block_wp = "4 um"
accept_wn = "1 um"
accept_wp = "6 um"
latch_wn = "1 um"
latch_wp = "4 um"
cf_side = "7.1 um"  # each of the two MIM squares of C_f in series
wire_c = "2 fF"
slew_v_per_ns = 5
swing_margin = 1.4
window_margin = 1.5
filter_margin = 1.5
delay_share = "8 ns"     # of the 15 ns, the rest is for the input stage and pulse generator
hs_share = "1 ns"
# swing limiter: a follower from HB holds each D node above REF, two diode drops over HS
limiter_diode_w = "2 um"
limiter_diode_l = "0.5 um"
limiter_bias_w = "0.42 um"
limiter_bias_l = "4 um"
limiter_bias_count = 15  # in series, about 1.5 uA from HB; 4 um devices, as the latch's long stacks (design review B6)
clamp_margin = "0.3 V"
ref_droop = "0.15 V"

[pulse]
stage_cap_side = "5 um"  # the line's MIM loads follow the cap corner, as C_f does
margin = 2.0
recovery_margin = 2.0
# room on each floating net in the stage times that Tp covers, for the layout's wiring and the stage
# models, which run up to 8 % short on t_f (doc/lidar_pulse/receiver_predictions.md)
wiring = "5 fF"

# ss hot with low passives: the weakest pair into the smallest R_L
[[corner]]
name = "ss_125_low"
process = "ss"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

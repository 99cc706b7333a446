"""Receiver sizes and made-up device facts of the sizing tests' hand figures."""

# the sizes of configs/lidar_pulse.toml when the swing limiter came in, written out so that the hand figures
# do not follow its edits

from predriver import config

RECEIVER = config.Receiver(
    pair_w_um=4.0, res_w_um=0.35, clamp_w_um=1.0, block_wn_um=0.42, block_ln_um=5.0, block_wp_um=4.0,
    accept_wn_um=1.0, accept_wp_um=6.0, latch_wn_um=1.0, latch_wp_um=4.0, cf_side_um=5.0, wire_c=2e-15,
    slew=5e9, swing_margin=1.4, window_margin=1.5, filter_margin=1.5, delay_share=6e-9, hs_share=1e-9,
    limiter_diode_w_um=4.0, limiter_diode_l_um=0.5, limiter_bias_w_um=0.42, limiter_bias_l_um=20.0,
    limiter_bias_count=1, clamp_margin=0.2, ref_droop=0.15)

# F/um and A/um
MOS = {"i_fall_1090": 5e-4, "i_rise_1090": 2e-4, "i_fall_50": 6e-4, "i_rise_50": 3e-4,
       "cg_n": 1.6e-15, "cg_p": 1.4e-15, "cd_n": 0.6e-15, "cd_p": 0.5e-15}

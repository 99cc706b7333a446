* stand-in receiver for benches/receiver_stages.sp: the stage bench's inner nodes step at known times
* the bench's SET and RST cross vdd/2 at 10.1 ns and 60.1 ns (10 MHz), and each node crosses half swing the
* sum of its path's stage times later, given as .param lines by the test; HO - HS follows Q
* a stage placed past the run's end (120 ns) never comes
.subckt stages_filter_stand_in HS
VOKS oks HS pwl(0 0 {(10.1 + accept_ns - 0.1) * 1n} 0 {(10.1 + accept_ns + 0.1) * 1n} {vboot})
VOKR okr HS pwl(0 0 {(60.1 + accept_reset_ns - 0.1) * 1n} 0 {(60.1 + accept_reset_ns + 0.1) * 1n} {vboot})
.ends stages_filter_stand_in
.subckt receiver_lidar_pulse SET RST HO HB HS GND
XPF HS stages_filter_stand_in
VS s HS pwl(0 0 {(10.1 + accept_ns + filter_ns - 0.1) * 1n} 0 {(10.1 + accept_ns + filter_ns + 0.1) * 1n} {vboot})
VR r HS pwl(0 0 {(60.1 + accept_reset_ns + filter_reset_ns - 0.1) * 1n} 0
+ {(60.1 + accept_reset_ns + filter_reset_ns + 0.1) * 1n} {vboot})
VQON qon 0 pwl(0 0 {(10.1 + accept_ns + filter_ns + latch_ns - 0.1) * 1n} 0
+ {(10.1 + accept_ns + filter_ns + latch_ns + 0.1) * 1n} 1)
VQOFF qoff 0 pwl(0 0 {(60.1 + accept_reset_ns + filter_reset_ns + latch_reset_ns - 0.1) * 1n} 0
+ {(60.1 + accept_reset_ns + filter_reset_ns + latch_reset_ns + 0.1) * 1n} 1)
BQ q HS v = {vboot} * v(qon) * (1 - v(qoff))
EHO HO HS q HS 1
VDS ds HS 0.5
VDR dr HS 0.6
RSET SET GND 1meg
RRST RST GND 1meg
.ends receiver_lidar_pulse

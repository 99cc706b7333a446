# The receiver before swing control

These five netlists are the receiver's cells of lidar_pulse (ho_buffer, level_shifter, pulse_filter,
rs_latch and receiver) as `python -m predriver netlist lidar_pulse` generated them before swing control,
equal to cells/lidar_pulse/ at commit 6a01842. The level shifter is the bare pair MS, MR with its res_high_po
loads XRS, XRR from HB (ports SET RST DS DR HB GND); nothing limits how far a D node falls but the filter's
clamp MCLS, MCLR one junction below HS.

tests/test_device_voltages.py runs benches/lidar_pulse/receiver.sp on them at ff_m40, HS = 5 V. The set pulse
pulls DS, and the reset pulse DR, down onto the clamp, so HB - D reaches about 5.85 V (design review D1 found
HB - D = 5.84 V there). The device-voltage check fails the run and names

- the filter's pfets whose gates are on D, MBSP, MBRP, MASP1 and MARP1 (xdut.xpf.xmbsp, ...), with
  gate-source about 5.85 V against the 5.5 V of sky130_fd_pr__pfet_g5v0d10v5, and
- the load resistors XRS, XRR (xdut.xls.xrs, xdut.xls.xrr), with |V_r0 - V_r1| about 5.85 V against the 5.0 V of
  sky130_fd_pr__res_high_po.

The same run gives the hand figure of the tests: at rest, before the set pulse at 10 ns, MS's drain sits at
HB = HS + vboot = 10.0 V through its load and its source and body at GND, so its drain-source and its drain
junction's reverse figure are both 10.0 V, and its gate-source peaks at SET's 1.8 V.

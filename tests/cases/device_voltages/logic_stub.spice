* own input of tests/test_device_voltages.py: a stand-in for one sky130_fd_sc_hd cell, with a node named as the kit names them

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A a_1_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_1_2# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

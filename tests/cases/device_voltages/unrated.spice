* own input of tests/test_device_voltages.py: a kit device that the check's table does not rate
.subckt top A Y HB HS
XMN Y A HS HS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XNV Y A HS HS sky130_fd_pr__nfet_05v0_nvt L=0.9 W=1
.ends top

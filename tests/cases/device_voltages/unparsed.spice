* own input of tests/test_device_voltages.py: a plain resistor card, which the flattener does not understand
.subckt top A Y HB HS
XMN Y A HS HS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
R1 A Y 1k
.ends top

* own input of tests/test_device_voltages.py: two levels of cells, a logic cell from an included file,
* a continuation line, parameters and the ground node inside a cell
.include logic_stub.spice
.param wn = 1
.subckt pair IN OUT HB HS
XMN OUT IN HS HS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wn}
XMP OUT IN HB
+ HB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XR HB mid 0 sky130_fd_pr__res_high_po w=0.35 l=10
.ends pair
.subckt top A Y HB HS VDD GND
XI1 A n1 HB HS pair
XI2 n1 Y HB HS pair
XC Y HS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XG A GND GND VDD VDD g sky130_fd_sc_hd__inv_1
.ends top

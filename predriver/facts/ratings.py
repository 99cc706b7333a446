"""The kit's voltage ratings of the devices the project draws, which the sizing and the device-voltage check read."""

# Ratings: the SKY130 PDK documentation, "Device Details", each device's section and its list "Operating
# Voltages where SPICE models are valid" ("Operating ranges where SPICE models are valid" for the resistors).
# Figures in V. A junction's reverse figure is the far end of its V_BS range, its forward figure the near end:
# +0.3 V on the 1.8 V nfet and -0.1 V on the 1.8 V pfets. The g5v0d10v5 ranges start at 0 V and give no forward
# figure at all; a limit of 0 V is passed by the few mV that every switching node of a transient run overshoots
# its rail, so the project holds their forward bias to 0.3 V, the forward end that the 1.8 V NMOS FET's range
# gives. That figure is the project's, not a rating of the kit.
#
# | model (sky130_fd_pr__) | section | V_GS | V_GB | V_GD | V_DS | source junction reverse | drain junction reverse | junction forward |
# |---|---|---|---|---|---|---|---|---|
# | nfet_g5v0d10v5 | 5.0V/10.5V NMOS FET | 5.5 | 5.5 | 10.5 | 10.5 | 5.5 | 10.5 | 0.3 (project) |
# | pfet_g5v0d10v5 | 5.0V/10.5V PMOS FET | 5.5 | 5.5 | 10.5 | 10.5 | 5.5 | 10.5 | 0.3 (project) |
# | nfet_01v8 | 1.8V NMOS FET | 1.95 | 1.95 | 1.95 | 1.95 | 1.95 | 1.95 | 0.3 |
# | pfet_01v8 | 1.8V PMOS FET | 1.95 | 1.95 | 1.95 | 1.95 | 1.95 | 1.95 | 0.1 |
# | pfet_01v8_hvt | 1.8V high-VT PMOS FET | 1.95 | 1.95 | 1.95 | 1.95 | 1.95 | 1.95 | 0.1 |
#
# | model (sky130_fd_pr__) | section | across the device | to the third terminal |
# |---|---|---|---|
# | res_high_po | P+ poly precision resistors | abs(V_r0 - V_r1) 5.0 | none: b sits under field oxide, not a junction |
# | cap_mim_m3_1 | MiM capacitors | abs(V_c0 - V_c1) 5.0 | (two terminals) |
#
# The g5v0d10v5 sections give V_DS to 11.0 V, the range of the model; the devices are held to 10.5 V, the drain
# voltage of the sections' titles, across drain-source, gate-drain and the drain junction. The 1.8 V devices'
# gate-body and gate-drain figures take their sections' one V_GS figure. The documentation gives the
# res_high_po's third terminal no rating: its voltage to each end is reported and not judged.

NO_RATING = None  # reported, not judged
G5 = (5.5, 5.5, 10.5, 10.5, 5.5, 10.5, 0.3)
# model, kind, section of "Device Details", ratings in V in the order of the device-voltage check's COLUMNS[kind]
RATING_TABLE = (
    ("sky130_fd_pr__nfet_g5v0d10v5", "nfet", "5.0V/10.5V NMOS FET", G5),
    ("sky130_fd_pr__pfet_g5v0d10v5", "pfet", "5.0V/10.5V PMOS FET", G5),
    ("sky130_fd_pr__nfet_01v8", "nfet", "1.8V NMOS FET", (1.95, 1.95, 1.95, 1.95, 1.95, 1.95, 0.3)),
    ("sky130_fd_pr__pfet_01v8", "pfet", "1.8V PMOS FET", (1.95, 1.95, 1.95, 1.95, 1.95, 1.95, 0.1)),
    ("sky130_fd_pr__pfet_01v8_hvt", "pfet", "1.8V high-VT PMOS FET", (1.95, 1.95, 1.95, 1.95, 1.95, 1.95, 0.1)),
    ("sky130_fd_pr__res_high_po", "res", "P+ poly precision resistors", (5.0, NO_RATING)),
    ("sky130_fd_pr__cap_mim_m3_1", "cap", "MiM capacitors", (5.0,)),
)

# the figures the sizing holds its own nodes to
MIM_RATING_V = next(figures[0] for model, _, _, figures in RATING_TABLE if model == "sky130_fd_pr__cap_mim_m3_1")
G5_FORWARD_V = G5[-1]

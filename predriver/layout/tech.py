"""SKY130 layers and the design rules that the layout generators follow, defined once.

Every length is in um, on the 0.005 um manufacturing grid. Each rule names the kit rule it
follows, as the kit's decks name it:
  - KLayout: $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc (the deck signoff runs),
    and for rules that this deck does not code, the kit's older full deck sky130A.lydrc
    beside it (hvdifftap.*, hvntm.3..6a, poly.4..8, licon.7..15, n/psdm.5a, npc.4);
  - Magic: $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, section drc, style drc(full),
    which holds the MV (5 V) diffusion, tap, well and deep n-well rules.
Where the two name a rule differently, both names are given. Current densities come from the
kit's technology LEF ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef).
"""

GRID = 0.005  # manufacturing grid, um (x.1b OFFGRID)
DBU = 0.001  # GDS database unit, um

# ---------------------------------------------------------------- GDS layers (layer, datatype)
DNWELL = (64, 18)  # deep n-well
NWELL = (64, 20)
DIFF = (65, 20)  # diffusion (source / drain)
TAP = (65, 44)  # well and substrate taps
POLY = (66, 20)
LICON = (66, 44)  # contact from diff, tap and poly to li1
LI1 = (67, 20)
MCON = (67, 44)  # li1 to met1
MET1 = (68, 20)
VIA1 = (68, 44)  # met1 to met2
MET2 = (69, 20)
NSDM = (93, 44)  # n+ source/drain implant
PSDM = (94, 20)  # p+ source/drain implant
NPC = (95, 20)  # nitride poly cut, over every poly contact
HVI = (75, 20)  # thick-oxide (5 V) marker
HVNTM = (125, 20)  # 5 V n-tip implant around MV n+ diffusion
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MET1_LABEL = (68, 5)  # Magic reads 68/5 as a met1 label
MET1_PIN = (68, 16)  # and 68/16 as a met1 port
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

LAYERS = {
    "dnwell": DNWELL, "nwell": NWELL, "diff": DIFF, "tap": TAP, "poly": POLY, "licon": LICON,
    "li1": LI1, "mcon": MCON, "met1": MET1, "via1": VIA1, "met2": MET2, "nsdm": NSDM,
    "psdm": PSDM, "npc": NPC, "hvi": HVI, "hvntm": HVNTM,
    "li1_label": LI1_LABEL, "li1_pin": LI1_PIN, "met1_label": MET1_LABEL, "met1_pin": MET1_PIN,
    "met2_label": MET2_LABEL, "met2_pin": MET2_PIN,
}
# label and pin layers of each metal that carries a port
PIN_LAYERS = {"li1": (LI1_LABEL, LI1_PIN), "met1": (MET1_LABEL, MET1_PIN), "met2": (MET2_LABEL, MET2_PIN)}

# ---------------------------------------------------------------- deep n-well and wells
DNW_WIDTH = 3.0  # dnwell.1 (KLayout) / dnwell.2 (Magic)
DNW_SPACE = 6.3  # dnwell.2 (KLayout) / dnwell.3 (Magic)
NWELL_DNW_OUT = 0.4  # nwell.5a (Magic nwell_missing): n-well past the DNW edge, outside
NWELL_DNW_IN = 1.03  # nwell.6 (KLayout; Magic nwell_missing, "nwell.5a, 7"): n-well over the DNW edge, inside
DNW_NWELL_SPACE = 4.5  # nwell.7: DNW to an n-well that does not ring it
NWELL_WIDTH = 0.84  # nwell.1
NWELL_SPACE = 1.27  # nwell.2a
HV_NWELL_SPACE = 2.0  # nwell.8 (Magic; hvnwell.8 in sky130A.lydrc): 5 V n-wells apart, or merged

# ---------------------------------------------------------------- thick oxide (5 V) marker
HVI_WIDTH = 0.6  # hvi.1
HVI_SPACE = 0.7  # hvi.2a
HVI_DIFF_ENC = 0.18  # hvdifftap.22: hvi around diff or tap
HVI_DIFF_SPACE = 0.18  # hvdifftap.23: hvi edge to diff or tap outside it
HVNTM_DIFF_ENC = 0.185  # hvntm.3: hvntm around MV n+ diffusion
HVNTM_WIDTH = 0.7  # hvntm.1
HVNTM_SPACE = 0.7  # hvntm.2
HVNTM_PTAP_SPACE = 0.185  # hvntm.6a (Magic hvntm_block: MV p-tap grown 0.185 cuts hvntm)

# ---------------------------------------------------------------- diffusion and taps (5 V)
DIFF_MV_WIDTH = 0.29  # difftap.14
GATE_MIN_W = 0.42  # difftap.2: transistor width
GATE_MIN_L_MV = 0.5  # poly.13 (Magic; hvpoly.13 in sky130A.lydrc): MV gate length
TAP_WIDTH = 0.15  # difftap.1
DIFF_MV_SPACE = 0.30  # difftap.15a
DIFF_MV_TAP_SPACE = 0.27  # difftap.3 (Magic: MV diffusion to MV tap)
NDIFF_PTAP_MV_SPACE = 0.37  # difftap.15b: MV n+ diffusion to MV p+ tap
NWELL_MV_TO_PTAP_SPACE = 0.76  # difftap.20 + difftap.17,19 (Magic): MV p+ diff or n+ tap in n-well to a p+ tap
HVNWELL_PDIFF_ENC = 0.33  # difftap.17: 5 V n-well around p+ diffusion
HVNWELL_NDIFF_SPACE = 0.43  # difftap.18: 5 V n-well to n+ diffusion
HVNWELL_NTAP_ENC = 0.33  # difftap.19: 5 V n-well around n+ tap
HVNWELL_PTAP_SPACE = 0.43  # difftap.20: 5 V n-well to p+ tap
LATCHUP_TAP_REACH = 15.0  # LU.2, LU.2.1, LU.3 (Magic): diffusion to its well's tap

# ---------------------------------------------------------------- implants
IMPLANT_DIFF_ENC = 0.125  # n/psdm.5a, 5b: nsdm / psdm around diff and tap
IMPLANT_WIDTH = 0.38  # nsdm.2, psdm.2
IMPLANT_SPACE = 0.38  # nsdm.1, psdm.1
IMPLANT_MIN_AREA = 0.265  # n/psdm.10a, 10b

# ---------------------------------------------------------------- poly
POLY_WIDTH = 0.15  # poly.1a
POLY_SPACE = 0.21  # poly.2
POLY_DIFF_SPACE = 0.075  # poly.4: field poly to diffusion
POLY_TAP_SPACE = 0.055  # poly.5: field poly to tap
GATE_TAP_SPACE = 0.30  # poly.6: gate to tap
SD_LENGTH = 0.25  # poly.7: diffusion past the gate
POLY_ENDCAP = 0.13  # poly.8: poly past the diffusion

# ---------------------------------------------------------------- licon and npc
LICON_SIZE = 0.17  # licon.1 (mr deck licon.3)
LICON_SPACE = 0.17  # licon.2
LICON_DIFF_ENC = 0.04  # licon.5a: diffusion around licon
LICON_DIFF_ENC_DIR = 0.06  # licon.5c (Magic): diffusion around licon, in one direction
LICON_TAP_ENC_DIR = 0.12  # licon.7: tap around licon, in one direction
LICON_GATE_SPACE = 0.055  # licon.11: diffusion licon to gate
LICON_POLY_ENC = 0.05  # licon.8: poly around licon
LICON_POLY_ENC_DIR = 0.08  # licon.8a: poly around licon, in one direction
POLY_LICON_DIFF_SPACE = 0.19  # licon.14: poly licon to diffusion
POLY_LICON_PDIFF_SPACE = 0.235  # licon.9 + psdm.5a (Magic): poly licon to p+ diffusion
NPC_LICON_ENC = 0.10  # licon.15: npc around poly licon
NPC_DIFF_LICON_SPACE = 0.09  # licon.13 (mr deck licon.4): npc to diffusion licon
NPC_GATE_SPACE = 0.09  # npc.4: npc to gate
NPC_WIDTH = 0.27  # npc.1
NPC_SPACE = 0.27  # npc.2

# ---------------------------------------------------------------- li1 and mcon
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_LICON_ENC_DIR = 0.08  # li.5: li1 around licon, in one direction
LI_MIN_AREA = 0.0561  # li.6, um2
MCON_SIZE = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
M1_MCON_ENC = 0.03  # m1.4
M1_MCON_ENC_DIR = 0.06  # m1.5: met1 around mcon, on two adjacent sides (Magic: in one direction)

# ---------------------------------------------------------------- met1, via1, met2
M1_WIDTH = 0.14  # m1.1
M1_SPACE = 0.14  # m1.2
M1_WIDE_SPACE = 0.28  # m1.3ab (Magic met1.3a, 3b): spacing to met1 wider than 3 um
M1_MIN_AREA = 0.083  # m1.6, um2
VIA1_SIZE = 0.15  # via.1a
VIA1_SPACE = 0.17  # via.2
M1_VIA1_ENC = 0.055  # via.4a
M1_VIA1_ENC_DIR = 0.085  # via.5a: on two adjacent sides
M2_WIDTH = 0.14  # m2.1
M2_SPACE = 0.14  # m2.2
M2_WIDE_SPACE = 0.28  # m2.3ab (Magic met2.3a, 3b)
M2_MIN_AREA = 0.0676  # m2.6, um2
M2_VIA1_ENC = 0.055  # m2.4
M2_VIA1_ENC_DIR = 0.085  # m2.5: on two adjacent sides

# ---------------------------------------------------------------- current (kit technology LEF, Tj = 90 C)
MET1_J_RMS = 6.1  # mA per um of met1 width, ACCURRENTDENSITY RMS
MET2_J_RMS = 6.1  # mA per um of met2 width, ACCURRENTDENSITY RMS
MET1_J_AVG = 2.8  # mA per um of met1 width, DCCURRENTDENSITY AVERAGE
MCON_I_AVG = 0.36  # mA per mcon, DCCURRENTDENSITY AVERAGE
VIA1_I_AVG = 0.29  # mA per via1, DCCURRENTDENSITY AVERAGE


def nm(um):
    """A length in um as integer database units (nm), which must lie on the 0.005 um grid."""
    value = round(um / DBU)
    if abs(value * DBU - um) > 1e-9 or value % round(GRID / DBU):
        raise ValueError(f"{um} um is not on the {GRID} um grid")
    return value


GRID_NM = round(GRID / DBU)


def snap_down(value_nm):
    """Largest grid point at or below a length in nm."""
    return value_nm // GRID_NM * GRID_NM


def snap_up(value_nm):
    """Smallest grid point at or above a length in nm."""
    return -((-value_nm) // GRID_NM) * GRID_NM

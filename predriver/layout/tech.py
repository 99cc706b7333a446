"""SKY130 layers, design rules and current densities of the layout generators, in um on the 0.005 um grid.

Rule names follow the kit's KLayout decks (sky130A_mr.drc, else the older sky130A.lydrc) and, where marked,
Magic's sky130A.tech style drc(full). Currents are from the sky130_fd_sc_hd technology LEF.
"""

GRID = 0.005  # x.1b
DBU = 0.001

# GDS layers
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)

# label and pin per metal
PIN_LAYERS = {"li1": (LI1_LABEL, LI1_PIN), "met1": (MET1_LABEL, MET1_PIN), "met2": (MET2_LABEL, MET2_PIN)}

# deep n-well and wells
DNW_WIDTH = 3.0  # dnwell.1 (KLayout), dnwell.2 (Magic)
DNW_SPACE = 6.3  # dnwell.2 (KLayout), dnwell.3 (Magic)
NWELL_DNW_OUT = 0.4  # nwell.5a (Magic nwell_missing)
NWELL_DNW_IN = 1.03  # nwell.6 (KLayout), nwell.5a, 7 (Magic nwell_missing)
DNW_NWELL_SPACE = 4.5  # nwell.7
NWELL_WIDTH = 0.84  # nwell.1
NWELL_SPACE = 1.27  # nwell.2a
HV_NWELL_SPACE = 2.0  # nwell.8 (Magic), hvnwell.8 (lydrc)

# thick oxide
HVI_WIDTH = 0.6  # hvi.1
HVI_SPACE = 0.7  # hvi.2a
HVI_DIFF_ENC = 0.18  # hvdifftap.22
HVI_DIFF_SPACE = 0.18  # hvdifftap.23
HVNTM_DIFF_ENC = 0.185  # hvntm.3
HVNTM_WIDTH = 0.7  # hvntm.1
HVNTM_SPACE = 0.7  # hvntm.2
HVNTM_PTAP_SPACE = 0.185  # hvntm.6a (Magic hvntm_block)

# 5 V diffusion and taps
DIFF_MV_WIDTH = 0.29  # difftap.14
GATE_MIN_W = 0.42  # difftap.2
GATE_MIN_L_MV = 0.5  # poly.13 (Magic), hvpoly.13 (lydrc)
TAP_WIDTH = 0.15  # difftap.1
DIFF_MV_SPACE = 0.30  # difftap.15a
DIFF_MV_TAP_SPACE = 0.27  # difftap.3 (Magic)
NDIFF_PTAP_MV_SPACE = 0.37  # difftap.15b
NWELL_MV_TO_PTAP_SPACE = 0.76  # difftap.20 + difftap.17, 19 (Magic)
HVNWELL_PDIFF_ENC = 0.33  # difftap.17
HVNWELL_NDIFF_SPACE = 0.43  # difftap.18
HVNWELL_NTAP_ENC = 0.33  # difftap.19
HVNWELL_PTAP_SPACE = 0.43  # difftap.20
LATCHUP_TAP_REACH = 15.0  # LU.2, LU.2.1, LU.3 (Magic)

# implants
IMPLANT_DIFF_ENC = 0.125  # n/psdm.5a, 5b
IMPLANT_WIDTH = 0.38  # nsdm.2, psdm.2
IMPLANT_SPACE = 0.38  # nsdm.1, psdm.1
IMPLANT_MIN_AREA = 0.265  # n/psdm.10a, 10b

# poly
POLY_WIDTH = 0.15  # poly.1a
POLY_SPACE = 0.21  # poly.2
POLY_DIFF_SPACE = 0.075  # poly.4
POLY_TAP_SPACE = 0.055  # poly.5
GATE_TAP_SPACE = 0.30  # poly.6
SD_LENGTH = 0.25  # poly.7
POLY_ENDCAP = 0.13  # poly.8

# licon and npc
LICON_SIZE = 0.17  # licon.1 (mr deck licon.3)
LICON_SPACE = 0.17  # licon.2
LICON_DIFF_ENC = 0.04  # licon.5a
LICON_DIFF_ENC_DIR = 0.06  # licon.5c (Magic)
LICON_TAP_ENC_DIR = 0.12  # licon.7
LICON_GATE_SPACE = 0.055  # licon.11
LICON_POLY_ENC = 0.05  # licon.8
LICON_POLY_ENC_DIR = 0.08  # licon.8a
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
POLY_LICON_PDIFF_SPACE = 0.235  # licon.9 + psdm.5a (Magic)
NPC_LICON_ENC = 0.10  # licon.15
NPC_DIFF_LICON_SPACE = 0.09  # licon.13 (mr deck licon.4)
NPC_GATE_SPACE = 0.09  # npc.4
NPC_WIDTH = 0.27  # npc.1
NPC_SPACE = 0.27  # npc.2

# li1 and mcon
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_LICON_ENC_DIR = 0.08  # li.5
LI_MIN_AREA = 0.0561  # li.6, um2
MCON_SIZE = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
M1_MCON_ENC = 0.03  # m1.4
M1_MCON_ENC_DIR = 0.06  # m1.5, two adjacent sides

# met1, via1 and met2
M1_WIDTH = 0.14  # m1.1
M1_SPACE = 0.14  # m1.2
M1_WIDE_SPACE = 0.28  # m1.3ab (Magic met1.3a, 3b)
M1_MIN_AREA = 0.083  # m1.6, um2
VIA1_SIZE = 0.15  # via.1a
VIA1_SPACE = 0.17  # via.2
M1_VIA1_ENC = 0.055  # via.4a
M1_VIA1_ENC_DIR = 0.085  # via.5a, two adjacent sides
M2_WIDTH = 0.14  # m2.1
M2_SPACE = 0.14  # m2.2
M2_WIDE_SPACE = 0.28  # m2.3ab (Magic met2.3a, 3b)
M2_MIN_AREA = 0.0676  # m2.6, um2
M2_VIA1_ENC = 0.055  # m2.4
M2_VIA1_ENC_DIR = 0.085  # m2.5, two adjacent sides

# current at Tj = 90 C
MET1_J_RMS = 6.1  # mA/um, ACCURRENTDENSITY RMS
MET2_J_RMS = 6.1  # mA/um, ACCURRENTDENSITY RMS
MET1_J_AVG = 2.8  # mA/um, DCCURRENTDENSITY AVERAGE
MCON_I_AVG = 0.36  # mA per cut, DCCURRENTDENSITY AVERAGE
VIA1_I_AVG = 0.29  # mA per cut, DCCURRENTDENSITY AVERAGE


def nm(um):
    """Length in um as integer nm, which must lie on the grid."""
    value = round(um / DBU)
    if abs(value * DBU - um) > 1e-9 or value % round(GRID / DBU):
        raise ValueError(f"{um} um is not on the {GRID} um grid")
    return value


GRID_NM = round(GRID / DBU)


def snap_down(value_nm):
    return value_nm // GRID_NM * GRID_NM


def snap_up(value_nm):
    return -((-value_nm) // GRID_NM) * GRID_NM

"""SG13G2 layers and the layout rules the project's generators draw to.

Layer numbers: the kit's KLayout layer properties (sg13g2.lyp). Rule names and values:
"SG13G2 Layout Rules", sections 5.1 to 5.19. Lengths are in database units of 1 nm on the kit's
5 nm grid. checks/geometry.py holds every constant here to a shape drawn at exactly its value.
"""

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "NWell": (31, 0),
}

# Rules (nm)
ACT_W = 150          # Act.a
ACT_S = 210          # Act.b
GAT_L = 130          # Gat.a1, Gat.a2
GAT_S = 180          # Gat.b
GAT_ENDCAP = 180     # Gat.c
GAT_ACT_S = 70       # Gat.d
CNT = 160            # Cnt.a
CNT_S = 180          # Cnt.b
CNT_ACT_ENC = 70     # Cnt.c
CNT_POLY_ENC = 70    # Cnt.d
CNT_POLY_ACT_S = 140 # Cnt.e  Cont on GatPoly to Activ
CNT_GATE_S = 110     # Cnt.f  Cont on Activ to GatPoly
M1_S = 180           # M1.b
M1_ENDCAP = 50       # M1.c1
V1 = 190             # V1.a
V1_S = 220           # V1.b
V1_M1_ENC = 10       # V1.c
V1_ENDCAP = 50       # V1.c1
M2_W = 200           # Mn.a
M2_S = 210           # Mn.b
V1_M2_ENC = 5        # Mn.c
V1_M2_ENDCAP = 50    # Mn.c1
VN = 190             # Vn.a  Via2, Via3
VN_ENC = 5           # Vn.c, Mn.c  metal on either side of Via2, Via3
VN_ENDCAP = 50       # Vn.c1, Mn.c1
MN_AREA = 144000     # Mn.d  nm2, Metal2 to Metal5
NW_ENC_NTIE = 240    # NW.e
NW_S_PTIE = 240      # NW.f
PSD_ENC_PACT_NW = 180  # pSD.c
PSD_ENC_PACT_PW = 30   # pSD.c1
PSD_S_NACT = 180     # pSD.d
PSD_S_NACT_NW = 30   # pSD.d1
PSD_ENC_PGATE = 300  # pSD.i

# Project drawing choices
STRAP_W = V1 + 2 * V1_M1_ENC    # Metal1 strap over a contact column, wide enough to take a Via1
PAD = CNT + 2 * CNT_POLY_ENC    # poly and Metal1 pad around one contact
RING_W = CNT + 2 * CNT_ACT_ENC  # guard-ring Activ and Metal1: one contact with Cnt.c on both sides


def snap(v):
    """Round to the kit's 5 nm grid."""
    return int(round(v / GRID)) * GRID


def snap_down(v):
    return (int(v) // GRID) * GRID

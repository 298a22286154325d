"""SG13G2 layers and the layout rules that the generators use.

Values are from the kit's layout rules document (SG13G2 Layout Rules, sections 5 and 6),
quoted by rule name. Lengths are in um on the 5 nm drawing grid (section 3.1).
"""

GRID = 0.005

# (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 0),
}

RULES = {
    # Activ
    "Act.a": 0.15,   # min width
    "Act.b": 0.21,   # min space
    "Act.c": 0.23,   # min source/drain extension past GatPoly
    "Act.d": 0.122,  # min area, um2
    # GatPoly
    "Gat.a": 0.13,   # min width
    "Gat.b": 0.18,   # min space
    "Gat.c": 0.18,   # min end cap over Activ
    "Gat.d": 0.07,   # min space to Activ
    "Gat.e": 0.09,   # min area, um2
    # pSD
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c1": 0.03,  # enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # space to unrelated N+Activ in PWell
    "pSD.j": 0.30,   # space to NFET gate
    "pSD.k": 0.25,   # min area, um2
    "pSD.n": 0.18,   # enclosure of p-type poly resistors
    # EXTBlock and SalBlock
    "EXTB.a": 0.31,
    "EXTB.b": 0.31,
    "Sal.a": 0.42,
    "Sal.b": 0.42,
    "Sal.c": 0.20,   # extension over GatPoly
    "Sal.d": 0.20,   # space to unrelated Activ or GatPoly
    "Sal.e": 0.20,   # space to Cont
    # Cont
    "Cnt.a": 0.16,   # width, exact
    "Cnt.b": 0.18,   # space
    "Cnt.b1": 0.20,  # space in an array larger than 4 x 4
    "Cnt.c": 0.07,   # Activ enclosure
    "Cnt.d": 0.07,   # GatPoly enclosure
    "Cnt.e": 0.14,   # Cont on GatPoly to Activ
    "Cnt.f": 0.11,   # Cont on Activ to GatPoly
    "Cnt.g1": 0.09,  # pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,  # pSD overlap of Cont on pSD-Activ
    # Metal1
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.00,
    "M1.c1": 0.05,   # endcap enclosure of Cont
    "M1.d": 0.09,    # min area, um2
    "M1.e": 0.22,    # space next to a line wider than 0.3 um over 1 um
    # Metal2 to Metal5
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    "Mn.e": 0.24,    # space next to a line wider than 0.39 um over 1 um
    # Via1 to Via4
    "V1.a": 0.19,    # width, exact
    "V1.b": 0.22,
    "V1.b1": 0.29,   # space in an array larger than 3 x 3
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.b1": 0.29,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    # NWell
    "NW.a": 0.62,    # min width
    "NW.e": 0.24,    # enclosure of an N+Activ tie
    # Rppd
    "Rppd.a": 0.50,  # min GatPoly width
    "Rppd.b": 0.18,  # pSD enclosure of GatPoly
    "Rppd.c": 0.20,  # SalBlock space to Cont, min and max
    "Rppd.d": 0.18,  # EXTBlock enclosure of GatPoly
    "Rppd.e": 0.50,  # min SalBlock length
    # latch-up
    "LU.b": 20.0,    # max space from N+Activ in PWell to a substrate tie
    "LU.d1": 6.0,    # max extension of substrate tie Activ beyond Cont
}

# sg13_lv_pmos rows and their NWell ties
RULES.update({
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to external N+Activ
    "NW.f": 0.24,    # NWell space to a substrate tie in P+Activ
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.d1": 0.03,  # pSD space to N+Activ in NWell
    "pSD.i": 0.30,   # pSD enclosure of a PFET gate
    "Gat.a2": 0.13,  # min PFET gate length
    "EXTB.c": 0.31,  # EXTBlock space to pSD
    "LU.a": 20.0,    # max space from P+Activ in NWell to an NWell tie
    "LU.d": 6.0,     # max extension of NWell tie Activ beyond Cont
})


# MIM capacitor and the via stack up to TopMetal1 (SG13G2 Layout Rules, sections 5.20 to 5.22 and 6.11)
LAYERS.update({
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
})

RULES.update({
    "Mn.f": 0.60,    # space next to a line wider than 10 um over 10 um
    # TopVia1, and Vmim in its place on a MIM
    "TV1.a": 0.42,   # width, exact
    "TV1.b": 0.42,   # space
    "TV1.c": 0.10,   # Metal5 enclosure
    "TV1.d": 0.42,   # TopMetal1 enclosure
    # TopMetal1
    "TM1.a": 1.64,   # min width
    "TM1.b": 1.64,   # min space or notch
    # MIM
    "MIM.a": 1.14,   # min width
    "MIM.b": 0.60,   # min space
    "MIM.c": 0.60,   # Metal5 enclosure
    "MIM.d": 0.36,   # enclosure of TopVia1
    "MIM.f": 1.30,   # min area of one device, um2
    "MIM.g": 5625.0, # max area of one device, um2
})


def snap(value):
    """value rounded to the drawing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    """value rounded up to the drawing grid."""
    steps = value / GRID
    return round((int(steps) + (steps > int(steps) + 1e-9)) * GRID, 3)

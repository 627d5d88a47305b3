"""Layout rule values of SG13G2 that the generators use, by rule name."""

# SG13G2 Layout Rules, sections 3.1, 5.1, 5.5 to 5.25, 6.3, 6.11, 7.2.2 and 7.3, in um
# (the areas M2.d, MIM.f and MIM.g in um2)
RULES = {
    "grid": 0.005,
    "NW.d1": 0.62,
    "NW.e": 0.24,
    "NW.f1": 0.62,
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "TGO.a": 0.27,
    "TGO.b": 0.27,
    "TGO.c": 0.34,
    "Gat.a3": 0.45,
    "Gat.a4": 0.40,
    "Gat.b": 0.18,
    "Gat.b1": 0.25,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "pSD.b": 0.31,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.j1": 0.40,
    "pSD.k": 0.25,      # um2
    "EXTB.b": 0.31,
    "EXTB.c": 0.31,
    "Sal.c": 0.20,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.00,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "M2.e_width": 0.39,
    "V1.b1": 0.29,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.b1": 0.29,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "TV2.a": 0.90,
    "TV2.b": 1.06,
    "TV2.c": 0.50,
    "TV2.d": 0.50,
    "TM2.a": 2.00,
    "TM2.b": 2.00,
    "TM2.bR": 5.00,
    "MIM.a": 1.14,
    "MIM.b": 0.60,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "MIM.f": 1.30,
    "MIM.g": 5625.0,
    "Rppd.a": 0.50,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,
    "LU.b": 20.0,
    "LU.d1": 6.0,
    "Slt.c": 30.0,
}

# Lengths at which the SG13G2 Process Specification (sections 2.4 and 2.5)
# rates VGS at 3.3 V. Gat.a3 and Gat.a4 allow shorter gates with no rating.
RATED_LENGTH = {
    "sg13_hv_nmos": 0.60,
    "sg13_hv_pmos": 0.50,
}

GRID_NM = 5


def nm(rule):
    """A rule value in integer nanometres."""
    return round(RULES[rule] * 1000)


def rated_length_nm(device):
    return round(RATED_LENGTH[device] * 1000)

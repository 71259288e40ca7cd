"""SG13G2 layers, grid and the layout rules that HIMPL's generators use.

Rule values are in µm and carry their names from the SG13G2 layout rules
document (Rev. 0.4). The npn13G2 interior is not disclosed there (section 6.1
says so); its dimensions are read off the kit's own layout of the device and
are kept apart, under NPN13G2.
"""

from dataclasses import dataclass

import klayout.db as kdb

KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 0.005


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int = 0

    @property
    def pin(self):
        return Layer(self.name + ".pin", self.number, 2)

    @property
    def label(self):
        return Layer(self.name + ".label", self.number, 25)


ACTIV = Layer("Activ", 1)
ACTIV_MASK = Layer("Activ.mask", 1, 20)
GATPOLY = Layer("GatPoly", 5)
CONT = Layer("Cont", 6)
NSD_BLOCK = Layer("nSD.block", 7, 21)
METAL1 = Layer("Metal1", 8)
METAL2 = Layer("Metal2", 10)
PSD = Layer("pSD", 14)
NWELL = Layer("NWell", 31)
THICKGATEOX = Layer("ThickGateOx", 44)
VIA1 = Layer("Via1", 19)
METAL3 = Layer("Metal3", 30)
VIA2 = Layer("Via2", 29)
METAL4 = Layer("Metal4", 50)
VIA3 = Layer("Via3", 49)
VIA4 = Layer("Via4", 66)
TRANS = Layer("TRANS", 26)
SALBLOCK = Layer("SalBlock", 28)
EMWIND = Layer("EmWind", 33)
MIM = Layer("MIM", 36)
HEATTRANS = Layer("HeatTrans", 51)
HEATRES = Layer("HeatRes", 52)
TEXT = Layer("TEXT", 63)
METAL5 = Layer("Metal5", 67)
EXTBLOCK = Layer("EXTBlock", 111)
TOPVIA1 = Layer("TopVia1", 125)
TOPMETAL1 = Layer("TopMetal1", 126)
TOPVIA2 = Layer("TopVia2", 133)
TOPMETAL2 = Layer("TopMetal2", 134)
POLYRES = Layer("PolyRes", 128)
VMIM = Layer("Vmim", 129)

RULES = {
    "Act.a": 0.15,    # min Activ width
    "Act.b": 0.21,    # min Activ space
    "Act.d": 0.122,   # min Activ area (µm²)
    "Cnt.a": 0.16,    # min and max Cont width
    "Cnt.b": 0.18,    # min Cont space
    "Cnt.b1": 0.20,   # min Cont space in a large array (ARRAY_ROWS), in one direction
    "Cnt.c": 0.07,    # min Activ enclosure of Cont
    "Cnt.d": 0.07,    # min GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # min Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # min Cont on Activ space to GatPoly
    "CntB.a": 0.16,   # min and max ContBar width
    "CntB.a1": 0.34,  # min ContBar length
    "CntB.b": 0.28,   # min ContBar space
    "CntB.b1": 0.36,  # min ContBar space along a long common run (COMMON_RUN)
    "CntB.b2": 0.22,  # min ContBar space to Cont
    "CntB.h1": 0.05,  # min Metal1 enclosure of ContBar
    "M1.a": 0.16,     # min Metal1 width
    "M1.b": 0.18,     # min Metal1 space
    "M1.c1": 0.05,    # min Metal1 endcap enclosure of Cont
    "M1.d": 0.09,     # min Metal1 area (µm²)
    "M1.e": 0.22,     # min Metal1 space where one line is wide (WIDE_LINE)
    "M1.f": 0.60,     # min Metal1 space where one line is very wide (WIDE_LINE)
    "Gat.a3": 0.45,   # min GatPoly width for channel length of 3.3 V NFET
    "Gat.a4": 0.40,   # min GatPoly width for channel length of 3.3 V PFET
    "Gat.c": 0.18,    # min GatPoly extension over Activ (end cap)
    "TGO.a": 0.27,    # min ThickGateOx extension over Activ
    "TGO.c": 0.34,    # min ThickGateOx extension over GatPoly over Activ
    "NW.c1": 0.62,    # min NWell enclosure of P+Activ inside ThickGateOx
    "NW.e": 0.24,     # min NWell enclosure of NWell tie not inside ThickGateOx
    "NW.e1": 0.62,    # min NWell enclosure of NWell tie inside ThickGateOx
    "pSD.c": 0.18,    # min pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # min pSD enclosure of P+Activ in PWell
    "pSD.d1": 0.03,   # min pSD space to N+Activ in NWell
    "pSD.i1": 0.40,   # min pSD enclosure of PFET gate inside ThickGateOx
    "Sal.c": 0.20,    # min SalBlock extension over Activ or GatPoly
    "Rppd.a": 0.50,   # min GatPoly width of rppd
    "Rppd.b": 0.18,   # min pSD enclosure of rppd GatPoly
    "Rppd.c": 0.20,   # min and max SalBlock space to Cont
    "Rppd.d": 0.18,   # min EXTBlock enclosure of rppd GatPoly
    "Rppd.e": 0.50,   # min SalBlock length
    "Mn.a": 0.20,     # min Metal2 to Metal5 width
    "Mn.b": 0.21,     # min Metal2 to Metal5 space or notch
    "Mn.c1": 0.05,    # min Metal2 to Metal5 endcap enclosure of the via below
    "Mn.d": 0.144,    # min Metal2 to Metal5 area (µm²)
    "Mn.e": 0.24,     # min Metal2 to Metal5 space where one line is wider than 0.39 µm
    "Mn.f": 0.60,     # min Metal2 to Metal5 space where one line is very wide (WIDE_LINE)
    "Slt.c": 30.0,    # max metal width without a slit
    "V1.a": 0.19,     # min and max Via1 width
    "V1.b": 0.22,     # min Via1 space
    "V1.b1": 0.29,    # min Via1 space in a large array (ARRAY_ROWS), in one direction
    "V1.c1": 0.05,    # min Metal1 endcap enclosure of Via1
    "Vn.a": 0.19,     # min and max Via2 to Via4 width
    "Vn.b": 0.22,     # min Via2 to Via4 space
    "Vn.b1": 0.29,    # min Via2 to Via4 space in a large array (ARRAY_ROWS), in one direction
    "Vn.c1": 0.05,    # min Metal(n) endcap enclosure of Via(n), Metal2 to Metal4
    "TV1.a": 0.42,    # min and max TopVia1 width, also of Vmim
    "TV1.b": 0.42,    # min TopVia1 space, also of Vmim
    "TV1.d": 0.42,    # min TopMetal1 enclosure of TopVia1, also of Vmim
    "TM1.a": 1.64,    # min TopMetal1 width
    "TM1.b": 1.64,    # min TopMetal1 space
    "npnG2.c": 0.20,  # pSD enclosure of Activ inside the NPN substrate tie
    "npn13G2.a": 0.90,  # min and max npn13G2 emitter length
    "MIM.a": 1.14,    # min MIM width
    "MIM.c": 0.60,    # min Metal5 enclosure of MIM
    "MIM.d": 0.36,    # min MIM enclosure of TopVia1, also of Vmim
    "MIM.f": 1.30,    # min MIM area per device, µm²
    "MIM.g": 5625.0,  # max MIM area per device, µm²
}

# Metals from Metal1 up, and the cut from each to the next
METALS = (METAL1, METAL2, METAL3, METAL4, METAL5)
CUTS = (VIA1, VIA2, VIA3, VIA4)

# Where the array and common-run rules begin: arrays of more than this many rows and columns, common runs over this many µm.
ARRAY_ROWS = {"Cnt.b1": 4, "V1.b1": 3, "Vn.b1": 3}
COMMON_RUN = {"CntB.b1": 5.0, "M1.e": 1.0, "M1.f": 10.0, "Mn.e": 1.0, "Mn.f": 10.0}

# Widths past which the wide-line space rules apply. The rules also ask for a common run (COMMON_RUN); the router
# takes the wider space whatever the run.
WIDE_LINE = {"M1.e": 0.3, "M1.f": 10.0, "Mn.e": 0.39, "Mn.f": 10.0}

# Read off the kit's npn13G2 layout; the rules document discloses none of these.
NPN13G2 = {
    "emitter_width": 0.07,
    "emitter_pitch": 1.85,
    "heat_margin": 0.05,            # HeatTrans around EmWind
    "emitter_metal_half_width": 0.35,
    "emitter_metal_bottom": -0.785,
    "emitter_metal_top": 0.77,
    "emitter_via_columns": (-0.300, 0.110),
    "emitter_via_rows": (-0.720, -0.310, 0.100, 0.510),
    "collector_activ": (-0.925, 0.98, 0.925, 1.28),
    "collector_cont": (-0.825, 1.05, 0.825, 1.21),
    "base_cont": (-0.76, -1.22, 0.76, -1.06),
    "base_metal_overhang": 0.975,   # base Metal1 bar beyond the outer emitters
    "base_metal": (-1.26, -1.02),
    "collector_metal_overhang": 0.925,
    "collector_metal_single": (1.01, 1.25),
    "collector_metal_multiple": (1.02, 1.46),
    "emitter_metal2_overhang": 0.925,
    "trans_margin_x": 2.45,         # TRANS beyond the outer emitters
    "trans_bottom": -2.43,
    "trans_top": 2.88,
    "tie_width": 0.50,              # Activ of the substrate tie
    "tie_space": 0.20,              # TRANS to the tie's Activ
    # Activ.mask: the collector window, one per emitter
    "collector_window": ((-0.235, -0.83), (-0.445, -0.62), (-0.925, -0.62), (-0.925, 0.98),
                         (0.925, 0.98), (0.925, -0.62), (0.445, -0.62), (0.235, -0.83)),
    # nSD.block: the base region, one per emitter
    "base_region": ((-0.975, -2.43), (-0.975, -0.9), (-0.555, -0.48), (-0.555, 0.69), (-0.305, 0.94),
                    (0.305, 0.94), (0.555, 0.69), (0.555, -0.48), (0.975, -0.9), (0.975, -2.43)),
}


class KitError(ValueError):
    """A process kit that HIMPL does not draw for."""


def new_layout(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported: HIMPL draws for {KIT} only")
    layout = kdb.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def units(value):
    """µm to database units."""
    return int(round(value / DBU))


# Rules of the placement and ring code (himpl/place.py, himpl/ring.py)
RULES.update({
    "Gat.b": 0.18,    # min GatPoly space
    "pSD.b": 0.31,    # min pSD space or notch
    "pSD.d": 0.18,    # min pSD space to unrelated N+Activ in PWell
    "Sal.b": 0.42,    # min SalBlock space or notch
    "EXTB.b": 0.31,   # min EXTBlock space or notch
    "EXTB.c": 0.31,   # min EXTBlock space to pSD
    "TGO.b": 0.27,    # min ThickGateOx space to Activ outside it
    "TGO.e": 0.86,    # min ThickGateOx space; closer regions are merged
    "NW.a": 0.62,     # min NWell width
    "NW.b": 0.62,     # min NWell space or notch
    "NW.f": 0.24,     # min NWell space to a substrate tie in P+Activ not inside ThickGateOx
    "npnG2.e": 0.27,  # min unrelated Cont space to TRANS
})

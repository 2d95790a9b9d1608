import sys

from primitives import (CUT_OHM, LICON, MCON, MET1, MET2, MET3, NWELL, VIA1, VIA2, Canvas, cut,
                        sheet)

# DEVICES
# Every series switch is drawn in 6 um fingers, and the main and auxiliary paths use the same
# devices, so the three columns differ only in the cascode path's missing nfet and shorter pfet.
FINGER_W = 6.0
N_KIND, N_L = "nfet_01v8_lvt", 0.15
SERIES_N = {"m": 4, "a": 4, "c": 0}                    # 24, 24 and no nfet
P_KIND, P_L = "pfet_01v8_lvt", 0.35
SERIES_P = {"m": 8, "a": 8, "c": 4}                    # 48, 48 and 24 um
PATHS = (("m", "vbm", "nbm", "bias_en"), ("a", "vba", "nba", "aux_en"), ("c", "vbc", "nbc", "cas_en"))

# FLOORPLAN
# x within a column, y from the p-tap rail at 0
COLUMN_PITCH = 9.0
N_TOP = FINGER_W + 0.8         # top edge of the nfet row, gates above
P_BOTTOM = N_TOP + 3.0         # bottom edge of the pfet row, gates below
SERIES_N_X = 1.9
N_FINGERS = SERIES_N["m"]
N_WIDTH = 0.62 + N_FINGERS * N_L + (N_FINGERS - 1) * 0.33
N_GATE_END = SERIES_N_X + 0.31 + (N_FINGERS - 1) * (N_L + 0.33) + N_L
PULLDOWN_X = SERIES_N_X + 3.2
SERIES_P_X = 1.77
EN_RISER = (1.0, 1.5)
VB_STRAP = (SERIES_N_X + 0.05, SERIES_N_X + 0.55)
NB_STRAP = (SERIES_N_X + 1.18, SERIES_N_X + 1.68)
ENB_TRACK = (N_TOP + 1.2, N_TOP + 1.6)
N_BUSES = {"vb": (N_TOP - FINGER_W + 0.3, N_TOP - FINGER_W + 0.7), "nb": (N_TOP - 0.7, N_TOP - 0.3)}
P_BUSES = {"nb": (P_BOTTOM + 0.3, P_BOTTOM + 0.7), "vb": (P_BOTTOM + FINGER_W - 0.7, P_BOTTOM + FINGER_W - 0.3)}
BOTTOM = -0.6
NTAP = (P_BOTTOM + FINGER_W + 0.6, P_BOTTOM + FINGER_W + 1.1)
TOP = NTAP[1] + 0.9
WIDTH = 3 * COLUMN_PITCH - 0.8

draw = Canvas("wralin_gatesw")
box, cuts, vias, port, mos, bus = draw.box, draw.cuts, draw.vias, draw.port, draw.mos, draw.bus


def via1(cx, y0, y1):
    """One via1 on a metal 1 strip centred at cx, joined to metal 2 over the same span."""
    box(MET2, cx - 0.16, y0, cx + 0.16, y1)
    cuts(VIA1, cx - 0.13, y0, cx + 0.13, y1, 0.15, 0.17, 0.055, 0.085)


def column(x, kind, vb, nb, en):
    """One path: enable inverter, series switch and pull-down, all in the same places."""
    # NFET ROW
    inv_n = mos(x, N_TOP - 0.5, "nfet_01v8", 0.5, 0.15, 1)
    pulldown = mos(x + PULLDOWN_X, N_TOP - 1.0, "nfet_01v8", 1.0, 0.15, 1)
    if SERIES_N[kind]:
        series_n = mos(x + SERIES_N_X, N_TOP - FINGER_W, N_KIND, FINGER_W, N_L, SERIES_N[kind])
        bus(series_n["strips"][0::2], *N_BUSES["vb"])
        bus(series_n["strips"][1::2], *N_BUSES["nb"])
    bus([pulldown["strips"][0]], *N_BUSES["nb"])
    box(MET2, x + VB_STRAP[0], N_BUSES["vb"][0], x + SERIES_N_X + N_WIDTH, N_BUSES["vb"][1])
    box(MET2, x + VB_STRAP[0], N_BUSES["nb"][0], pulldown["strips"][0] + 0.13, N_BUSES["nb"][1])

    # sources to the p-tap rail
    for strip, y0 in ((inv_n["strips"][0], N_TOP - 0.5), (pulldown["strips"][1], N_TOP - 1.0)):
        box(MET1, strip - 0.13, -0.15, strip + 0.13, y0)

    # PFET ROW
    inv_p = mos(x, P_BOTTOM, "pfet_01v8", 1.0, 0.15, 1, gate="bottom")
    series_p = mos(x + SERIES_P_X, P_BOTTOM, P_KIND, FINGER_W, P_L, SERIES_P[kind], gate="bottom")
    strips = series_p["strips"]
    reach = (x + VB_STRAP[0], x + NB_STRAP[1])
    for net, picked in (("vb", strips[0::2]), ("nb", strips[1::2])):
        bus(picked, *P_BUSES[net])
        box(MET2, min(reach[0], min(picked) - 0.13), P_BUSES[net][0],
            max(reach[1], max(picked) + 0.13), P_BUSES[net][1])
    box(MET1, inv_p["strips"][0] - 0.13, P_BOTTOM + 1.0, inv_p["strips"][0] + 0.13, NTAP[0] + 0.1)

    # ENABLE AND ITS COMPLEMENT
    # The cascode path has no series nfet, but en still runs to where its gate bar would be, so
    # that the three enables carry alike wiring.
    en_bar = inv_n["gate"]
    box(MET1, en_bar[0], en_bar[1], x + N_GATE_END, en_bar[3])
    box(MET1, en_bar[0], en_bar[1], en_bar[2], inv_p["gate"][3])
    vias(1, 3, x + EN_RISER[0], en_bar[1], x + EN_RISER[1], en_bar[1] + 0.4)
    box(MET3, x + EN_RISER[0], BOTTOM, x + EN_RISER[1], en_bar[1] + 0.4)
    port(MET3, x + EN_RISER[0], BOTTOM, x + EN_RISER[1], BOTTOM + 0.5, en)

    drain_n, drain_p = inv_n["strips"][1], inv_p["strips"][1]
    via1(drain_n, N_TOP - 0.5, N_TOP)
    via1(drain_p, P_BOTTOM, P_BOTTOM + 1.0)
    box(MET2, drain_n - 0.16, N_TOP - 0.5, drain_n + 0.16, P_BOTTOM + 1.0)
    pull_gate = pulldown["gate"]
    box(MET2, drain_n - 0.16, ENB_TRACK[0], pull_gate[2], ENB_TRACK[1])
    box(MET1, pull_gate[0], pull_gate[1], pull_gate[2], ENB_TRACK[1])
    cuts(VIA1, pull_gate[0], ENB_TRACK[0], pull_gate[2], ENB_TRACK[1], 0.15, 0.17, 0.055, 0.085)
    p_gate = series_p["gate"]
    drop = (p_gate[0], p_gate[0] + 0.34)
    box(MET1, drop[0], ENB_TRACK[0], drop[1], p_gate[3])
    cuts(VIA1, drop[0], ENB_TRACK[0], drop[1], ENB_TRACK[1], 0.15, 0.17, 0.055, 0.085)

    # BIAS STRAPS
    vias(2, 3, x + VB_STRAP[0], N_BUSES["vb"][0], x + VB_STRAP[1], N_BUSES["vb"][1])
    vias(2, 3, x + VB_STRAP[0], P_BUSES["vb"][0], x + VB_STRAP[1], P_BUSES["vb"][1])
    box(MET3, x + VB_STRAP[0], BOTTOM, x + VB_STRAP[1], P_BUSES["vb"][1])
    port(MET3, x + VB_STRAP[0], BOTTOM, x + VB_STRAP[1], BOTTOM + 0.5, vb)
    vias(2, 3, x + NB_STRAP[0], N_BUSES["nb"][0], x + NB_STRAP[1], N_BUSES["nb"][1])
    vias(2, 3, x + NB_STRAP[0], P_BUSES["nb"][0], x + NB_STRAP[1], P_BUSES["nb"][1])
    box(MET3, x + NB_STRAP[0], N_BUSES["nb"][0], x + NB_STRAP[1], TOP)
    port(MET3, x + NB_STRAP[0], TOP - 0.5, x + NB_STRAP[1], TOP, nb)


for k, (kind, vb, nb, en) in enumerate(PATHS):
    column(COLUMN_PITCH * k, kind, vb, nb, en)

# RAILS AND WELL
draw.tap_strip(-0.3, WIDTH + 0.3, 0.0)
draw.tap(-0.3, NTAP[0], WIDTH + 0.3, NTAP[1], "n")
box(NWELL, -0.6, P_BOTTOM - 0.9, WIDTH + 0.6, NTAP[1] + 0.3)
port(MET1, -0.3, -0.15, 0.7, 0.15, "vss")
port(MET1, -0.3, NTAP[0], 0.7, NTAP[1], "vdd")


# CONTACT RESISTANCE OF EACH PATH
# Each side of a switch is taken as all its nfet and pfet strips in parallel behind the one via2
# of a single bus, which errs high.
def strip_cuts(height):
    return int((height - 0.12 + 0.17) / 0.34 + 1e-9), int((height - 0.12 + 0.19) / 0.36 + 1e-9)


licons, mcons = strip_cuts(FINGER_W)
strip_ohm = CUT_OHM[LICON] / licons + CUT_OHM[MCON] / mcons + cut(VIA1, 1)
print("path_contact_ohm:")
for kind, vb, nb, en in PATHS:
    nf = SERIES_P[kind]
    sides = []
    for start in (0, 1):
        strips = len(range(start, nf + 1, 2)) + (len(range(start, SERIES_N[kind] + 1, 2)) if SERIES_N[kind] else 0)
        sides.append(strip_ohm / strips + cut(VIA2, 1))
    strap = sheet(MET3, P_BUSES["vb"][1] - BOTTOM, VB_STRAP[1] - VB_STRAP[0])
    print(f"  {vb} to {nb}: {sum(sides):.1f} ohm contacts, {strap:.2f} ohm for the vb strap")

bbox = draw.cell.dbbox()
print(f"gatesw_area_um2 = {bbox.width() * bbox.height():.0f}  ({bbox.width():.2f} x {bbox.height():.2f} um)")

draw.save(sys.argv)

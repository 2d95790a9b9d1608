import sys

from primitives import (BUSES, CUT_OHM, END_SD, FINGER_W, GATE_L, LI, LICON, MCON, MET1,
                        MET2, MET3, MET4, MET5, PITCH, PSDM, STRIP_MCONS, TAP,
                        VIA1, VIA2, VIA3, Canvas, cut, sheet)

# STAGE GEOMETRY
ROW_PITCH = 3.36
STRAP_PITCH = 2.4
STRAP_W = 1.0
MAIN_PAIRS, AUX_PAIRS = 20, 26   # per row, six rows: 240 and 312 fingers
CAS_PAIRS = 45                   # per row, eight rows: 720 fingers
MAIN_ROWS, CAS_ROWS = 6, 8

# CAPACITOR UNITS
# twelve DC block units a gate, because the kit's MIM generator stops at 30 um a side
MAIN_SIDE, AUX_SIDE = 26.31, 27.9
DC_COLUMNS, DC_ROWS = 3, 4
BYPASS_W, BYPASS_L = 16.7, 29.0   # two cells each side of the cascode rows, 3.94 pF in all
DAMP_SIDE = 27.2
CAP_GAP = 1.0

draw = Canvas("wralin_core")
box, cuts, vias, port = draw.box, draw.cuts, draw.vias, draw.port
row, tap_strip, res_high_po = draw.row, draw.tap_strip, draw.res_high_po


def half_pattern(main, aux):
    """Spreads main pairs evenly among aux pairs."""
    total = main + aux
    return ["main" if (i + 1) * main // total > i * main // total else "aux" for i in range(total)]


ROW_LEN = 2 * END_SD + (2 * (MAIN_PAIRS + AUX_PAIRS) + 2) * GATE_L \
    + (2 * (MAIN_PAIRS + AUX_PAIRS) + 1) * (PITCH - GATE_L)
XC = ROW_LEN / 2
CAS_X0 = round((ROW_LEN - (2 * END_SD + 2 * CAS_PAIRS * PITCH - (PITCH - GATE_L))) / 2, 3)

half = half_pattern(MAIN_PAIRS // 2, AUX_PAIRS // 2)
pattern = half + half[::-1]
main_gates = 2 * len(pattern) + 2
main_nets = ["low"] + ["low" if j % 2 else "high" for j in range(1, main_gates)] + ["low"]
flipped_nets = ["high" if net == "low" else "low" for net in main_nets]
main_pads = [(1 + 2 * p, "top" if kind == "main" else "bottom") for p, kind in enumerate(pattern)]
cas_gates = 2 * CAS_PAIRS
cas_nets = ["high" if j % 2 else "low" for j in range(cas_gates + 1)]
cas_pads = [(2 * p, "top" if p % 2 == 0 else "bottom") for p in range(CAS_PAIRS)]

cas_rows = [ROW_PITCH * k for k in range(CAS_ROWS)]
main_rows = [ROW_PITCH * (CAS_ROWS + k) for k in range(MAIN_ROWS)]
for y0 in cas_rows:
    row(CAS_X0, y0, range(cas_gates), cas_nets, cas_pads, [])
# odd main rows swap the vss and x buses, so that each gate bus runs beside both nets alike;
# the vss bus of every main row takes two via1 a strip
vss_bus = ["high" if k % 2 else "low" for k in range(MAIN_ROWS)]
for k, y0 in enumerate(main_rows):
    row(0.0, y0, range(main_gates), flipped_nets if k % 2 else main_nets, main_pads, [0, main_gates - 1],
        vss_bus[k])

# TAPS
RAIL_L, RAIL_R = -4.0, ROW_LEN + 4.0
tap_rows = [y0 - 1.05 for y0 in cas_rows + main_rows] + [ROW_PITCH * (CAS_ROWS + MAIN_ROWS) - 1.05]
for yc in tap_rows:
    tap_strip(RAIL_L, RAIL_R, yc)
for rx in (RAIL_L, RAIL_R - 0.41):
    box(TAP, rx, tap_rows[0] - 0.145, rx + 0.41, tap_rows[-1] + 0.145)
    box(PSDM, rx - 0.125, tap_rows[0] - 0.27, rx + 0.535, tap_rows[-1] + 0.27)
    box(LI, rx + 0.12, tap_rows[0], rx + 0.29, tap_rows[-1])
    box(MET1, rx, tap_rows[0], rx + 0.41, tap_rows[-1])
    for a, b in zip(tap_rows, tap_rows[1:]):
        cuts(LICON, rx + 0.12, a + 0.5, rx + 0.29, b - 0.5, 0.17, 0.17)
        cuts(MCON, rx + 0.12, a + 0.5, rx + 0.29, b - 0.5, 0.17, 0.19)

# GATE BUSES AND TIES
TIE_MAIN = (-1.6, -0.9)
TIE_CAS = (-3.3, -2.1)
CAS_BUS_TOP = cas_rows[-1] + 1.93


def mirror(span):
    return (ROW_LEN - span[1], ROW_LEN - span[0])


for y0 in main_rows:
    box(MET1, TIE_MAIN[0] - 0.05, y0 + 1.33, ROW_LEN + 0.3, y0 + 1.93)
    vias(1, 2, TIE_MAIN[0], y0 + 1.33, TIE_MAIN[1], y0 + 1.93)
    aux_tie = mirror(TIE_MAIN)
    box(MET1, -0.3, y0 - 0.73, aux_tie[1] + 0.05, y0 - 0.13)
    vias(1, 2, aux_tie[0], y0 - 0.73, aux_tie[1], y0 - 0.13)
cas_buses = [span for y0 in cas_rows for span in ((y0 + 1.33, y0 + 1.93), (y0 - 0.73, y0 - 0.13))]
for span in cas_buses:
    box(MET1, TIE_CAS[0] - 0.05, span[0], mirror(TIE_CAS)[1] + 0.05, span[1])
    for tie in (TIE_CAS, mirror(TIE_CAS)):
        tie_cuts = vias(1, 2, tie[0], span[0], tie[1], span[1])
box(MET2, TIE_MAIN[0], main_rows[0] + 1.33, TIE_MAIN[1], main_rows[-1] + 1.93)
box(MET2, *mirror(TIE_MAIN)[:1], main_rows[0] - 0.73, mirror(TIE_MAIN)[1], main_rows[-1] - 0.13)

# cascode gate risers: each tie is stacked up to metal 4 over its whole length
for tie in (TIE_CAS, mirror(TIE_CAS)):
    riser_cuts = vias(2, 4, tie[0], cas_rows[0] - 0.73, tie[1], CAS_BUS_TOP)

# SOURCE AND DRAIN STRAPS
# even straps carry vss over the main rows and rfout over the cascode rows, odd straps node x
VSS_BAR = (45.6, 51.5)
RFOUT_BAR = (-5.0, -1.6)
straps = [XC + STRAP_PITCH * (k - 9) for k in range(19)]


def strap_via(x0, y0, double, net):
    """Via2 from one met2 bus of a row up to a strap; returns the cut count."""
    span = BUSES[double][net][0]
    return vias(2, 3, x0, y0 + span[0], x0 + STRAP_W, y0 + span[1])[VIA2]


vss_via2 = 0
for k, sx in enumerate(straps):
    x0 = sx - STRAP_W / 2
    if k % 2:
        box(MET3, x0, cas_rows[0] - 0.05, x0 + STRAP_W, main_rows[-1] + 1.2)
        for y0 in cas_rows:
            strap_via(x0, y0, None, "low")
        for r, y0 in enumerate(main_rows):
            strap_via(x0, y0, vss_bus[r], "low" if vss_bus[r] == "high" else "high")
    else:
        box(MET3, x0, RFOUT_BAR[1], x0 + STRAP_W, cas_rows[-1] + 1.2)
        box(MET3, x0, main_rows[0], x0 + STRAP_W, VSS_BAR[0])
        for y0 in cas_rows:
            strap_via(x0, y0, None, "high")
        for r, y0 in enumerate(main_rows):
            vss_via2 += strap_via(x0, y0, vss_bus[r], vss_bus[r])

# vss bar over the top tap strip
box(MET3, RAIL_L, VSS_BAR[0], RAIL_R, VSS_BAR[1])
yc = tap_rows[-1]
box(MET2, 0.5, yc - 0.15, ROW_LEN - 0.5, yc + 0.15)
for sx in straps:
    cuts(VIA2, sx - 0.5, yc - 0.1, sx + 0.5, yc + 0.1, 0.2, 0.2)
for sx in straps[:-1]:
    cuts(VIA1, sx + 0.7, yc - 0.075, sx + 1.7, yc + 0.075, 0.15, 0.17)
box(MET3, 0.0, RFOUT_BAR[0], ROW_LEN, RFOUT_BAR[1])


# PRECISION RESISTORS
# Magic reads the body of a res_high_po as 0.16 um shorter than its marker, so a 0.5 um leg
# fails the 0.35 um minimum; the short legs are drawn 0.51 um long, which adds 0.6% to each
LEG_PITCH = 7.0
SHORT_L = 0.51

# input load: four legs from the inner rfin bus down to the vss bar
RIN_Y0 = 49.0
RFIN_STACK = (57.0, 58.8)
RFIN_BUS = (56.7, 59.3)
rin_heads = [res_high_po(XC + (k - 1.5) * LEG_PITCH, RIN_Y0, 5.73, 5.77) for k in range(4)]
for bottom, top_head in rin_heads:
    vias(1, 3, *bottom)
    vias(1, 2, *top_head)
left, right = rin_heads[0][1][0], rin_heads[-1][1][2]
vias(2, 4, left, RFIN_STACK[0], right, RFIN_STACK[1])
for bottom, top_head in rin_heads:
    vias(4, 5, top_head[0] + 0.5, RFIN_STACK[0], top_head[2] - 0.5, RFIN_STACK[1])

# input series resistor: twelve short legs from the rfin bar down to the inner rfin bus
SERIES_Y0 = 61.0
SERIES_LEGS = 12
series_heads = [res_high_po(XC + (k - (SERIES_LEGS - 1) / 2) * LEG_PITCH, SERIES_Y0, 5.73, SHORT_L)
                for k in range(SERIES_LEGS)]
for bottom, top_head in series_heads:
    vias(1, 5, *bottom)
    vias(1, 3, *top_head)
left, right = series_heads[0][0][0], series_heads[-1][0][2]
box(MET5, left, RFIN_BUS[0], right, series_heads[0][0][3])
rfin_bar = (left, series_heads[0][1][1], right, series_heads[0][1][3])
box(MET3, *rfin_bar)

# output damping: four short legs from the rfout bar down to the damping capacitor
DAMP_Y0 = -12.2
damp_heads = [res_high_po(XC + (k - 1.5) * LEG_PITCH, DAMP_Y0, 5.73, SHORT_L) for k in range(4)]
left, right = damp_heads[0][0][0], damp_heads[-1][0][2]
for bottom, top_head in damp_heads:
    vias(1, 3, *top_head)
    vias(1, 3, *bottom)
box(MET3, left, damp_heads[0][1][1], right, RFOUT_BAR[1])
box(MET3, left, damp_heads[0][0][1], right, damp_heads[0][0][3])
vias(3, 4, left, damp_heads[0][0][1], right, damp_heads[0][0][3])

# gate bias resistors: main and auxiliary above the bypass cells, cascode below them
RB_L, RB_W = 8.0, 0.69
rbm = res_high_po(-6.0, 33.0, RB_W, RB_L)
rba = res_high_po(ROW_LEN + 6.0, 33.0, RB_W, RB_L)
rbc = res_high_po(-6.0, -18.0, RB_W, RB_L)


# MIM CAPACITORS
def mim_bank(x0, y0, side, columns, rows, height=None):
    return draw.mim_bank(x0, y0, side, columns, rows, CAP_GAP, height)


# CASCODE BYPASS
# Two cells sit beside the cascode rows on each side. Their top plates reach over the ties, so
# the risers are the tie stacks themselves. The bottom plates turn in above the ties onto a
# metal 4 plane over the cascode rows, which joins both sides and stops 0.4 um short of the vss
# plate over the main rows. The level above closes that seam and carries the loop's inductance
# and resistance, which the capacitance-only extraction leaves out.
BYP_X = -4.8
BYP_Y0 = (cas_rows[0] + cas_rows[-1] + FINGER_W - BYPASS_L) / 2
SEAM = (CAS_BUS_TOP + 1.15, CAS_BUS_TOP + 1.55)
TURN = (CAS_BUS_TOP + 0.4, CAS_BUS_TOP + 2.15)
for side in (-1, 1):
    inner = BYP_X if side < 0 else ROW_LEN - BYP_X
    outer = inner + side * (2 * BYPASS_W + CAP_GAP)
    mim_bank(min(inner, outer), BYP_Y0, BYPASS_W, 2, 1, BYPASS_L)
    tie = TIE_CAS if side < 0 else mirror(TIE_CAS)
    box(MET4, inner, cas_rows[0] - 0.73, tie[1] if side < 0 else tie[0], CAS_BUS_TOP)
    edge = 0.2 if side < 0 else ROW_LEN - 0.2
    box(MET3, inner, TURN[0], edge, TURN[1])
    box(MET4, inner - side * 0.4, TURN[0], edge + side * 0.3, TURN[1])
    turn_cuts = vias(3, 4, min(inner - side * 0.7, edge + side * 0.3), TURN[0],
                     max(inner - side * 0.7, edge + side * 0.3), TURN[1])
PLANE = (TIE_CAS[1] + 0.4, ROW_LEN - TIE_CAS[1] - 0.4)
box(MET4, PLANE[0], RFOUT_BAR[1], PLANE[1], SEAM[0])

# vss plate over the main rows and the vss bar, on every vss strap
plate_cuts = 0
for k, sx in enumerate(straps):
    if k % 2 == 0:
        plate_cuts += vias(3, 4, sx - STRAP_W / 2, SEAM[1], sx + STRAP_W / 2, VSS_BAR[0])[VIA3]
bar_cuts = vias(3, 4, 0.3, VSS_BAR[0], ROW_LEN - 0.3, VSS_BAR[1] - 0.2)[VIA3]
box(MET4, 0.3, SEAM[1], ROW_LEN - 0.3, VSS_BAR[1] - 0.2)

# DC blocks: top plates on the gates and bottom plates on the inner rfin bus, so that the bottom
# plate's substrate capacitance loads the input rather than the gate divisions; mirrored about
# the stage, outside the bypass cells
DC_Y0 = -12.0
DC_EDGE = 41.0
main_width = DC_COLUMNS * MAIN_SIDE + (DC_COLUMNS - 1) * CAP_GAP
main_units, main_box = mim_bank(-DC_EDGE - main_width, DC_Y0, MAIN_SIDE, DC_COLUMNS, DC_ROWS)
aux_units, aux_box = mim_bank(ROW_LEN + DC_EDGE, DC_Y0, AUX_SIDE, DC_COLUMNS, DC_ROWS)
GATE_TONGUE = (34.0, 38.0)
GATE_DROP = 6.4
box(MET4, main_box[2], GATE_TONGUE[0], -GATE_DROP + 2.0, GATE_TONGUE[1])
vias(3, 4, -GATE_DROP, GATE_TONGUE[0], -GATE_DROP + 2.0, GATE_TONGUE[1])
box(MET3, -GATE_DROP, GATE_TONGUE[0], TIE_MAIN[1], GATE_TONGUE[1])
vias(2, 3, TIE_MAIN[0], GATE_TONGUE[0], TIE_MAIN[1], GATE_TONGUE[1])
vias(1, 3, *rbm[0])
box(MET4, ROW_LEN + GATE_DROP - 2.0, GATE_TONGUE[0], aux_box[0], GATE_TONGUE[1])
vias(3, 4, ROW_LEN + GATE_DROP - 2.0, GATE_TONGUE[0], ROW_LEN + GATE_DROP, GATE_TONGUE[1])
box(MET3, mirror(TIE_MAIN)[0], GATE_TONGUE[0], ROW_LEN + GATE_DROP, GATE_TONGUE[1])
vias(2, 3, mirror(TIE_MAIN)[0], GATE_TONGUE[0], mirror(TIE_MAIN)[1], GATE_TONGUE[1])
vias(1, 3, *rba[0])
box(MET3, main_box[2], RFIN_BUS[0], -7.0, RFIN_BUS[1])
vias(3, 5, -8.8, RFIN_BUS[0], -7.0, RFIN_BUS[1])
box(MET3, ROW_LEN + 7.0, RFIN_BUS[0], aux_box[0], RFIN_BUS[1])
vias(3, 5, ROW_LEN + 7.0, RFIN_BUS[0], ROW_LEN + 8.8, RFIN_BUS[1])
box(MET5, -8.8, RFIN_BUS[0], ROW_LEN + 8.8, RFIN_BUS[1])

# cascode gate resistor head up onto the foot of the left tie
vias(1, 2, *rbc[1])
box(MET2, rbc[1][0], rbc[1][1], rbc[1][2], -0.9)
box(MET2, rbc[1][0], -1.4, TIE_CAS[1], -0.9)
box(MET2, TIE_CAS[0], -1.4, TIE_CAS[1], cas_rows[0] - 0.73)

# damping capacitor: top plate on damp, bottom plate on vss, fed by metal 5 side straps from
# the vss bar over the bypass risers
damp_units, damp_box = mim_bank(XC - DAMP_SIDE / 2, -41.0, DAMP_SIDE, 1, 1)
box(MET4, XC - 2.5, damp_box[3], XC + 2.5, damp_heads[0][0][3])
box(MET3, RAIL_L + 0.2, damp_box[3] - 2.0, RAIL_R - 0.2, damp_box[3] + 0.14)
SIDE = (RAIL_L + 0.2, -1.0)
for span in (SIDE, mirror(SIDE)):
    box(MET5, span[0], damp_box[3] - 2.0, span[1], VSS_BAR[1] - 0.2)
    vias(3, 5, span[0], damp_box[3] - 2.0, span[1], damp_box[3])
    vias(3, 5, span[0], VSS_BAR[0], span[1], VSS_BAR[1] - 0.2)

# PORTS
pins = {
    "rfin": port(MET3, XC - 1.0, rfin_bar[1], XC + 1.0, rfin_bar[3], "rfin"),
    "rfout": port(MET3, XC - 1.0, RFOUT_BAR[0], XC + 1.0, RFOUT_BAR[1], "rfout"),
    "nbm": port(MET1, *rbm[1], "nbm"),
    "nba": port(MET1, *rba[1], "nba"),
    "nbc": port(MET1, *rbc[0], "nbc"),
    "bypass": port(MET4, XC - 1.0, SEAM[0] - 0.6, XC + 1.0, SEAM[0], "bypass"),
    "vss": port(MET3, XC - 1.0, VSS_BAR[1] - 1.0, XC + 1.0, VSS_BAR[1], "vss"),
}
port(MET4, XC - 1.0, SEAM[1], XC + 1.0, SEAM[1] + 0.6, "vss")


# STRAP LENGTHS AND RESISTANCES
# Drawn Manhattan lengths, which the level above turns into inductance at 1 nH/mm, and
# resistances from the drawn widths, lengths and cut counts at the kit's values.
def manhattan(a, b):
    return abs(a[0] - b[0]) + abs(a[1] - b[1])


sources = [(XC, y0 + sum(BUSES[vss_bus[r]][vss_bus[r]][0]) / 2) for r, y0 in enumerate(main_rows)]
source_centre = (XC, sum(y for _, y in sources) / len(sources))

# bypass loop, one side: each side serves the cascode fingers of its own half. Within a cell the
# top and bottom plate currents run opposite, so the path through the plates is taken from the
# riser to the turn, not round the plate centre.
cas_first = CAS_X0 + END_SD + GATE_L / 2
gate_centre = ((cas_first + XC) / 2, sum(y0 + FINGER_W / 2 for y0 in cas_rows) / CAS_ROWS)
source_half = (XC / 2, source_centre[1])
tie_centre = ((TIE_CAS[0] + TIE_CAS[1]) / 2, gate_centre[1])
turn_point = (BYP_X, (TURN[0] + TURN[1]) / 2)
seam_point = (source_half[0], (SEAM[0] + SEAM[1]) / 2)
side_loop = manhattan(gate_centre, tie_centre) + manhattan(tie_centre, turn_point) \
    + manhattan(turn_point, seam_point) + manhattan(seam_point, source_half)

side_ohm = sheet(MET1, gate_centre[0] - TIE_CAS[1], 0.6) / len(cas_buses) \
    + cut(VIA1, tie_cuts[VIA1] * len(cas_buses)) \
    + cut(VIA2, riser_cuts[VIA2]) + cut(VIA3, riser_cuts[VIA3]) \
    + sheet(MET4, TIE_CAS[0] - BYP_X, CAS_BUS_TOP - cas_rows[0] + 0.73) \
    + sheet(MET3, 0.7, TURN[1] - TURN[0]) + cut(VIA3, turn_cuts[VIA3]) \
    + sheet(MET4, seam_point[0] - PLANE[0], SEAM[0] - RFOUT_BAR[1]) \
    + sheet(MET4, source_half[1] - SEAM[1], ROW_LEN - 0.6) + cut(VIA3, plate_cuts)
bypass_loop = side_loop / 2
bypass_ohm = side_ohm / 2

# source strip: each licon and mcon pair with its met1 run to the nearest via1, the pairs in
# parallel, then the via1 and the met2 bus to the nearest vss strap, on average a quarter of
# the vss strap pitch away
_, via_rows, _ = BUSES["low"]["low"]
branches = [CUT_OHM[LICON] + CUT_OHM[MCON] + sheet(MET1, min(abs(m - v) for v in via_rows), 0.26)
            for m in STRIP_MCONS]
source_strip = 1 / sum(1 / branch for branch in branches) + cut(VIA1, len(via_rows)) \
    + sheet(MET2, STRAP_PITCH / 2, BUSES["low"]["low"][0][1] - BUSES["low"]["low"][0][0])
source_strips = MAIN_ROWS * len([net for net in main_nets[1:-1] if net == "low"])
source_ohm = source_strip / source_strips + cut(VIA2, vss_via2) + cut(VIA3, plate_cuts) \
    + sheet(MET4, VSS_BAR[0] - source_centre[1], ROW_LEN - 0.6) + cut(VIA3, bar_cuts)
source_return = manhattan(source_centre, pins["vss"])

# replica sources: two strips of the stage's own on one met2 bus, up the via2 of one vss strap
# crossing and as many via3
crossing_via2 = vss_via2 // (len(straps[::2]) * MAIN_ROWS)
replica_source_ohm = source_strip / 2 + cut(VIA2, crossing_via2) + cut(VIA3, crossing_via2)

bbox = draw.cell.dbbox()
print(f"bypass_loop_um = {bypass_loop:.1f}  (each side {side_loop:.1f}, two sides in parallel)")
print(f"bypass_loop_ohm = {bypass_ohm:.2f}  (each side {side_ohm:.2f})")
print(f"source_strip_ohm = {source_strip:.1f}")
print(f"source_ohm = {source_ohm:.3f}  ({source_strips} source strips)")
print(f"replica_source_ohm = {replica_source_ohm:.1f}  (two source strips, {crossing_via2} via2 and {crossing_via2} via3)")
print(f"source_return_um = {source_return:.1f}")
print(f"core_area_um2 = {bbox.width() * bbox.height():.0f}  ({bbox.width():.2f} x {bbox.height():.2f} um)")

draw.save(sys.argv)

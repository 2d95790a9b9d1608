import sys

from primitives import (BUSES, CUT_OHM, END_SD, FINGER_W, LICON, MCON, MET1, MET2, MET3,
                        MET4, NWELL, PITCH, STRIP_MCONS, VIA1, VIA2, VIA3, Canvas, cut, sheet)

# FLOORPLAN
# Every pfet sits in the upper tier under one n-well and every nfet in the lower tier. Between
# them runs a channel of metal 2 tracks, one a net, and each device net rises to its track on
# metal 3. Upper-tier risers sit on even multiples of GRID and lower-tier risers on odd ones, so
# risers of the two tiers never meet.
TRACKS = ["vdd", "bias_en", "bias_enb", "cas_en", "cas_enb", "boost_b", "boostn", "vbpc", "vcp",
          "vbpm", "vbmm", "boostm", "boostd", "boostrd", "vbm", "vbcr", "vbc", "itrim", "ibias",
          "nref", "nrefs", "nprefd", "nprefs", "ncps", "ntrims", "vbcrs", "vbcs", "vss"]
TRACK_PITCH, TRACK_W = 0.7, 0.4
RISER_W = 0.4
GRID = 0.7
BUS_PITCH, BUS_H = 0.5, 0.34
GAP = 0.7               # between the islands of one group, for the implants' 0.38 um
CHANNEL_CLEAR = 2.5     # from the outer tracks to the gate lines of either tier

TRACK_Y = {net: -k * TRACK_PITCH for k, net in enumerate(TRACKS)}
YT = CHANNEL_CLEAR + 0.6                                     # upper tier's diffusion edge
YB = TRACK_Y[TRACKS[-1]] - CHANNEL_CLEAR - 0.6               # lower tier's diffusion edge

draw = Canvas("wralin_bias")
box, vias, port = draw.box, draw.vias, draw.port

risers = []             # (net, x0, y0, x1, y1) of every metal 3 shape, for the spacing check
track_x = {net: [] for net in TRACKS}


def snap(v):
    return round(v / 0.01) * 0.01


def via2_at(x, y):
    x, y = snap(x), snap(y)
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def metal3(net, x0, y0, x1, y1):
    box(MET3, x0, y0, x1, y1)
    risers.append((net, x0, y0, x1, y1))


def riser(net, x, y):
    """Via2 on the metal 2 of `net` at (x, y) and a metal 3 riser to its track."""
    ty = TRACK_Y[net]
    x, y = snap(x), snap(y)
    metal3(net, x - RISER_W / 2, min(y, ty) - 0.2, x + RISER_W / 2, max(y, ty) + 0.2)
    via2_at(x, y)
    via2_at(x, ty)
    track_x[net].append(x)


def pad(x, y):
    """Via1 on metal 1 at (x, y) under a metal 2 pad that takes a via2."""
    x, y = snap(x), snap(y)
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def slots(x0, count, tier):
    """Riser places of one tier from x0 on."""
    first = int(x0 / GRID) + 1
    first += (first % 2) if tier > 0 else (1 - first % 2)
    return [(first + 2 * k) * GRID for k in range(count)]


# DEVICE GROUPS
# A group is a row of islands of one kind on one gate net. Its gate bars face the channel and are
# joined into a gate line, the strips of each net are joined by a metal 2 bus on the far side,
# and a tap strip closes the group.
def group(x0, tier, kind, units, order):
    """units: (w, l, strip nets, gate net or None for a dummy tied to the supply); order: the
    buses from the channel side outward. Returns the group's right edge."""
    supply = "vdd" if kind.startswith("p") else "vss"
    x = x0
    placed = []
    for w, l, nets, gate in units:
        y0 = YT if tier > 0 else YB - w
        m = draw.mos(x, y0, kind, w, l, len(nets) - 1, "bottom" if tier > 0 else "top")
        placed.append((m, w, nets, gate))
        x = m["diff"][2] + GAP
    right = x - GAP

    # bus zone on the far side of the channel edge
    edge = YT if tier > 0 else YB
    far = edge + tier * (0.06 + len(order) * BUS_PITCH)
    spans = {}
    for k, net in enumerate(order):
        lo = tier * (0.06 + k * BUS_PITCH)
        spans[net] = sorted((edge + lo, edge + lo + tier * BUS_H))
    for m, w, nets, gate in placed:
        y0, y1 = m["span"]
        for cx in m["strips"]:
            if tier > 0 and y1 < far:
                box(MET1, cx - 0.13, y1, cx + 0.13, far)
            if tier < 0 and y0 > far:
                box(MET1, cx - 0.13, far, cx + 0.13, y0)
        if gate is None:
            gx0, gy0, gx1, gy1 = m["gate"]
            box(MET1, m["strips"][0] - 0.13, gy0, m["strips"][-1] + 0.13, gy1)
            for cx in m["strips"]:
                if tier > 0:
                    box(MET1, cx - 0.13, gy0, cx + 0.13, y0)
                else:
                    box(MET1, cx - 0.13, y1, cx + 0.13, gy1)

    missing = {n for _, _, nets, _ in placed for n in nets} - set(order)
    if missing:
        raise SystemExit(f"strips on {sorted(missing)} have no bus")

    # riser places from the first live island on: the gate line, the buses, the tap
    gates = {g for _, _, _, g in placed if g is not None}
    if len(gates) != 1:
        raise SystemExit(f"a group takes one gate net, not {sorted(gates)}")
    gate_net = gates.pop()
    start = min(m["diff"][0] for m, _, _, gate in placed if gate is not None)
    places = slots(start, len(order) + 2, tier)
    right = max(right, places[-1] + 0.5)

    bars = [m["gate"] for m, _, _, gate in placed if gate is not None]
    gy0, gy1 = bars[0][1], bars[0][3]
    px = places[0]
    box(MET1, min(min(b[0] for b in bars), px - 0.2), gy0, max(max(b[2] for b in bars), px + 0.2), gy1)
    pad(px, (gy0 + gy1) / 2)
    riser(gate_net, px, (gy0 + gy1) / 2)

    for k, net in enumerate(order, 1):
        xs = [cx for m, _, nets, gate in placed for cx, n in zip(m["strips"], nets)
              if n == net or (gate is None and net == supply)]
        ya, yb = spans[net]
        draw.bus(xs, ya, yb)
        px = places[k]
        box(MET2, min(min(xs) - 0.13, px - 0.25), ya, max(max(xs) + 0.13, px + 0.25), yb)
        riser(net, px, (ya + yb) / 2)

    outer = max(m["span"][1] for m, *_ in placed) if tier > 0 else min(m["span"][0] for m, *_ in placed)
    outer = max(outer, far) if tier > 0 else min(outer, far)
    ty0 = outer + 0.6 if tier > 0 else outer - 1.1
    draw.tap(x0, ty0, right, ty0 + 0.5, "n" if kind.startswith("p") else "p")
    pad(places[-1], ty0 + 0.25)
    riser(supply, places[-1], ty0 + 0.25)
    return right


# UPPER TIER: PFET MIRROR, CASCODES, SWITCHES, LOGIC
MIRROR_W, MIRROR_L = 8.0, 1.0
CASCODE_L = 0.5
units = {
    "pref": (MIRROR_W, MIRROR_L, ["vdd", "vbpm", "vdd"], "vbpc"),
    "pvbm": (MIRROR_W, MIRROR_L, ["vdd", "vbmm", "vdd"], "vbpc"),
    "pvbcr": (MIRROR_W, MIRROR_L, ["vdd", "vbcr"], "vbpc"),
    "pvbc": (MIRROR_W, MIRROR_L, ["vdd", "vbc"], "vbpc"),
    "pboost": (MIRROR_W, MIRROR_L, ["vdd", "boostm", "vdd"], "vbpc"),
    "prefc": (MIRROR_W, CASCODE_L, ["vbpm", "vbpc", "vbpm"], "vcp"),
    "pvbmc": (MIRROR_W, CASCODE_L, ["vbmm", "vbm", "vbmm"], "vcp"),
    "pboostc": (MIRROR_W, CASCODE_L, ["boostm", "boostd", "boostm"], "vcp"),
    "pcp": (2.0, MIRROR_L, ["vdd", "vcp"], "vcp"),
}
# common-centroid orders, one dummy at each end
MIRROR_ORDER = "pvbm pboost pvbm pvbc pboost pvbm pvbcr pref pvbc pvbm pboost pvbc pvbm pboost pvbm"
CASCODE_ORDER = "pvbmc pboostc pvbmc pboostc pvbmc prefc pcp pvbmc pboostc pvbmc pboostc pvbmc"


def dummy(w, l):
    return (w, l, ["vdd", "vdd"], None)


def row_units(order, w, l):
    return [dummy(w, l)] + [units[name] for name in order.split()] + [dummy(w, l)]


x = 0.0
x = group(x, 1, "pfet_01v8_lvt", row_units(MIRROR_ORDER, MIRROR_W, MIRROR_L),
          ["vbpm", "vbmm", "vbcr", "vbc", "boostm", "vdd"]) + 1.0
x = group(x, 1, "pfet_01v8_lvt", row_units(CASCODE_ORDER, MIRROR_W, CASCODE_L),
          ["vbpm", "vbpc", "vbmm", "vbm", "boostm", "boostd", "vcp", "vdd"]) + 1.0
# boost switches: xsboost feeds the charge path's units into VBM, xsboostrep hangs the second replica on it
x = group(x, 1, "pfet_01v8_lvt", [(8.0, 0.35, ["vbm", "boostd"], "boost_b"),
                                  (8.0, 0.35, ["boostrd", "vbm", "boostrd", "vbm"], "boost_b")],
          ["vbm", "boostd", "boostrd"]) + 1.0
x = group(x, 1, "pfet_01v8", [(1.0, 0.15, ["bias_enb", "vdd", "boost_b"], "bias_en"),
                              (1.0, 0.15, ["vdd", "vbpc"], "bias_en")],
          ["bias_enb", "boost_b", "vbpc", "vdd"]) + 1.0
x = group(x, 1, "pfet_01v8", [(1.0, 0.15, ["vdd", "cas_enb"], "cas_en")], ["cas_enb", "vdd"]) + 1.0
x = group(x, 1, "pfet_01v8", [(1.0, 0.15, ["vdd", "boost_b"], "cas_enb")], ["boost_b", "vdd"])
upper_right = x

# LOWER TIER: NFET MIRROR, SWITCHES, LOGIC, REPLICAS, RESISTORS
NMIRROR_L = 2.0
# every mirror nfet in the kit's 2 to 3 um bin
nunits = {
    "nref": (2.5, NMIRROR_L, ["nrefs", "nref", "nrefs"], "nref"),
    "ntrim": (2.56, NMIRROR_L, ["ntrims", "itrim", "ntrims"], "nref"),
    "npref": (2.61, NMIRROR_L, ["nprefs", "nprefd", "nprefs"], "nref"),
    "ncp": (2.5, NMIRROR_L, ["ncps", "vcp"], "nref"),
}
NMIRROR_ORDER = "ntrim nref npref ncp nref ntrim"
x = 0.0
lower_units = [(2.5, NMIRROR_L, ["vss", "vss"], None)] + [nunits[n] for n in NMIRROR_ORDER.split()] \
    + [(2.5, NMIRROR_L, ["vss", "vss"], None)]
x = group(x, -1, "nfet_01v8", lower_units, ["nref", "nrefs", "itrim", "ntrims", "nprefd", "nprefs",
                                            "vcp", "ncps", "vss"]) + 1.0
# mirror input cascode, gated from the pin
x = group(x, -1, "nfet_01v8_lvt", [(2.5, 0.5, ["nprefd", "vbpc", "nprefd", "vbpc", "nprefd"], "ibias")],
          ["nprefd", "vbpc"]) + 1.0
# source switches of the mirror, 1 um fingers scaled to each unit's current
x = group(x, -1, "nfet_01v8", [(1.0, 0.15, ["ncps", "vss", "nrefs", "vss", "nrefs", "vss", "nprefs",
                                            "vss", "ntrims", "vss", "ntrims", "vss"], "bias_en")],
          ["ncps", "nrefs", "nprefs", "ntrims", "vss"]) + 1.0
# power-down pulls
x = group(x, -1, "nfet_01v8", [(1.0, 0.15, ["vbm", "vss", "vbcr"], "bias_enb"),
                               (1.0, 0.15, ["vss", "vbc"], "bias_enb")],
          ["vbm", "vbcr", "vbc", "vss"]) + 1.0
# cascode-gate diodes at the cascode's finger
x = group(x, -1, "nfet_01v8", [(FINGER_W, 0.15, ["vbcrs", "vbcr"], "vbcr")], ["vbcrs", "vbcr"]) + 1.0
x = group(x, -1, "nfet_01v8", [(FINGER_W, 0.15, ["vbcs", "vbc", "vbcs", "vbc"], "vbc")], ["vbcs", "vbc"]) + 1.0
# logic
x = group(x, -1, "nfet_01v8", [(0.5, 0.15, ["vss", "bias_enb"], "bias_en"),
                               (1.0, 0.15, ["boostn", "boost_b"], "bias_en")],
          ["bias_enb", "boost_b", "boostn", "vss"]) + 1.0
x = group(x, -1, "nfet_01v8", [(0.5, 0.15, ["vss", "cas_enb"], "cas_en")], ["cas_enb", "vss"]) + 1.0
x = group(x, -1, "nfet_01v8", [(1.0, 0.15, ["vss", "boostn"], "cas_enb")], ["boostn", "vss"]) + 1.0


# REPLICAS
# Two fingers of M1 under six of M3, each row drawn as the stage's own with a dummy gate at both
# ends. The sources sit on a main row's double-via bus and rise through one strap crossing's via
# stack to a metal 4 pad, the Kelvin end that the level above ties to M1's source bar.
REP_ROWS = 3.0          # from the cascode row down to the main row


def replica(x0, drain, boost):
    """Returns the right edge, the source resistance and the stack's cut counts."""
    cas_y = YB - FINGER_W
    main_y = cas_y - REP_ROWS
    left = slots(x0, 1, -1)[0]
    jx = left + 0.75
    cas_x = jx + 1.0
    main_x = cas_x + 2 * PITCH
    source = "boosts" if boost else "reps"
    inner = "boostx" if boost else "repx"
    cas_end = draw.row(cas_x, cas_y, range(8), ["low", "low", "high", "low", "high", "low", "high", "low", "low"],
                       [(1, "top"), (3, "top"), (5, "top")], [0, 7])
    main_end = draw.row(main_x, main_y, range(4), ["low", "low", "high", "low", "low"], [(1, "top")], [0, 3],
                        "low")
    cas_bus, main_bus = BUSES[None], BUSES["low"]

    # main drain up to the cascode's sources, left of both rows
    hy = [main_y + v for v in main_bus["high"][0]]
    ly = [cas_y + v for v in cas_bus["low"][0]]
    box(MET2, jx - 0.25, hy[0], main_x, hy[1])
    box(MET2, jx - 0.25, ly[0], cas_x, ly[1])
    metal3(inner, jx - RISER_W / 2, sum(hy) / 2 - 0.2, jx + RISER_W / 2, sum(ly) / 2 + 0.2)
    via2_at(jx, sum(hy) / 2)
    via2_at(jx, sum(ly) / 2)

    # gate lines: the main gate on VBM to the left, the cascode gate on VBCR to the right
    right = slots(cas_end + 0.3, 3, -1)
    box(MET1, left - 0.2, main_y + 1.33, main_end + 0.05, main_y + 1.93)
    pad(left, main_y + 1.63)
    riser("vbm", left, main_y + 1.63)
    box(MET1, cas_x - 0.05, cas_y + 1.33, right[0] + 0.2, cas_y + 1.93)
    pad(right[0], cas_y + 1.63)
    riser("vbcr", right[0], cas_y + 1.63)
    hy = [cas_y + v for v in cas_bus["high"][0]]
    box(MET2, cas_end, hy[0], right[1] + 0.25, hy[1])
    riser(drain, right[1], sum(hy) / 2)

    # source stack over the middle of the main row
    sy = [main_y + v for v in main_bus["low"][0]]
    mid = main_x + END_SD - 0.165 + 2 * PITCH
    stack = (mid - 0.5, sy[0], mid + 0.5, sy[1])
    counts = vias(2, 4, *stack)
    risers.append((source, stack[0], stack[1], stack[2], stack[3]))
    port(MET4, *stack, source)

    # substrate tap under the main row
    ty = main_y - 1.05
    draw.tap_strip(x0, right[2] + 0.5, ty)
    pad(right[2], ty)
    riser("vss", right[2], ty)

    # source strip resistance, worked as the core's: three contact branches to the nearest via1
    # row in parallel, the via1 pair and the metal 2 run to the stack's middle
    via_rows = main_bus["low"][1]
    branches = [CUT_OHM[LICON] + CUT_OHM[MCON] + sheet(MET1, min(abs(m - v) for v in via_rows), 0.26)
                for m in STRIP_MCONS]
    strips = [main_x + END_SD - 0.165 + j * PITCH for j in (1, 3)]
    strip_ohm = [1 / sum(1 / b for b in branches) + cut(VIA1, len(via_rows))
                 + sheet(MET2, abs(sx - mid), sy[1] - sy[0]) for sx in strips]
    ohm = 1 / sum(1 / s for s in strip_ohm) + cut(VIA2, counts[VIA2]) + cut(VIA3, counts[VIA3])
    return right[2] + 0.5, ohm, counts


x, replica_source_ohm, replica_cuts = replica(x, "vbm", False)
x, boost_source_ohm, boost_cuts = replica(x + 1.0, "boostrd", True)
x += 1.0

# PRECISION RESISTORS
# The cascode-gate stack legs and the input resistor stand beside both tiers, level with the
# upper tier's top, and cross the channel's tracks on poly. The input resistor's foot stays
# 1 um above the first track.
LEG_W = 0.69
LEG_PITCH = 2.8
STACK_L, RIN_L = 35.0, 8.0
LEG_TOP = max(draw.cell.dbbox().top, TRACK_Y[TRACKS[0]] + 1.0 + 4.16 + RIN_L)
legs = [("vbcs", "vss", STACK_L), ("vbcr3", "vss", STACK_L), ("vbcr3", "vbcr2", STACK_L),
        ("vbcrs", "vbcr2", STACK_L), ("ibias", "nref", RIN_L)]
heads = []
for k, (top, bottom, length) in enumerate(legs):
    cx = slots(x + k * LEG_PITCH, 1, -1)[0]
    bottom_head, top_head = draw.res_high_po(cx, LEG_TOP - 4.16 - length, LEG_W, length)
    heads.append((cx, bottom_head, top_head))

for (_, b0, t0), (_, b1, t1), (top0, bottom0, _), (top1, bottom1, _) in zip(heads, heads[1:], legs, legs[1:]):
    if top0 == top1:
        box(MET1, t0[0], t0[1], t1[2], t0[3])
    if bottom0 == bottom1 and bottom0 != "vss":
        box(MET1, b0[0], b0[1], b1[2], b0[3])
for (cx, bottom_head, top_head), (top, bottom, _) in zip(heads, legs):
    if top in TRACK_Y:
        yc = (top_head[1] + top_head[3]) / 2
        pad(cx, yc)
        riser(top, cx, yc)
# the two vss feet share a tap strip below them; the input resistor's foot rises beside its leg
vss_feet = [h for h, leg in zip(heads, legs) if leg[1] == "vss"]
foot_y = (vss_feet[0][1][1] + vss_feet[0][1][3]) / 2
box(MET1, vss_feet[0][1][0], vss_feet[0][1][1], vss_feet[-1][1][2], vss_feet[0][1][3])
tap_y = vss_feet[0][1][1] - 1.2
draw.tap_strip(vss_feet[0][0] - 1.0, vss_feet[-1][0] + 1.0, tap_y)
vss_x = (vss_feet[0][0] + vss_feet[-1][0]) / 2
box(MET1, vss_x - 0.15, tap_y, vss_x + 0.15, foot_y)
pad(vss_x, tap_y)
riser("vss", vss_x, tap_y)
rin_x, rin_bottom, _ = heads[-1]
jog_x = slots(rin_x + 0.5, 1, -1)[0]
yc = (rin_bottom[1] + rin_bottom[3]) / 2
box(MET1, rin_bottom[0], rin_bottom[1], jog_x + 0.2, rin_bottom[3])
pad(jog_x, yc)
riser("nref", jog_x, yc)

# CHANNEL
# each track runs from its leftmost to its rightmost riser; the ports sit on the tracks
PORTS = ["ibias", "vbm", "vbc", "itrim", "bias_en", "cas_en", "vdd", "vss"]
for net in TRACKS:
    if not track_x[net]:
        raise SystemExit(f"track {net} has no riser")
    x0, x1 = min(track_x[net]) - 0.3, max(track_x[net]) + 0.3
    if net in PORTS:
        x0 = min(x0, -1.5)
    y = TRACK_Y[net]
    box(MET2, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
    if net in PORTS:
        port(MET2, x0, y - TRACK_W / 2, x0 + 1.0, y + TRACK_W / 2, net)

# n-well over the whole upper tier
bbox = draw.cell.dbbox()
box(NWELL, -1.0, YT - 1.2, upper_right + 1.0, bbox.top + 0.3)

# METAL 3 SPACING
# the risers are placed by rule, so a clash is a floorplan slip; refuse to write such a layout
for i, (net_a, *a) in enumerate(risers):
    for net_b, *b in risers[i + 1:]:
        if net_a == net_b:
            continue
        dx = max(a[0] - b[2], b[0] - a[2])
        dy = max(a[1] - b[3], b[1] - a[3])
        if dx < 0.3 - 1e-6 and dy < 0.3 - 1e-6:
            raise SystemExit(f"metal 3 of {net_a} and {net_b} too close at {a} and {b}")

bbox = draw.cell.dbbox()
print(f"replica_source_ohm = {replica_source_ohm:.1f}  (two source strips, {replica_cuts[VIA2]} via2 and "
      f"{replica_cuts[VIA3]} via3)")
print(f"boost_source_ohm = {boost_source_ohm:.1f}  (two source strips, {boost_cuts[VIA2]} via2 and "
      f"{boost_cuts[VIA3]} via3)")
print(f"bias_area_um2 = {bbox.width() * bbox.height():.0f}  ({bbox.width():.2f} x {bbox.height():.2f} um)")

draw.save(sys.argv)

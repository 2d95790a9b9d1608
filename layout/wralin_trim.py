import sys

from primitives import MET1, MET2, MET3, MET4, NWELL, Canvas

# LADDER
# Every offset and step leg is one unit, w = 5.73 um and l = 1.27 um, in one row at the pitch of
# the core's legs: a dummy, 24 offset legs from vbm, 31 steps down to itrim, and a dummy.
LEG_W, LEG_L = 5.73, 1.27
PITCH = 7.0
OFFSET_LEGS, STEP_LEGS = 24, 31
LEGS = OFFSET_LEGS + STEP_LEGS + 2
FIRST_STEP = 1 + OFFSET_LEGS

# ROWS
# Row A holds the 32 first-level switches, one under each tap. Row B holds the 30 switches of
# levels 1 to 4, which fit between one another at the same pitch. Each row has its n-tap and
# pfets at the bottom, a channel of metal 2 tracks, and its nfets and p-tap at the top.
NTAP = (0.3, 0.8)
NWELL_TOP = 9.6
P_TOP = 9.0                  # top of every pfet's diffusion, gate bar above
N_BOT = 17.2                 # bottom of every nfet's diffusion, gate bar below
PTAP = (22.7, 23.2)
TRACK0, TRACK_PITCH, TRACK_H = 10.0, 0.6, 0.32
T_TRACK, TB_TRACK, ENB_TRACK = 8, 9, 10
JOIN_H = 0.4
ROW_B = 0.0
ROW_A = 24.5
JOIN_AB = 23.7               # level 1 nodes, between the rows
BOTTOM_TRACKS = [-0.7 * (k + 1) for k in range(4)]   # level 2, 3, 4 nodes and vba
LADDER_Y0 = ROW_A + 24.5

# SWITCHES
N_W, N_NF, N_L = 5.0, 4, 0.15        # 20 um nfet_01v8_lvt
P_W, P_NF, P_L = 7.5, 8, 0.35        # 60 um pfet_01v8_lvt
N_HALF = (2 * 0.31 + N_NF * N_L + (N_NF - 1) * 0.33) / 2
P_HALF = (2 * 0.31 + P_NF * P_L + (P_NF - 1) * 0.33) / 2
IN_X, OUT_X = -0.8, 0.8              # met3 input and output lines, from the switch centre
LINE_W = 0.4

# DECODE
DEVICE_PITCH = 1.6
CELL_PITCH = 9.0
TREE_X0 = (FIRST_STEP - 0.5) * PITCH - PITCH / 2
VDD_RAIL = (126.5, 128.5)
ENB_RISER = (129.8, 130.4)
VSS_RAIL = (LEGS * PITCH - 2.5, LEGS * PITCH - 0.5)
STRIP_X0, STRIP_X1 = 125.5, VSS_RAIL[1] + 1.0

draw = Canvas("wralin_trim")
box, vias, port, mos, bus, tap = draw.box, draw.vias, draw.port, draw.mos, draw.bus, draw.tap


def track(row, k):
    y0 = row + TRACK0 + k * TRACK_PITCH
    return y0, y0 + TRACK_H


def via_on_track(x, row, k, upper=3):
    """A met3 (or higher) landing on one met2 track, centred at x."""
    y0, _ = track(row, k)
    vias(2, upper, x - 0.2, y0 - 0.04, x + 0.2, y0 + TRACK_H + 0.04)


def gate_via(x, row, k):
    """A via1 from a vertical met1 gate link onto one met2 track."""
    y0, y1 = track(row, k)
    vias(1, 2, x - 0.16, y0, x + 0.16, y1)


# LADDER LEGS AND JUNCTIONS
heads = [draw.res_high_po(n * PITCH, LADDER_Y0, LEG_W, LEG_L) for n in range(LEGS)]
junctions = {}
for n in range(1, LEGS - 2):
    side = 1 if n % 2 else 0            # odd legs join the next on top, even ones at the bottom
    left, right = heads[n][side], heads[n + 1][side]
    box(MET1, left[2] - 0.1, left[1], right[0] + 0.1, left[3])
    junctions[n] = left
for n in (0, LEGS - 1):
    bottom, top = heads[n]
    box(MET1, bottom[0], ROW_A + PTAP[0], bottom[2], top[3])    # dummy tied to the p-tap below


def column_x(j):
    return (FIRST_STEP - 0.5 + j) * PITCH


# TAP LINES
# Tap j is the junction of legs 24 + j and 25 + j; tap 31 is the free head of the last step.
# Each drops on met3 straight onto the input line of its first-level switch.
tap_heads = [junctions[FIRST_STEP - 1 + j] for j in range(STEP_LEGS)] + [heads[LEGS - 2][1]]
tap_line = []
for j, head in enumerate(tap_heads):
    x = column_x(j) + IN_X
    mid = round((head[1] + head[3]) / 2, 2)
    if j == STEP_LEGS:
        box(MET1, head[2] - 0.2, head[1], x + LINE_W / 2 + 0.05, head[3])
    vias(1, 3, x - LINE_W / 2, mid - 0.2, x + LINE_W / 2, mid + 0.2)
    tap_line.append(mid + 0.2)


# TRANSMISSION GATES
def switch(cx, row, n_track, p_track, top, bottom):
    """One switch: nfet over pfet, input on the left line, output on the right line. The lines
    run from `top` down to `bottom` over the buses of both devices."""
    n = mos(cx - N_HALF, row + N_BOT, "nfet_01v8_lvt", N_W, N_L, N_NF, gate="bottom")
    p = mos(cx - P_HALF, row + 1.5, "pfet_01v8_lvt", P_W, P_L, P_NF, gate="top")
    n_in = bus(n["strips"][0::2], row + N_BOT + 4.2, row + N_BOT + 4.6)
    n_out = bus(n["strips"][1::2], row + N_BOT + 0.4, row + N_BOT + 0.8, extend=0.6)
    p_in = bus(p["strips"][0::2], row + 1.5 + 6.6, row + 1.5 + 7.0)
    p_out = bus(p["strips"][1::2], row + 1.5 + 0.5, row + 1.5 + 0.9)
    spans = {IN_X: (n_in, p_in), OUT_X: (n_out, p_out)}
    for offset, buses in spans.items():
        x = cx + offset
        for bar in buses:
            vias(2, 3, x - LINE_W / 2, bar[1], x + LINE_W / 2, bar[3])
        ys = [bar[1] for bar in buses] + [bar[3] for bar in buses] + [top[offset], bottom[offset]]
        box(MET3, x - LINE_W / 2, min(ys), x + LINE_W / 2, max(ys))

    # gate links to the select tracks
    ny0, _ = track(row, n_track)
    box(MET1, cx - 0.46, ny0, cx - 0.14, n["gate"][3])
    gate_via(cx - 0.3, row, n_track)
    _, py1 = track(row, p_track)
    box(MET1, cx + 0.14, p["gate"][1], cx + 0.46, py1)
    gate_via(cx + 0.3, row, p_track)


def tracks_of(level, index):
    """Select tracks of the nfet and the pfet: an even switch passes when its bit is low."""
    sel = 0 if level == 0 else 2 * (level - 1)
    return (sel + 1, sel) if index % 2 == 0 else (sel, sel + 1)


def join(y0, x0, x1):
    box(MET2, x0 - LINE_W / 2, y0, x1 + LINE_W / 2, y0 + JOIN_H)


# level 0 in row A, fed by the taps, out onto the join between the rows
for j in range(32):
    cx = column_x(j)
    n_track, p_track = tracks_of(0, j)
    switch(cx, ROW_A, n_track, p_track, {IN_X: tap_line[j], OUT_X: ROW_A + 2.0},
           {IN_X: ROW_A + 8.1, OUT_X: JOIN_AB})
    vias(2, 3, cx + OUT_X - LINE_W / 2, JOIN_AB, cx + OUT_X + LINE_W / 2, JOIN_AB + JOIN_H)
for m in range(16):
    join(JOIN_AB, column_x(2 * m) + OUT_X, column_x(2 * m + 1) + OUT_X)

# levels 1 to 4 in row B: switch m of level L sits at column 2^L m + 2^(L-1) - 0.5, between its
# two inputs; level 1 takes its inputs from the join above, the others from the tracks below
for level in range(1, 5):
    for m in range(32 >> level):
        cx = column_x((m << level) + (1 << (level - 1)) - 0.5)
        n_track, p_track = tracks_of(level, m)
        below = BOTTOM_TRACKS[level - 1]
        if level == 1:
            top_in, bottom_in = JOIN_AB + JOIN_H, ROW_B + 8.1
            vias(2, 3, cx + IN_X - LINE_W / 2, JOIN_AB, cx + IN_X + LINE_W / 2, JOIN_AB + JOIN_H)
        else:
            above = BOTTOM_TRACKS[level - 2]
            top_in, bottom_in = ROW_B + N_BOT + 4.6, above
            vias(2, 3, cx + IN_X - LINE_W / 2, above, cx + IN_X + LINE_W / 2, above + JOIN_H)
        switch(cx, ROW_B, n_track, p_track, {IN_X: top_in, OUT_X: ROW_B + N_BOT + 0.8},
               {IN_X: bottom_in, OUT_X: below})
        vias(2, 3, cx + OUT_X - LINE_W / 2, below, cx + OUT_X + LINE_W / 2, below + JOIN_H)
    for m in range(16 >> level):
        step = 1 << level
        first = column_x(2 * m * step + (step >> 1) - 0.5) + OUT_X
        second = column_x((2 * m + 1) * step + (step >> 1) - 0.5) + OUT_X
        join(BOTTOM_TRACKS[level - 1], first, second)
vba_track = BOTTOM_TRACKS[3]


# DECODE
# Each bit: an inverter for t_b, and two NOR gates of (t_b, bias_enb) and (t_b bar, bias_enb)
# that drive the selects. Columns share their gates: the pfet below, the nfet above.
def strip_via(x, y_mid):
    vias(1, 3, x - 0.2, y_mid - 0.2, x + 0.2, y_mid + 0.2)


def column(x0, row, p_w, n_w, gate_track):
    p = mos(x0, row + P_TOP - p_w, "pfet_01v8", p_w, 0.15, 1, gate="top")
    n = mos(x0, row + N_BOT, "nfet_01v8", n_w, 0.15, 1, gate="bottom")
    gx = (p["gate"][0] + p["gate"][2]) / 2
    box(MET1, gx - 0.16, p["gate"][1], gx + 0.16, n["gate"][3])
    gate_via(gx, row, gate_track)
    return p, n


def to_vdd(device, k, row):
    x = device["strips"][k]
    box(MET1, x - 0.13, row + NTAP[0], x + 0.13, device["span"][0])


def to_vss(device, k, row):
    x = device["strips"][k]
    box(MET1, x - 0.13, device["span"][1], x + 0.13, row + PTAP[1])


def jumper(a, b, y0, y1):
    """Met1 link between two strips beyond their diffusion, from y0 to y1."""
    for x in (a, b):
        box(MET1, x - 0.13, y0, x + 0.13, y1)
    far = (y1 - 0.3, y1) if y1 > y0 else (y1, y1 + 0.3)
    box(MET1, a - 0.13, far[0], b + 0.13, far[1])


def drop(device, k, row, to_track):
    """Met3 from one strip onto a track."""
    x = device["strips"][k]
    y_mid = (device["span"][0] + device["span"][1]) / 2
    strip_via(x, y_mid)
    y0, _ = track(row, to_track)
    box(MET3, x - 0.2, min(y_mid, y0), x + 0.2, max(y_mid, y0 + TRACK_H))
    via_on_track(x, row, to_track)
    return x


def inverter_output(p, n, row, to_track):
    """The shared drain of a pfet over an nfet, joined on metal 3 and dropped onto a track."""
    x = p["strips"][1]
    p_mid = (p["span"][0] + p["span"][1]) / 2
    n_mid = (n["span"][0] + n["span"][1]) / 2
    strip_via(x, p_mid)
    strip_via(x, n_mid)
    box(MET3, x - 0.2, p_mid - 0.2, x + 0.2, n_mid + 0.2)
    via_on_track(x, row, to_track)
    return x


def decode_bit(x0, row, sel_track):
    cols = [column(x0 + k * DEVICE_PITCH, row, p_w, 0.5, g)
            for k, (p_w, g) in enumerate([(1, T_TRACK), (2, TB_TRACK), (2, ENB_TRACK),
                                          (2, T_TRACK), (2, ENB_TRACK)])]
    (pinv, ninv), (p1s, n1s), (p2s, n2s), (p1b, n1b), (p2b, n2b) = cols

    # rails
    for p in (pinv, p1s, p1b):
        to_vdd(p, 0, row)
    for n in (ninv, n1s, n1b):
        to_vss(n, 0, row)
    for n in (n2s, n2b):
        to_vss(n, 1, row)

    # inverter output onto the tb track, and the series nodes of the NOR pfets
    x = inverter_output(pinv, ninv, row, TB_TRACK)
    for first, second in ((p1s, p2s), (p1b, p2b)):
        jumper(first["strips"][1], second["strips"][0], first["span"][0], first["span"][0] - 0.7)
    for first, second in ((n1s, n2s), (n1b, n2b)):
        jumper(first["strips"][1], second["strips"][0], first["span"][1], first["span"][1] + 1.0)

    # selects
    sel = [drop(n1s, 1, row, sel_track), drop(p2s, 1, row, sel_track)]
    selb = [drop(n1b, 1, row, sel_track + 1), drop(p2b, 1, row, sel_track + 1)]
    end = column_x(31) + 1.0
    for k, xs in ((sel_track, sel), (sel_track + 1, selb)):
        y0, y1 = track(row, k)
        box(MET2, min(xs) - 0.2, y0, end, y1)

    # local tracks
    gates = [(p["gate"][0] + p["gate"][2]) / 2 for p, _ in cols]
    y0, y1 = track(row, T_TRACK)
    box(MET2, x0, y0, gates[3] + 0.16, y1)
    t_pin = (x0, y0, x0 + 0.6, y1)
    y0, y1 = track(row, TB_TRACK)
    box(MET2, x - 0.2, y0, gates[1] + 0.16, y1)
    return t_pin, gates[4]


def enable(x0, row):
    p, n = column(x0, row, 1, 0.5, T_TRACK)
    to_vdd(p, 0, row)
    to_vss(n, 0, row)
    x = inverter_output(p, n, row, ENB_TRACK)
    y0, y1 = track(row, T_TRACK)
    box(MET2, x0 - 0.2, y0, x0 + 0.8, y1)
    return (x0 - 0.2, y0, x0 + 0.4, y1)


def bit_x0(slot):
    return TREE_X0 - 1.5 - CELL_PITCH * slot + 1.0


t_pins = {}
enb_ends = {}
t_pins[0], enb_ends[ROW_A] = decode_bit(bit_x0(1), ROW_A, 0)
enable_pin = enable(bit_x0(2) + 6.0, ROW_A)
for bit in range(1, 5):
    t_pins[bit], end = decode_bit(bit_x0(bit), ROW_B, 2 * (bit - 1))
    enb_ends[ROW_B] = max(enb_ends.get(ROW_B, 0), end)

# bias_enb: one track in each row, joined by a met4 riser left of the decode
for row, end in enb_ends.items():
    y0, y1 = track(row, ENB_TRACK)
    box(MET2, ENB_RISER[0], y0, end + 0.16, y1)
    vias(2, 4, ENB_RISER[0], y0 - 0.04, ENB_RISER[1], y1 + 0.04)
box(MET4, ENB_RISER[0], track(ROW_B, ENB_TRACK)[0] - 0.04, ENB_RISER[1], track(ROW_A, ENB_TRACK)[1] + 0.04)


# WELLS, TAPS AND RAILS
for row in (ROW_A, ROW_B):
    box(NWELL, STRIP_X0 - 0.3, row + 0.0, STRIP_X1 + 0.3, row + NWELL_TOP)
    tap(STRIP_X0, row + NTAP[0], STRIP_X1, row + NTAP[1], "n")
    left = -PITCH / 2 if row == ROW_A else STRIP_X0
    tap(left, row + PTAP[0], STRIP_X1, row + PTAP[1], "p")
    vias(1, 4, VDD_RAIL[0], row + NTAP[0], VDD_RAIL[1], row + NTAP[1])
    vias(1, 4, VSS_RAIL[0], row + PTAP[0], VSS_RAIL[1], row + PTAP[1])
rail_y = (ROW_B + NTAP[0], ROW_A + PTAP[1])
box(MET4, VDD_RAIL[0], rail_y[0], VDD_RAIL[1], rail_y[1])
box(MET4, VSS_RAIL[0], rail_y[0], VSS_RAIL[1], rail_y[1])


# PORTS
port(MET1, *heads[1][0], "vbm")
port(MET1, *heads[LEGS - 2][1], "itrim")
port(MET2, column_x(15.5) - 1.0, vba_track, column_x(15.5) + 1.0, vba_track + JOIN_H, "vba")
for bit, pin in t_pins.items():
    port(MET2, *pin, f"t{bit}")
port(MET2, *enable_pin, "bias_en")
port(MET4, VDD_RAIL[0], rail_y[0], VDD_RAIL[1], rail_y[0] + 2.0, "vdd")
port(MET4, VSS_RAIL[0], rail_y[0], VSS_RAIL[1], rail_y[0] + 2.0, "vss")


# FIGURES
bbox = draw.cell.dbbox()
longest_tap = max(tap_line) - (ROW_A + 1.5 + 6.6)     # junction to the pfet bus of the first switch
print(f"trim_area_um2 = {bbox.width() * bbox.height():.0f}  ({bbox.width():.2f} x {bbox.height():.2f} um)")
print(f"ladder_row_um = {LEGS * PITCH:.1f}  ({LEGS} legs of w = {LEG_W} um, l = {LEG_L} um, two of them dummies)")
print(f"longest_tap_line_um = {longest_tap:.1f}")

draw.save(sys.argv)

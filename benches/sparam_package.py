import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import stability  # noqa: E402
from wralin.macrobench import ROOT, write_deck  # noqa: E402
from wralin.ngspice import NgspiceError, Session  # noqa: E402

# The sweep must reach where every case is passive, since U above 1 at its top is refused.
FSTART, FSTOP, PER_DECADE = 0.1e9, 30e9, 200
POINTS = round(PER_DECADE * math.log10(FSTOP / FSTART)) + 1
# trim code and LIN_EN of each case; bypass keeps code 31, as in the sparam bench
CASES = {"code0": (0, 1), "code16": (16, 1), "code31": (31, 1), "bypass": (31, 0)}
COIL_QS = (10, 40)
# Paddle-to-board bracket in nH, halved six times to 25 pH
BOARD_LOW, BOARD_HIGH, BOARD_STEPS = 0.0, 1.6, 6

BENCH = """
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 lin=1

* BOARD SUPPLY AND BIAS CURRENT
vsupply supply 0 {vdd}
xibias ibias_pin supply wralin_ibias

* STATIC PINS THROUGH 1 KOHM ON THE BOARD
ven en_s 0 {vdd}
vrst_n rst_n_s 0 {vdd}
vlin_en lin_en_s 0 {vdd*lin}
ren en_s en_pin 1k
rclk clk_pin 0 1k
rrst_n rst_n_s rst_n_pin 1k
rlin_en lin_en_s lin_en_pin 1k
rready ready_pin 0 100k
""" + "".join(f"vt{bit} t{bit}_s 0 {{vdd*bit{bit}}}\nrt{bit} t{bit}_s t{bit}_pin 1k\n" for bit in range(5)) + """
* PACKAGE AND BOARD MATCH
xpackage source load supply ibias_pin t0_pin t1_pin t2_pin t3_pin t4_pin en_pin clk_pin rst_n_pin lin_en_pin
+ ready_pin 0 rfin rfout vdd ibias t0 t1 t2 t3 t4 en clk rst_n lin_en ready vss wralin_package

* ENABLES ON THE DIE
* The sequencer is left out, so its enables are tied to the die's rails through 1 kohm. AUX_EN
* follows VDD, or VSS in bypass, through a controlled source that alterparam can switch.
rbias_en vdd bias_en 1k
rcas_en vdd cas_en 1k
eaux_en aux_en_s vss vdd vss {lin}
raux_en aux_en_s aux_en 1k

* MACRO BETWEEN TWO 50 OHM PORTS
xdut rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd vss wralin strap=2
vport1 source 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 0 portnum 2 z0 50
"""


class Package:
    def __init__(self, folder):
        self.folder = folder
        deck = write_deck(folder, "sparam_package.sp", "Wralin packaged S-parameter bench", BENCH,
                          ("board.spice", "package.spice"))
        self.session = Session(folder / "ngspice.log")
        self.session.command("set num_threads=1")
        self.session.command(f"source {deck}")

    def network(self, case, coil_q, board_nh, path):
        code, lin = CASES[case]
        for bit in range(5):
            self.session.command(f"alterparam bit{bit}={code >> bit & 1}")
        self.session.command(f"alterparam lin={lin}")
        self.session.command(f"alterparam wralin_package coil_q={coil_q}")
        self.session.command(f"alterparam wralin_package lpaddle={board_nh * 1e-9:.6g}")
        self.session.command("reset")

        # A file left from an earlier run must never be read as this one.
        path.unlink(missing_ok=True)
        self.session.command(f"sp dec {PER_DECADE} {FSTART:g} {FSTOP:g}")
        self.session.command("let Rbase = 50")
        self.session.command(f"wrs2p {path}")
        self.session.command("destroy all")
        network = stability.read_two_port(path, POINTS)
        network.name = f"{case} at coil Q {coil_q}"
        return network

    def margins(self, board_nh, keep=False):
        """Least K and mu over every case and coil Q with the paddle at board_nh, where U exceeds 1."""
        networks = {}
        for coil_q in COIL_QS:
            for case in CASES:
                path = self.folder / (f"{case}_q{coil_q}.s2p" if keep else "board.s2p")
                networks[(case, coil_q)] = self.network(case, coil_q, board_nh, path)
        return stability.active_margins(networks)


def describe(least):
    case, coil_q = least.case
    return f"{case} at coil Q {coil_q}, {least.frequency / 1e9:.3f} GHz"


def main():
    package = Package(Path(os.environ["SIGNOFF_DIR"]))

    # TWICE THE STATED BOARD
    held_nh = 2 * stated_board_nh()
    held = package.margins(held_nh, keep=True)
    print(f"k_min = {held.k.k:.4g}")
    print(f"mu_min = {held.mu.k:.4g}")
    print(f"f_passive_ghz = {held.passive / 1e9:.4g}")
    print(f"least K in {describe(held.k)}, least mu in {describe(held.mu)}, paddle at {held_nh:g} nH",
          file=sys.stderr)
    if math.isclose(held.mu.frequency, FSTART):
        print("least mu at the low end of the sweep, where the output block leaves port 2 nearly open",
              file=sys.stderr)

    # PADDLE-TO-BOARD LIMIT
    failing = {}

    def least_factor(board_nh):
        margins = package.margins(board_nh)
        worst = min(margins.k, margins.mu, key=lambda least: least.k)
        name = "K" if worst is margins.k else "mu"
        print(f"paddle at {board_nh:.4f} nH: least {name} {worst.k:.4f} in {describe(worst)}", file=sys.stderr)
        failing[board_nh] = worst.case[1]
        return worst.k

    limit = stability.largest_stable(least_factor, BOARD_LOW, BOARD_HIGH, BOARD_STEPS)
    held_least = min(held.k.k, held.mu.k)
    for line in stability.limit_lines(limit, "board_ground_nh_max", "nH", (held_nh, held_least)):
        print(line)
    if limit.status == "crossing":
        print(f"board_ground_coil_q = {failing[limit.unstable]}")
        print(f"least K or mu crosses 1 between {limit.stable:.4f} and {limit.unstable:.4f} nH of paddle, "
              f"set at coil Q {failing[limit.unstable]}", file=sys.stderr)


def stated_board_nh():
    text = (ROOT / "benches" / "package.spice").read_text()
    match = re.search(r"^\s*\.subckt\s+wralin_package\s.*?\blpaddle=([0-9.]+)n\b", text, re.I | re.M | re.S)
    if match is None:
        raise ValueError("package.spice gives wralin_package no lpaddle in nH")
    return float(match.group(1))


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"sparam_package: {error}")

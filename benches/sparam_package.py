import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import stability  # noqa: E402
from wralin.macrobench import ROOT, write_deck  # noqa: E402
from wralin.ngspice import NgspiceError, Session  # noqa: E402

FSTART, FSTOP, POINTS = 0.1e9, 10e9, 991
# trim code and LIN_EN of each case; bypass keeps code 31, as in the sparam bench
CASES = {"code0": (0, 1), "code16": (16, 1), "code31": (31, 1), "bypass": (31, 0)}
# Down-bond bracket in nH, halved seven times to 16 pH
GROUND_LOW, GROUND_HIGH, GROUND_STEPS = 0.0, 2.0, 7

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

    def network(self, case, ground_nh, path):
        code, lin = CASES[case]
        for bit in range(5):
            self.session.command(f"alterparam bit{bit}={code >> bit & 1}")
        self.session.command(f"alterparam lin={lin}")
        self.session.command(f"alterparam wralin_package lground={ground_nh * 1e-9:.6g}")
        self.session.command("reset")

        # A file left from an earlier run must never be read as this one.
        path.unlink(missing_ok=True)
        self.session.command(f"sp lin {POINTS} {FSTART:g} {FSTOP:g}")
        self.session.command("let Rbase = 50")
        self.session.command(f"wrs2p {path}")
        self.session.command("destroy all")
        return stability.read_two_port(path, POINTS)

    def least(self, ground_nh, keep=False):
        """Least K over the four cases with the down-bonds at ground_nh, and the case and frequency."""
        networks = {}
        for case in CASES:
            path = self.folder / (f"{case}.s2p" if keep else "ground.s2p")
            networks[case] = self.network(case, ground_nh, path)
        return stability.least_case(networks, FSTART, FSTOP)


def main():
    package = Package(Path(os.environ["SIGNOFF_DIR"]))

    # STATED PACKAGE
    stated_nh = stated_ground_nh()
    stated = package.least(stated_nh, keep=True)
    print(f"k_min = {stated.k:.4g}")
    print(f"least K in {stated.case} at {stated.frequency / 1e9:.3f} GHz, down-bonds at {stated_nh:g} nH",
          file=sys.stderr)

    # DOWN-BOND LIMIT
    def least_k(ground_nh):
        least = package.least(ground_nh)
        print(f"down-bonds at {ground_nh:.4f} nH: least K {least.k:.4f} in {least.case} at "
              f"{least.frequency / 1e9:.3f} GHz", file=sys.stderr)
        return least.k

    limit = stability.largest_stable(least_k, GROUND_LOW, GROUND_HIGH, GROUND_STEPS)
    for line in stability.limit_lines(limit, "ground_nh_max", "nH", (stated_nh, stated.k)):
        print(line)
    if limit.status == "crossing":
        print(f"least K crosses 1 between {limit.stable:.4f} and {limit.unstable:.4f} nH", file=sys.stderr)


def stated_ground_nh():
    text = (ROOT / "benches" / "package.spice").read_text()
    match = re.search(r"^\s*\.subckt\s+wralin_package\s.*?\blground=([0-9.]+)n\s*$", text, re.I | re.M | re.S)
    if match is None:
        raise ValueError("package.spice gives wralin_package no lground in nH")
    return float(match.group(1))


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"sparam_package: {error}")

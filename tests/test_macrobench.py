import re

import numpy as np
import pytest

from wralin import macrobench
from wralin.macrobench import BARE, PACKAGED, TRANSIENT_OPTIONS, Bench

TIME = np.arange(0, macrobench.SETTLE + macrobench.RECORD + 2e-12, 4e-12)


def deck_options(text):
    options = {}
    for line in re.findall(r"^\s*\.options?\s+(.*)$", text, re.I | re.M):
        options |= {name.lower(): float(value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
    return options


class ReloadingSession:
    """Stands in for ngspice: `reset` drops every alter and every option given by command, as ngspice does."""

    def __init__(self, deck):
        self.deck = deck_options(deck)
        self.altered, self.commanded, self.transients = {}, {}, []

    def command(self, text):
        words = text.split()
        if words[0] == "reset":
            self.altered, self.commanded = {}, {}
        elif words[0] == "option":
            self.commanded |= {name: float(value) for name, value in (word.split("=") for word in words[1:])}
        elif words[0] == "alter" and words[2] == "dc":
            self.altered[words[1]] = float(words[4])
        elif words[0] == "tran":
            levels = [self.altered.get(f"vt{bit}", 0.0) > 0.9 for bit in range(5)]
            self.transients.append({"code": sum(level << bit for bit, level in enumerate(levels)),
                                    "aux": self.altered.get("vaux_en", 1.8) > 0.9,
                                    "options": self.deck | self.commanded})

    def vector(self, name):
        name = "vdsat" if name.endswith("[vdsat]") else name
        tone = 0.1 * (np.cos(2 * np.pi * macrobench.F1 * TIME) + np.cos(2 * np.pi * macrobench.F2 * TIME))
        product = 1e-5 * np.cos(2 * np.pi * (2 * macrobench.F1 - macrobench.F2) * TIME)
        values = {"time": TIME, "load": tone + product, "rfin": 0.5 * tone, "input": 0.01 * tone,
                  "rfout": 1.5 + 0 * TIME, "x": 0.6 + 0 * TIME, "vdsat": 0.2 + 0 * TIME,
                  "vdd#branch": -0.015 + 0 * TIME, "xdut.xcore.gm": 0.9 + 0.4 * tone,
                  "voutput#branch": -0.99 + 0 * TIME}
        return values[name]


@pytest.mark.parametrize("deck", [BARE, PACKAGED], ids=["bare", "packaged"])
def test_the_deck_carries_the_transient_tolerances(deck):
    assert deck_options(deck) == pytest.approx(TRANSIENT_OPTIONS)


def test_every_run_after_a_reload_keeps_its_code_and_tolerances():
    session = ReloadingSession(BARE)
    bench = Bench(session, 1.8, {"x": "x", "cascode": "cascode", "input": "input", "ground": None})

    runs = [(17, True), (12, True), (17, False)]
    for code, aux in runs:
        result = bench.two_tone(0.05, "run", code, aux)
        assert (result["code"], result["aux"]) == (code, aux)

    assert [(run["code"], run["aux"]) for run in session.transients] == runs
    for run in session.transients:
        assert run["options"] == pytest.approx(TRANSIENT_OPTIONS)


def test_single_tone_reads_the_load_and_the_macro_current():
    session = ReloadingSession(BARE)
    bench = Bench(session, 1.8, {"x": "x", "cascode": "cascode", "input": "input", "ground": None})
    result = bench.single_tone(0.05, 13)

    # 0.1 V at F1 is -10 dBm in 50 ohm; 0.05 V behind 50 ohm is -22.04 dBm available
    assert result["output_dbm"] == pytest.approx(-10, abs=0.01)
    assert result["gain_db"] == pytest.approx(12.04, abs=0.01)
    # 15 mA from vdd less the 50 uA reference branch
    assert result["supply_ma"] == pytest.approx(14.95, abs=1e-6)
    assert session.transients[-1]["code"] == 13


def test_ports_read_the_current_into_each_pad():
    session = ReloadingSession(BARE)
    bench = Bench(session, 1.8, {"x": "x", "cascode": "cascode", "input": "input", "ground": None})
    ports = bench.ports()

    # RFIN 0.1 V over 2 mA; at RFOUT the board returns 0.99 of the 1 A probe, so 10 mA enter the die
    assert ports["rfin"][0] / ports["rfin"][1] == pytest.approx(50)
    assert ports["rfout"][0] / ports["rfout"][1] == pytest.approx(150)

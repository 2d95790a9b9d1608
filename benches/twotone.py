import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wralin import figures, nonlinear, settling, spectrum  # noqa: E402
from wralin.ngspice import NgspiceError, Session  # noqa: E402

F1, F2 = 900e6, 910e6
SOURCE_AMPLITUDE = math.sqrt(8 * 50 * 10e-6)   # -20 dBm available a tone from 50 ohm
SETTLE, RECORD, STEP = 60e-9, 100e-9, 4e-12
IBIAS = 50e-6
CODES = range(32)
# code with the best worst-corner IMD3 in the extracted searches, held by the stretch row
FIXED_CODE = 12
# Sweep-source gain for reading each gate resistor, 8 mV across 8 kohm at 10 mV of sweep
PROBE_GAIN, PROBE_STEP = 1e-4, 0.01

BENCH = f"""
* SUPPLY AND BIAS CURRENT
vdd vdd 0 {{vdd}}
xibias ibias vdd wralin_ibias

* STATIC PINS THROUGH 1 KOHM
vbias_en bias_en_s 0 {{vdd}}
vcas_en cas_en_s 0 {{vdd}}
vaux_en aux_en_s 0 {{vdd}}
rbias_en bias_en_s bias_en 1k
rcas_en cas_en_s cas_en 1k
raux_en aux_en_s aux_en 1k
{chr(10).join(f"vt{bit} t{bit}_s 0 0{chr(10)}rt{bit} t{bit}_s t{bit} 1k" for bit in range(5))}

* MACRO
xdut rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd 0 wralin

* GATE SWEEP FOR THE TRIM SEARCH
* Each source drives current around its own gate resistor, so only that gate moves. With the
* sweep at zero both carry no current and the transients see the macro as it is wired.
vsweep sweep 0 0
gsweepm xdut.nbm xdut.xcore.gm sweep 0 0
gsweepa xdut.nba xdut.xcore.ga sweep 0 0

* TWO TONES FROM 50 OHM THROUGH THE BOARD
vtone1 tone1 0 dc 0 ac 1 sin(0 {SOURCE_AMPLITUDE} {F1})
vtone2 tone2 tone1 dc 0 sin(0 {SOURCE_AMPLITUDE} {F2})
rsource tone2 source 50
xboard source rfin rfout load vdd wralin_board
rload load 0 50
"""


def without_includes(path):
    """A file's text less its includes, which would bring the leaf blocks in a second time."""
    return "\n".join(line for line in path.read_text().split("\n") if not line.lower().startswith(".include"))


def defined(netlist, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.I | re.M) is not None


def write_deck(folder):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    # The core comes from signoff once it is drawn; the levels above it always come from cells/.
    parents = [without_includes(ROOT / "cells" / f"{name}.spice")
               for name in ("wralin_core", "wralin") if not defined(netlist, name)]
    deck = folder / "twotone.sp"
    deck.write_text("\n".join([
        "Wralin two-tone bench",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        *parents,
        without_includes(ROOT / "benches" / "board.spice"),
        BENCH,
        ".end",
    ]) + "\n")
    return deck


def probes(netlist):
    """Names of the cascode node and the cascode device, in the schematic or in the flat extraction."""
    body = re.search(r"^\s*\.subckt\s+wralin_core\s.*?^\s*\.ends", netlist, re.I | re.M | re.S)
    if body is None:
        raise ValueError("the netlist defines no wralin_core")
    body = body.group(0)
    # The schematic core holds the stage as an instance of wralin_mgtr; the extraction is flat.
    if re.search(r"^\s*xstage\s.*\swralin_mgtr\s*$", body, re.I | re.M):
        return {"x": "xdut.xcore.xstage.x", "cascode": "xdut.xcore.xstage.xcas"}
    # The cascode is the one nfet whose drain is the output.
    cascodes = re.findall(r"^\s*(x\S+)\s+rfout\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8\s", body, re.I | re.M)
    if len(cascodes) != 1:
        raise ValueError(f"{len(cascodes)} nfets drain into rfout in the extracted core, expected one")
    return {"x": "xdut.xcore.xstage_x", "cascode": f"xdut.xcore.{cascodes[0].lower()}"}


def mismatch_sample():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return re.search(r"MC_MM_SWITCH\s*=\s*1\b", header) is not None


class Bench:
    def __init__(self, session, vdd, names):
        self.session = session
        self.vdd = vdd
        self.names = names
        self.resistance = None

    def pins(self, code, aux=True):
        for bit in range(5):
            self.session.command(f"alter vt{bit} dc = {self.vdd if code >> bit & 1 else 0}")
        self.session.command(f"alter vaux_en dc = {self.vdd if aux else 0}")

    def divisions(self):
        """Gate and RFIN phasors for 1 V of source, and the power that it delivers into RFIN."""
        self.session.command("save all")
        self.session.command(f"ac lin 1 {F1} {F1}")
        rfin = self.session.vector("rfin")[0]
        main = self.session.vector("xdut.xcore.gm")[0]
        aux = self.session.vector("xdut.xcore.ga")[0]
        current = self.session.vector("v.xboard.vprobe#branch")[0]
        delivered = 0.5 * (rfin * np.conj(current)).real
        return {"rfin": abs(rfin), "main": abs(main / rfin), "aux": abs(aux / rfin), "delivered": delivered}

    def gates(self, main_gain, aux_gain, start, stop, step):
        self.session.command(f"alter gsweepm gain = {main_gain:.10g}")
        self.session.command(f"alter gsweepa gain = {aux_gain:.10g}")
        self.session.command("save all")
        self.session.command(f"dc vsweep {start:.6g} {stop:.6g} {step:.6g}")
        return (self.session.vector("v-sweep"), self.session.vector("xdut.xcore.gm"),
                self.session.vector("xdut.xcore.ga"), -self.session.vector("vdd#branch"))

    def gate_resistances(self):
        """Each gate resistor, read from the gate step that a known sweep current gives."""
        sweep, main, aux, _ = self.gates(PROBE_GAIN, PROBE_GAIN, 0, PROBE_STEP, PROBE_STEP)
        current = PROBE_GAIN * (sweep[-1] - sweep[0])
        return (main[-1] - main[0]) / current, (aux[-1] - aux[0]) / current

    def sweep(self, main, aux, span):
        """Both gates moved together, each by its own division of a DC step at RFIN."""
        resistance_main, resistance_aux = self.resistance
        step = span / 10
        sweep, gate_main, gate_aux, current = self.gates(
            main / resistance_main, aux / resistance_aux, -1.2 * span, 1.2 * span + step / 2, step)

        # A gate off its line means a sweep current leaked elsewhere, which would bend the fit.
        for gate, division in ((gate_main, main), (gate_aux, aux)):
            moved = gate - np.interp(0, sweep, gate)
            if np.max(np.abs(moved - division * sweep)) > 1e-4 * division * span:
                raise ValueError("a gate did not follow its share of the sweep")
        return nonlinear.taylor_fit(sweep, current, span)

    def search(self):
        # a3 is read from microamperes on 14 mA, so the sweeps solve far tighter than the transients.
        self.session.command("option reltol=1e-7 abstol=1e-13 vntol=1e-9")
        self.resistance = self.gate_resistances()
        rows = {}
        for code in CODES:
            self.pins(code)
            division = self.divisions()
            span = 2 * division["rfin"] * SOURCE_AMPLITUDE
            total = self.sweep(division["main"], division["aux"], span)
            predicted = nonlinear.imd3_from_taylor(total[0], total[2], division["rfin"] * SOURCE_AMPLITUDE)
            rows[code] = {"division": division, "total": total, "predicted": predicted}
        self.session.command("alter gsweepm gain = 0")
        self.session.command("alter gsweepa gain = 0")
        self.session.command("option reltol=1e-4 abstol=1e-12 vntol=1e-6")
        return rows

    def two_tone(self, amplitude, name):
        self.session.command(f"alter vtone1 sin = [ 0 {amplitude:.8g} {F1:g} ]")
        self.session.command(f"alter vtone2 sin = [ 0 {amplitude:.8g} {F2:g} ]")
        node_x = self.names["x"]
        vdsat_name = f"@m.{self.names['cascode']}.msky130_fd_pr__nfet_01v8[vdsat]"
        self.session.command(f"save load rfin rfout xdut.xcore.gm {node_x} v.xboard.vprobe#branch vdd#branch {vdsat_name}")
        self.session.command(f"tran {STEP:g} {SETTLE + RECORD:g} 0 {STEP:g}")
        time = self.session.vector("time")
        start, stop = SETTLE, SETTLE + RECORD
        load = self.session.vector("load")
        result = spectrum.two_tone(time, load, F1, F2, start, stop)
        rfin = spectrum.tone_phasors(time, self.session.vector("rfin"), [F1], start, stop)[0]
        current = spectrum.tone_phasors(time, self.session.vector("v.xboard.vprobe#branch"), [F1], start, stop)[0]
        inside = (time >= start) & (time <= stop)
        drain = self.session.vector("rfout")[inside] - self.session.vector(node_x)[inside]
        vdsat = self.session.vector(vdsat_name)[inside]
        supply = settling.window_mean(time, -self.session.vector("vdd#branch"), start, stop)
        result |= {
            "name": name,
            "gain_db": figures.gain_db(result["f1"], amplitude),
            "delivered_dbm": figures.delivered_dbm(rfin, current),
            "gate_dc": settling.window_mean(time, self.session.vector("xdut.xcore.gm"), start, stop),
            "gate_mv": 1e3 * spectrum.tone_amplitudes(time, self.session.vector("xdut.xcore.gm"), [F1], start, stop)[0],
            # The bench's own reference diode draws IBIAS from vdd as well, and is not the macro's.
            "power_mw": figures.macro_power_mw(self.vdd, supply, IBIAS),
            "vds_margin": float(np.min(drain - vdsat)),
            "x_v": settling.window_mean(time, self.session.vector(node_x), start, stop),
            "time": time, "load": load,
        }
        return result


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid, values = spectrum.resample(result["time"], result["load"], SETTLE, SETTLE + RECORD, 8192)
    bins = np.fft.rfft(values) * 2 / len(values)
    frequency = np.fft.rfftfreq(len(values), grid[1] - grid[0])
    level = 10 * np.log10(np.maximum(np.abs(bins) ** 2 / (2 * 50) / 1e-3, 1e-16))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    band = (frequency > 860e6) & (frequency < 950e6)
    axes.stem(frequency[band] / 1e6, level[band], bottom=-140, basefmt=" ")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Output power (dBm)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"{os.environ.get('SIGNOFF_CORNER', '')}, code {result['code']}: "
                   f"IMD3 {result['imd3_dbc']:.1f} dBc, gain {result['gain_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = write_deck(folder)
    session = Session(folder / "ngspice.log")
    session.command(f"source {deck}")
    bench = Bench(session, vdd, probes(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    # TRIM SEARCH
    rows = bench.search()
    a3 = {code: row["total"][2] for code, row in rows.items()}
    best = nonlinear.best_code(a3)
    nulls = nonlinear.null_codes(a3)
    with open(folder / "trim.csv", "w") as table:
        table.write("code,k_main,k_aux,a1,a2,a3,predicted_imd3_dbc\n")
        for code, row in rows.items():
            table.write(f"{code},{row['division']['main']:.6f},{row['division']['aux']:.6f},"
                        + ",".join(f"{value:.6g}" for value in row["total"]) + f",{row['predicted']:.2f}\n")

    # BEST CODE
    bench.pins(best)
    trimmed = bench.two_tone(SOURCE_AMPLITUDE, "best") | {"code": best}
    plot(trimmed, folder / "spectrum.png")

    print(f"best_code = {best}")
    for null in nulls:
        print(f"null_code = {null:.3f}")
    print(f"gate_mv = {trimmed['gate_mv']:.4g}")
    print(f"vds_margin_v = {trimmed['vds_margin']:.4g}")
    print(f"x_v = {trimmed['x_v']:.4g}")
    print(f"imd3_dbc = {trimmed['imd3_dbc']:.4g}")
    print(f"gain_db = {trimmed['gain_db']:.4g}")
    print(f"power_mw = {trimmed['power_mw']:.4g}")
    print(f"predicted IMD3 at the best code {rows[best]['predicted']:.1f} dBc, a3 nulls at codes "
          + (", ".join(f"{null:.2f}" for null in nulls) or "none"), file=sys.stderr)

    # The fixed-code and bypass runs serve rows held at the corners alone.
    if mismatch_sample():
        print("mismatch sample: fixed-code and bypass runs left out", file=sys.stderr)
        return

    # FIXED CODE
    if best == FIXED_CODE:
        fixed = trimmed
    else:
        bench.pins(FIXED_CODE)
        fixed = bench.two_tone(SOURCE_AMPLITUDE, "fixed")

    # BYPASS AT EQUAL DELIVERED POWER
    bench.pins(best)
    wanted = bench.divisions()["delivered"]
    bench.pins(best, aux=False)
    scale = math.sqrt(wanted / bench.divisions()["delivered"])
    bypass = bench.two_tone(SOURCE_AMPLITUDE * scale, "bypass")

    print(f"imd3_fixed_dbc = {fixed['imd3_dbc']:.4g}")
    print(f"imd3_bypass_dbc = {bypass['imd3_dbc']:.4g}")
    print(f"vds_margin_bypass_v = {bypass['vds_margin']:.4g}")
    try:
        print(f"imd3_improvement_db = {figures.improvement_db(trimmed, bypass):.4g}")
    except ValueError as error:
        print(error, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"twotone: {error}")

import os
import re
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from wralin import figures, nonlinear, settling, spectrum, stagemodel
from wralin.ngspice import Session

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "wralin_stage.osdi"

F1, F2 = 900e6, 910e6
SOURCE_AMPLITUDE = stagemodel.source_amplitude(-20)   # -20 dBm available a tone from 50 ohm
SETTLE, RECORD, STEP = 40e-9, 300e-9, 4e-12
IBIAS = 50e-6
CODES = range(32)
# Sweep-source gain for reading each gate resistor, 8 mV across 8 kohm at 10 mV of sweep
PROBE_GAIN, PROBE_STEP = 1e-4, 0.01

# TOLERANCES
# The transients' tolerances stand in the deck's text, so that the reset after every transient
# keeps them. The DC sweeps read a3 from microamperes on 14 mA and solve far tighter, by command.
TRANSIENT_OPTIONS = {"reltol": 1e-5, "abstol": 1e-12, "vntol": 1e-7}
SWEEP_OPTIONS = {"reltol": 1e-7, "abstol": 1e-13, "vntol": 1e-9}


def option_words(options):
    return " ".join(f"{name}={value:g}" for name, value in options.items())


TRIM_PINS = "\n".join(f"vt{bit} t{bit}_s 0 0\nrt{bit} t{bit}_s t{bit}{{pin}} 1k" for bit in range(5))

BARE = f"""
.options {option_words(TRANSIENT_OPTIONS)}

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
{TRIM_PINS.format(pin="")}

* MACRO
* The zero-volt source reads the current into RFOUT, and the current source is the output
* network's AC probe, both idle in the transients.
xdut rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en vdd 0 wralin
voutput board_out rfout 0
ioutput 0 rfout dc 0 ac 0

* TWO TONES FROM 50 OHM THROUGH THE BOARD
vtone1 tone1 0 dc 0 ac 1 sin(0 {SOURCE_AMPLITUDE} {F1})
vtone2 tone2 tone1 dc 0 sin(0 {SOURCE_AMPLITUDE} {F2})
rsource tone2 source 50
xboard source rfin board_out load vdd wralin_board
rload load 0 50
"""

PACKAGED = f"""
.options {option_words(TRANSIENT_OPTIONS)}

* BOARD SUPPLY AND BIAS CURRENT
vdd supply 0 {{vdd}}
xibias ibias_pin supply wralin_ibias

* BOARD PINS THROUGH 1 KOHM
{TRIM_PINS.format(pin="_pin")}
ren supply en_pin 1k
rclk 0 clk_pin 1k
rrst_n supply rst_n_pin 1k
rlin_en supply lin_en_pin 1k
rready ready_pin 0 100k

* ENABLES
* The sequencer drives these on the die, from the die's own supply and ground.
rbias_en die_vdd bias_en 1k
rcas_en die_vdd cas_en 1k
vaux_en aux_en_s die_vss {{vdd}}
raux_en aux_en_s aux_en 1k

* MACRO IN ITS PACKAGE
* The zero-volt sources read the currents into the die's RFIN and RFOUT pads.
xdut rfin rfout ibias t0 t1 t2 t3 t4 bias_en cas_en aux_en die_vdd die_vss wralin
vprobe pad_in rfin 0
voutput pad_out rfout 0
ioutput die_vss rfout dc 0 ac 0
xpackage source load supply ibias_pin t0_pin t1_pin t2_pin t3_pin t4_pin en_pin clk_pin rst_n_pin
+ lin_en_pin ready_pin 0 pad_in pad_out die_vdd ibias t0 t1 t2 t3 t4 en clk rst_n lin_en ready die_vss
+ wralin_package

* TWO TONES FROM 50 OHM
vtone1 tone1 0 dc 0 ac 1 sin(0 {SOURCE_AMPLITUDE} {F1})
vtone2 tone2 tone1 dc 0 sin(0 {SOURCE_AMPLITUDE} {F2})
rsource tone2 source 50
rload load 0 50
"""

# GATE SWEEP FOR THE TRIM SEARCH
# Each source drives current around its own gate resistor, so only that gate moves. With the
# sweep at zero both carry no current and the transients see the macro as it is wired.
SWEEP = """
vsweep sweep 0 0
gsweepm xdut.nbm xdut.xcore.gm sweep 0 0
gsweepa xdut.nba xdut.xcore.ga sweep 0 0
"""

# current into the die's RFIN, and the die's ground where it is not the bench's
SURROUND = {False: {"input": "v.xboard.vprobe#branch", "ground": None},
            True: {"input": "vprobe#branch", "ground": "die_vss"}}


def without_includes(path):
    """A file's text less its includes, which would bring the leaf blocks in a second time."""
    return "\n".join(line for line in path.read_text().split("\n") if not line.lower().startswith(".include"))


def defined(netlist, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.I | re.M) is not None


def write_deck(folder, file_name, title, bench, boards=("board.spice",), edit=None):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    # The core comes from signoff once it is drawn; the levels above it always come from cells/.
    parents = [without_includes(ROOT / "cells" / f"{name}.spice")
               for name in ("wralin_core", "wralin") if not defined(netlist, name)]
    circuit = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *parents]
    # A study's edited copy of the circuit stands in the deck itself.
    if edit is not None:
        circuit = [edit("\n".join([netlist, *parents]))]
    deck = folder / file_name
    deck.write_text("\n".join([
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        *circuit,
        *(without_includes(ROOT / "benches" / board) for board in boards),
        bench,
        ".end",
    ]) + "\n")
    return deck


def open_bench(file_name, title, package=False, edit=None, log="ngspice.log"):
    """The bench's deck written into SIGNOFF_DIR and sourced in a new session: folder, session and bench."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    if package:
        deck = write_deck(folder, file_name, title, PACKAGED + SWEEP, ("board.spice", "package.spice"), edit)
    else:
        deck = write_deck(folder, file_name, title, BARE + SWEEP, edit=edit)
    session = Session(folder / log)
    session.command(f"source {deck}")
    names = probes(Path(os.environ["SIGNOFF_NETLIST"]).read_text()) | SURROUND[package]
    bench = Bench(session, float(os.environ["SIGNOFF_VDD"]), names)
    return folder, session, bench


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

    def pad(self, name):
        """A node's voltage against the die's own ground."""
        ground = self.names["ground"]
        return self.session.vector(name) - (self.session.vector(ground) if ground else 0)

    def divisions(self):
        """Gate and RFIN phasors for 1 V of source, and the power that it delivers into RFIN."""
        self.session.command("save all")
        self.session.command(f"ac lin 1 {F1} {F1}")
        rfin = self.pad("rfin")[0]
        main = self.session.vector("xdut.xcore.gm")[0]
        aux = self.session.vector("xdut.xcore.ga")[0]
        current = self.session.vector(self.names["input"])[0]
        delivered = 0.5 * (rfin * np.conj(current)).real
        return {"rfin": abs(rfin), "main": abs(main / rfin), "aux": abs(aux / rfin), "delivered": delivered}

    def networks(self):
        """Two-port Y of the macro at F1 between RFIN and RFOUT, in its board, and the transducer gain."""
        self.session.command(f"save rfin rfout load {self.names['input']} voutput#branch {self.names['ground'] or ''}")
        runs = []
        for tone, probe in ((1, 0), (0, 1)):
            self.session.command(f"alter vtone1 acmag = {tone}")
            self.session.command(f"alter ioutput acmag = {probe}")
            self.session.command(f"ac lin 1 {F1} {F1}")
            voltages = [self.pad(name)[0] for name in ("rfin", "rfout")]
            # The probe's own current enters RFOUT beside the board's.
            currents = [self.session.vector(self.names["input"])[0],
                        self.session.vector("voutput#branch")[0] + probe]
            runs.append((voltages, currents))
            if tone:
                gain_db = figures.gain_db(abs(self.session.vector("load")[0]), 1.0)
        self.session.command("alter vtone1 acmag = 1")
        self.session.command("alter ioutput acmag = 0")
        return {"y": stagemodel.two_port_y([run[0] for run in runs], [run[1] for run in runs]), "gain_db": gain_db}

    def gates(self, main_gain, aux_gain, start, stop, step):
        """Sweep, main and auxiliary gates, the drops across their gate resistors, and the stage current."""
        self.session.command(f"alter gsweepm gain = {main_gain:.10g}")
        self.session.command(f"alter gsweepa gain = {aux_gain:.10g}")
        self.session.command("save all")
        self.session.command(f"dc vsweep {start:.6g} {stop:.6g} {step:.6g}")

        # In the package the die's ground moves with the stage current, and the gates ride on it.
        main, aux = self.pad("xdut.xcore.gm"), self.pad("xdut.xcore.ga")
        drops = (main - self.pad("xdut.nbm"), aux - self.pad("xdut.nba"))
        return self.session.vector("v-sweep"), main, aux, drops, -self.session.vector("vdd#branch")

    def gate_resistances(self):
        """Each gate resistor, read from the drop that a known sweep current gives across it."""
        sweep, _, _, (main, aux), _ = self.gates(PROBE_GAIN, PROBE_GAIN, 0, PROBE_STEP, PROBE_STEP)
        current = PROBE_GAIN * (sweep[-1] - sweep[0])
        return (main[-1] - main[0]) / current, (aux[-1] - aux[0]) / current

    def sweep(self, main, aux, span, step=None):
        """Stage current against a DC step at RFIN over 1.2 span, each gate moved by its own division."""
        resistance_main, resistance_aux = self.resistance
        step = span / 10 if step is None else step
        sweep, gate_main, _, drops, current = self.gates(
            main / resistance_main, aux / resistance_aux, -1.2 * span, 1.2 * span + step / 2, step)

        # A drop off its line means a sweep current leaked elsewhere, which would bend the fit.
        for drop, division in zip(drops, (main, aux)):
            moved = drop - np.interp(0, sweep, drop)
            if np.max(np.abs(moved - division * sweep)) > 1e-4 * division * span:
                raise ValueError("a gate did not follow its share of the sweep")

        # The replica holds VBM on the stage's source bar, so at DC the bias follows the source as the
        # stage current moves it, which the DC blocks hide at 900 MHz. The step at RFIN is therefore
        # read back from the main gate itself; the auxiliary bias comes off VBM and moves alike.
        return (gate_main - np.interp(0, sweep, gate_main)) / main, current

    @contextmanager
    def sweeping(self):
        """Tolerances for the DC sweeps, the gate resistors read once, and the macro as wired afterwards."""
        self.session.command(f"option {option_words(SWEEP_OPTIONS)}")
        if self.resistance is None:
            self.resistance = self.gate_resistances()
        yield
        self.session.command("alter gsweepm gain = 0")
        self.session.command("alter gsweepa gain = 0")
        self.session.command(f"option {option_words(TRANSIENT_OPTIONS)}")

    def search(self, amplitude, codes=CODES):
        """Coefficients referred to RFIN at each code, fitted over the two-tone envelope of a source amplitude."""
        rows = {}
        with self.sweeping():
            for code in codes:
                self.pins(code)
                division = self.divisions()
                span = 2 * division["rfin"] * amplitude
                total = nonlinear.taylor_fit(*self.sweep(division["main"], division["aux"], span), span)
                predicted = nonlinear.imd3_from_taylor(total[0], total[2], division["rfin"] * amplitude)
                rows[code] = {"division": division, "total": total, "predicted": predicted, "span": span}
        return rows

    def two_tone(self, amplitude, name, code, aux=True):
        """Two tones of a source amplitude at a trim code, set here because the last run's reset drops them."""
        self.pins(code, aux)
        self.session.command(f"alter vtone1 sin = [ 0 {amplitude:.8g} {F1:g} ]")
        self.session.command(f"alter vtone2 sin = [ 0 {amplitude:.8g} {F2:g} ]")
        node_x = self.names["x"]
        vdsat_name = f"@m.{self.names['cascode']}.msky130_fd_pr__nfet_01v8[vdsat]"
        self.session.command(f"save load rfin rfout xdut.xcore.gm {node_x} {self.names['input']} vdd#branch {vdsat_name} "
                             f"{self.names['ground'] or ''}")
        self.session.command(f"tran {STEP:g} {SETTLE + RECORD:g} 0 {STEP:g}")
        time = self.session.vector("time")
        start, stop = SETTLE, SETTLE + RECORD
        load = self.session.vector("load")
        result = spectrum.two_tone(time, load, F1, F2, start, stop)
        rfin = spectrum.tone_phasors(time, self.pad("rfin"), [F1], start, stop)[0]
        current = spectrum.tone_phasors(time, self.session.vector(self.names["input"]), [F1], start, stop)[0]
        inside = (time >= start) & (time <= stop)
        drain = self.session.vector("rfout")[inside] - self.session.vector(node_x)[inside]
        vdsat = self.session.vector(vdsat_name)[inside]
        supply = settling.window_mean(time, -self.session.vector("vdd#branch"), start, stop)

        result |= {
            "name": name, "code": code, "aux": aux,
            "gain_db": figures.gain_db(result["f1"], amplitude),
            "delivered_dbm": figures.delivered_dbm(rfin, current),
            "gate_dc": settling.window_mean(time, self.pad("xdut.xcore.gm"), start, stop),
            "gate_mv": 1e3 * spectrum.tone_amplitudes(time, self.pad("xdut.xcore.gm"), [F1], start, stop)[0],
            # The bench's own reference diode draws IBIAS from vdd as well, and is not the macro's.
            "power_mw": figures.macro_power_mw(self.vdd, supply, IBIAS),
            "vds_margin": float(np.min(drain - vdsat)),
            "x_v": settling.window_mean(time, self.session.vector(node_x), start, stop),
            "time": time, "load": load,
        }

        # ngspice keeps a transient's integration state in coupled inductors, and the next operating
        # point then lands on a false solution (the package's die supply at 1.06 V), so the circuit
        # is reloaded, which restores the deck's trim pins, tones and sweep gains.
        self.session.command("reset")
        return result

    def single_tone(self, amplitude, code, step=STEP):
        """One tone at F1 of a source amplitude at a trim code: the load record and the macro's supply current."""
        self.pins(code)
        self.session.command(f"alter vtone1 sin = [ 0 {amplitude:.8g} {F1:g} ]")
        self.session.command(f"alter vtone2 sin = [ 0 0 {F2:g} ]")
        self.session.command(f"save load vdd#branch {self.names['ground'] or ''}")
        self.session.command(f"tran {step:g} {SETTLE + RECORD:g} 0 {step:g}")
        time = self.session.vector("time")
        load = self.session.vector("load")
        start, stop = SETTLE, SETTLE + RECORD
        tone = spectrum.tone_amplitudes(time, load, [F1], start, stop)[0]
        supply = settling.window_mean(time, -self.session.vector("vdd#branch"), start, stop)
        result = {
            "code": code,
            "gain_db": figures.gain_db(tone, amplitude),
            "output_dbm": spectrum.power_dbm(tone, 50.0),
            # The bench's own reference diode draws IBIAS from vdd as well, and is not the macro's.
            "supply_ma": 1e3 * (supply - IBIAS),
            "time": time, "load": load,
        }
        self.session.command("reset")
        return result

    def ports(self):
        """Voltage and inward current phasors at the RFIN and RFOUT pads at F1, each port driven alone in its board."""
        self.session.command(f"save rfin rfout {self.names['input']} voutput#branch {self.names['ground'] or ''}")
        self.session.command(f"ac lin 1 {F1} {F1}")
        rfin = (self.pad("rfin")[0], self.session.vector(self.names["input"])[0])

        # The probe's current enters RFOUT beside the board's, and the source stays as 50 ohm.
        self.session.command("alter vtone1 acmag = 0")
        self.session.command("alter ioutput acmag = 1")
        self.session.command(f"ac lin 1 {F1} {F1}")
        rfout = (self.pad("rfout")[0], self.session.vector("voutput#branch")[0] + 1)
        self.session.command("alter vtone1 acmag = 1")
        self.session.command("alter ioutput acmag = 0")
        return {"rfin": rfin, "rfout": rfout}


def model_two_tone(session, folder, file_name, title, stages, amplitude, vdd):
    """The Verilog-A stage for each (coefficients, macro Y) entry, all in one circuit, under the two tones."""
    if not OSDI.exists():
        raise ValueError(f"{OSDI.relative_to(ROOT)} is missing, run make model")
    if not getattr(session, "osdi_loaded", False):
        session.command(f"osdi {OSDI}")
        session.osdi_loaded = True
    keys = list(stages)
    lines = [stagemodel.stage(index, *stages[key], amplitude, (F1, F2), F1) for index, key in enumerate(keys)]
    deck = folder / file_name
    deck.write_text(stagemodel.deck(title, option_words(TRANSIENT_OPTIONS),
                                    without_includes(ROOT / "benches" / "board.spice"), lines, vdd))
    session.command(f"source {deck}")
    session.command(f"save {' '.join(f'load{index}' for index in range(len(keys)))}")
    session.command(f"tran {STEP:g} {SETTLE + RECORD:g} 0 {STEP:g}")
    time = session.vector("time")
    results = {}
    for index, key in enumerate(keys):
        result = spectrum.two_tone(time, session.vector(f"load{index}"), F1, F2, SETTLE, SETTLE + RECORD)
        results[key] = result | {"gain_db": figures.gain_db(result["f1"], amplitude)}
    return results

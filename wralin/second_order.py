"""Idealisations of the stage's second-order return paths, applied to copies of the deck text."""
import math
import re

import numpy as np

# BANDS
# 2f1, f1 + f2 and 2f2 of the 900 and 910 MHz tones, and their difference
SECOND_HARMONIC = (1.79e9, 1.83e9)
DIFFERENCE = (9e6, 11e6)
FUNDAMENTAL = 0.9e9

# Three staggered notches cover the second-harmonic band; a Q of 30 keeps their phase at 900 MHz
# under 4 degrees. The difference band passes a Butterworth high pass at 2 MHz and low pass at
# 50 MHz, whose phases cancel at 10 MHz, their geometric centre.
HARMONIC_FILTER = {"kind": "stop", "sections": [("notch", 1.795e9, 30), ("notch", 1.81e9, 30), ("notch", 1.825e9, 30)]}
DIFFERENCE_FILTER = {"kind": "pass", "sections": [("highpass", 2e6, 1 / math.sqrt(2)), ("lowpass", 50e6, 1 / math.sqrt(2))]}
SECTION_RESISTANCE = 1e3


# NETLIST TEXT

def _body(text, subckt):
    """Start and end of a subcircuit's body in a deck's text, from its .subckt line to its .ends line."""
    found = re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s.*?^\s*\.ends\b[^\n]*", text, re.I | re.M | re.S)
    if found is None:
        raise ValueError(f"no subcircuit {subckt} in the text")
    if re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s", text[found.end():], re.I | re.M):
        raise ValueError(f"subcircuit {subckt} is defined twice")
    ends = text[found.start():found.end()].split("\n")[-1].split()
    inner = re.findall(r"^\s*\.subckt\s", text[found.start():found.end()], re.I | re.M)
    if len(ends) > 1 and ends[1].lower() != subckt.lower() or len(inner) > 1:
        raise ValueError(f"subcircuit {subckt} has no .ends of its own")
    return found.start(), found.end()


def split_terminal(text, subckt, instance, position, net, new_net):
    """Move one terminal of an instance from net to new_net; position 1 is the first node."""
    start, end = _body(text, subckt)
    lines = text[start:end].split("\n")
    matches = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance.lower()]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} instances named {instance} in {subckt}, expected one")
    index = matches[0]
    words = lines[index].split()
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise ValueError(f"{instance} continues on a second line, which this edit does not read")
    if position < 1 or position >= len(words) - 1:
        raise ValueError(f"{instance} has no terminal {position}")
    if words[position].lower() != net.lower():
        raise ValueError(f"terminal {position} of {instance} is {words[position]}, not {net}")
    words[position] = new_net
    lines[index] = " ".join(words)
    return text[:start] + "\n".join(lines) + text[end:]


def remove_capacitors(text, subckt, net_a, net_b):
    """Drop every capacitor between two nets of a subcircuit: the text and the (name, farads) removed."""
    start, end = _body(text, subckt)
    kept, removed = [], []
    wanted = {net_a.lower(), net_b.lower()}
    for line in text[start:end].split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "c" and {words[1].lower(), words[2].lower()} == wanted:
            removed.append((words[0], float(words[3])))
            continue
        kept.append(line)
    if not removed:
        raise ValueError(f"no capacitor between {net_a} and {net_b} in {subckt}")
    return text[:start] + "\n".join(kept) + text[end:], removed


def insert_lines(text, subckt, lines):
    """Lines added at the end of a subcircuit's body, before its .ends."""
    start, end = _body(text, subckt)
    body = text[start:end]
    ends = body.lower().rfind(".ends")
    return text[:start + ends] + "\n".join(lines) + "\n" + text[start + ends:]


# FILTERS

def section_values(frequency, quality):
    """Series R, L and C of a second-order section at a frequency and Q."""
    omega = 2 * math.pi * frequency
    inductance = quality * SECTION_RESISTANCE / omega
    return SECTION_RESISTANCE, inductance, 1 / (omega**2 * inductance)


def response(design, frequency):
    """H of a filter design, the share of the sensed voltage that the series source removes."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    passed = np.ones_like(s)
    for shape, centre, quality in design["sections"]:
        resistance, inductance, capacitance = section_values(centre, quality)
        denominator = s**2 * inductance * capacitance + s * resistance * capacitance + 1
        numerator = {"notch": s**2 * inductance * capacitance + 1, "lowpass": 1,
                     "highpass": s**2 * inductance * capacitance}[shape]
        passed = passed * numerator / denominator
    return 1 - passed if design["kind"] == "stop" else passed


def filter_lines(prefix, design, sense, reference, removed):
    """An isolated network that sets node `removed` to H (V(sense) - V(reference)) against node 0."""
    if design["kind"] not in ("stop", "pass") or not design["sections"]:
        raise ValueError(f"filter {prefix} has no usable design")
    lines = [f"e{prefix}_in {prefix}_0 0 {sense} {reference} 1"]
    source = f"{prefix}_0"
    for index, (shape, centre, quality) in enumerate(design["sections"], 1):
        resistance, inductance, capacitance = section_values(centre, quality)
        drive, node, middle = f"{prefix}_d{index}", f"{prefix}_n{index}", f"{prefix}_m{index}"
        lines.append(f"e{prefix}_b{index} {drive} 0 {source} 0 1")
        lines.append(f"r{prefix}_r{index} {drive} {node} {resistance:.6g}")
        if shape == "notch":
            lines += [f"l{prefix}_l{index} {node} {middle} {inductance:.6g}", f"c{prefix}_c{index} {middle} 0 {capacitance:.6g}"]
            source = node
        elif shape == "lowpass":
            lines += [f"l{prefix}_l{index} {node} {middle} {inductance:.6g}", f"c{prefix}_c{index} {middle} 0 {capacitance:.6g}"]
            source = middle
        elif shape == "highpass":
            lines += [f"c{prefix}_c{index} {node} {middle} {capacitance:.6g}", f"l{prefix}_l{index} {middle} 0 {inductance:.6g}"]
            source = middle
        else:
            raise ValueError(f"unknown section {shape}")

    # A stop design passes what it keeps, so the removed part is the input less the output.
    if design["kind"] == "stop":
        lines += [f"e{prefix}_h {removed} {prefix}_k {prefix}_0 0 1", f"e{prefix}_k {prefix}_k 0 {source} 0 -1"]
    else:
        lines.append(f"e{prefix}_h {removed} 0 {source} 0 1")
    return lines


def series_split(prefix, designs, device_node, net, reference):
    """Filters and series sources that give device_node V(net) - sum of H (V(net) - V(reference)), one per design."""
    lines, node = [], net
    for index, design in enumerate(designs, 1):
        name = f"{prefix}{index}"
        beside = device_node if index == len(designs) else f"{prefix}_s{index}"
        lines += [f"* {name}: {design['kind']} filter from {net} against {reference}",
                  *filter_lines(name, design, net, reference, f"{name}_h"),
                  f"e{name}_s {beside} {node} {name}_h 0 -1"]
        node = beside
    return lines


# CASES
# Each suspect is made ideal in its own band alone. References are the core's own vss port for
# terminals inside the core, and node 0 (the bench's or the board's ground) for the return.
SUSPECTS = ("return_2f", "return_10m", "x_2f", "cascode_gate_2f", "gates_10m", "coupling")


def device(text, subckt, drain, gate=None):
    """Name of the one nfet of a subcircuit with this drain (and gate)."""
    start, end = _body(text, subckt)
    names = []
    for line in text[start:end].split("\n"):
        words = line.split()
        if len(words) >= 6 and words[0][0].lower() == "x" and words[5].lower().startswith("sky130_fd_pr__nfet"):
            if words[1].lower() == drain.lower() and (gate is None or words[2].lower() == gate.lower()):
                names.append(words[0])
    if len(names) != 1:
        raise ValueError(f"{len(names)} nfets in {subckt} with drain {drain} and gate {gate}, expected one")
    return names[0]


def idealise(text, case):
    """The deck's circuit text with every suspect named in case ("x_2f", "x_2f+return_2f") made ideal."""
    if case == "baseline":
        return text, []
    suspects = case.split("+")
    unknown = [suspect for suspect in suspects if suspect not in SUSPECTS]
    if unknown or len(set(suspects)) != len(suspects):
        raise ValueError(f"case {case} names an unknown or repeated suspect")
    main, aux = (device(text, "wralin_core", "xstage_x", gate) for gate in ("gm", "ga"))
    cascode = device(text, "wralin_core", "rfout")
    bands = {"2f": HARMONIC_FILTER, "10m": DIFFERENCE_FILTER}

    # Suspects on one terminal share its split, one series source for each band.
    notes = []
    returns = [bands[suspect.split("_")[-1]] for suspect in suspects if suspect.startswith("return_")]
    if returns:
        text = split_terminal(text, "wralin", "xcore", 7, "core_vss", "core_port")
        text = insert_lines(text, "wralin", series_split("ret", returns, "core_port", "core_vss", "0"))
    if "x_2f" in suspects:
        for name in (main, aux):
            text = split_terminal(text, "wralin_core", name, 1, "xstage_x", "xstage_xd")
        text = insert_lines(text, "wralin_core", series_split("nx", [HARMONIC_FILTER], "xstage_xd", "xstage_x", "vss"))
    if "cascode_gate_2f" in suspects:
        text = split_terminal(text, "wralin_core", cascode, 2, "gc", "gc_device")
        text = insert_lines(text, "wralin_core", series_split("cg", [HARMONIC_FILTER], "gc_device", "gc", "vss"))
    if "gates_10m" in suspects:
        for name, gate in ((main, "gm"), (aux, "ga")):
            text = split_terminal(text, "wralin_core", name, 2, gate, f"{gate}_device")
            text = insert_lines(text, "wralin_core",
                                series_split(f"g{gate[-1]}", [DIFFERENCE_FILTER], f"{gate}_device", gate, "vss"))
    if "coupling" in suspects:
        text, removed = remove_capacitors(text, "wralin_core", "rfout", "xstage_x")
        notes += [f"removed {name} ({value * 1e15:.1f} fF)" for name, value in removed]
    return text, notes


# OPTIMUM

def bracketed_optimum(measure, start, codes=range(32)):
    """Walk from start to a code whose neighbours both measure worse (higher): code, every measure, bracketed."""
    codes = list(codes)
    if start not in codes:
        raise ValueError(f"start code {start} is not a trim code")
    measured = {}

    def value(code):
        if code not in measured:
            figure = float(measure(code))
            if not math.isfinite(figure):
                raise ValueError(f"code {code} measured {figure}")
            measured[code] = figure
        return measured[code]

    code = start
    while True:
        neighbours = [other for other in (code - 1, code + 1) if other in codes]
        candidates = [code, *neighbours]
        best = min(candidates, key=value)
        if best == code:
            # at the ends of the range the optimum has a worse code on one side only
            bracketed = len(neighbours) == 2 and all(value(other) > value(code) for other in neighbours)
            return code, measured, bracketed
        code = best


# FILTER CHECK
# Each design splits a node driven by 1 V AC from a load of 1 kohm, so the AC run reads what a
# device terminal sees, 1 - H, through the filter and the series source alike.
DESIGNS = {"harmonic": (HARMONIC_FILTER, SECOND_HARMONIC), "difference": (DIFFERENCE_FILTER, DIFFERENCE)}
STOP_DB, FUNDAMENTAL_DB = -20, 0.05


def check_deck(title, options):
    lines = [title, f".options {options}"]
    for name, (design, _) in DESIGNS.items():
        lines += [f"v{name} {name}_net 0 dc 0 ac 1", *series_split(f"f{name}", [design], f"{name}_device", f"{name}_net", "0"),
                  f"r{name} {name}_device 0 1k"]
    return "\n".join(lines + [".end"]) + "\n"


def check_figures(name, frequency, seen):
    """Worst stop-band level, fundamental level and phase of 1 - H from an AC run, and the step from the design."""
    design, band = DESIGNS[name]
    frequency, seen = np.asarray(frequency), np.asarray(seen)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    at = np.argmin(np.abs(frequency - FUNDAMENTAL))
    if not inside.any() or abs(frequency[at] - FUNDAMENTAL) > 1e-6 * FUNDAMENTAL:
        raise ValueError(f"the {name} run holds no point in its band or at 900 MHz")
    expected = 1 - response(design, frequency)
    return {"stop_db": float(20 * np.log10(np.max(np.abs(seen[inside])))),
            "fundamental_db": float(20 * np.log10(abs(seen[at]))),
            "fundamental_deg": float(np.degrees(np.angle(seen[at]))),
            "design_error": float(np.max(np.abs(seen - expected)))}

#!/usr/bin/env python3
import argparse
import re
import sys

MOS_MODEL = re.compile(r"__[np]fet_")
SUMMED = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def parse_mos(line):
    """Returns (name, nodes, model, params) for a four-terminal MOS call, else None."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    positional = [f for f in fields[1:] if "=" not in f]
    if len(positional) != 5 or not MOS_MODEL.search(positional[4]):
        return None
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = parse_value(value)
    for key in ("w", "l") + SUMMED:
        if key not in params:
            raise ValueError(f"{fields[0]}: no {key} on a MOS finger")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1:
        raise ValueError(f"{fields[0]}: already has nf or m")
    return fields[0], positional[:4], positional[4], params


def number(value):
    return f"{value:.6g}"


def merge(text):
    """Returns the merged netlist and the count of fingers and devices."""
    out = []
    groups = {}
    fingers = 0
    for line in logical_lines(text):
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        fingers += 1
        name, (drain, gate, source, body), model, params = mos
        key = (frozenset((drain, source)), gate, body, model, round(params["l"], 9), round(params["w"], 9))
        if key not in groups:
            groups[key] = {"name": name, "fingers": [], "slot": len(out)}
            out.append(None)
        groups[key]["fingers"].append((drain, source, params))

    for (_, gate, body, model, length, width), group in groups.items():
        drain, source = orientation(group["fingers"], body)
        total = dict.fromkeys(SUMMED, 0.0)
        for finger_drain, _, params in group["fingers"]:
            flipped = finger_drain != drain
            total["ad"] += params["as" if flipped else "ad"]
            total["as"] += params["ad" if flipped else "as"]
            total["pd"] += params["ps" if flipped else "pd"]
            total["ps"] += params["pd" if flipped else "ps"]
        count = len(group["fingers"])
        out[group["slot"]] = (
            f"{group['name']} {drain} {gate} {source} {body} {model} w={number(width * count)} "
            f"l={number(length)} nf={count} ad={number(total['ad'])} as={number(total['as'])} "
            f"pd={number(total['pd'])} ps={number(total['ps'])}")
    return "\n".join(out) + "\n", fingers, len(groups)


def orientation(fingers, body):
    """Source on the body net where a finger touches it, else the most common orientation."""
    drain, source = fingers[0][0], fingers[0][1]
    if drain == body and source != body:
        return source, drain
    if source == body:
        return drain, source
    forward = sum(1 for d, _, _ in fingers if d == drain)
    return (drain, source) if 2 * forward >= len(fingers) else (source, drain)


def main():
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers into nf devices.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        text = handle.read()
    merged, fingers, devices = merge(text)
    if fingers == 0:
        sys.exit(f"{args.netlist}: no MOS finger found")
    with open(args.output, "w") as handle:
        handle.write(merged)
    print(f"{args.output}: {fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main()

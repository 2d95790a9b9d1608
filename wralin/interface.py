import math

import numpy as np

from wralin import settling
from wralin.spicedata import trace


def crossings(t, x, threshold, rising=True):
    """Interpolated times at which x crosses threshold in one direction."""
    t, x = trace(t, x)
    above = x > threshold
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = x[found], x[found + 1]
    fraction = (threshold - before) / (after - before)
    return t[found] + fraction * (t[found + 1] - t[found])


def first_crossing(t, x, threshold, after, rising=True):
    """First crossing at or after a time, None when there is none."""
    t, x = trace(t, x)
    if not t[0] <= after <= t[-1]:
        raise ValueError(f"start {after:g} outside data [{t[0]:g}, {t[-1]:g}]")
    times = crossings(t, x, threshold, rising)
    times = times[times >= after]
    return float(times[0]) if times.size else None


def edges_between(edges, start, stop):
    """Number of clock edges in (start, stop]."""
    if not stop >= start:
        raise ValueError(f"interval ({start:g}, {stop:g}] runs backwards")
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def held(t, x, threshold, start, stop, high=True):
    """Whether a logic trace stays on one side of threshold over [start, stop]."""
    _, values = settling.window(t, x, start, stop)
    return bool(np.all(values > threshold) if high else np.all(values < threshold))


def step_settling(t, x, edge, before, after, fraction):
    """Time after a step until x stays within fraction of the step of its new level.

    The levels before and after are means over two windows, and each window must be quiet
    within the same band. A step smaller than the band's own noise is refused.
    """
    initial = settling.window_mean(t, x, *before)
    final = settling.window_mean(t, x, *after)
    step = final - initial
    band = fraction * abs(step)
    for name, window in (("before", before), ("after", after)):
        if settling.drift(t, x, *window) > band:
            raise ValueError(f"the level {name} the step at {edge:g} moves by more than {band:g}")
    if not before[1] <= edge < after[0]:
        raise ValueError(f"edge {edge:g} is not between the level windows")
    time = settling.settle_time(t, x, edge, final, band, until=after[1])
    return {"initial": initial, "final": final, "step": step, "settle": time}


def level_settling(t, x, edge, after, fraction):
    """Time after an edge until x stays within fraction of its final level, zero if it never left.

    Only for a trace that rides beside another whose step proves that the edge happened.
    """
    t, x = trace(t, x)
    final = settling.final_level(t, x, *after, fraction)
    band = fraction * abs(final)
    selected = (t >= edge) & (t <= after[1])
    if np.count_nonzero(selected) < 2:
        raise ValueError(f"fewer than two samples between {edge:g} and {after[1]:g}")
    if np.all(np.abs(x[selected] - final) <= band):
        return {"final": final, "settle": 0.0}
    return {"final": final, "settle": settling.settle_time(t, x, edge, final, band, until=after[1])}


def ramp_capacitance(t, current, voltage, start, stop):
    """Charge into a pin over a window holding one full ramp, over the ramp's voltage step."""
    times, values = settling.window(t, current, start, stop)
    t, voltage = trace(t, voltage)
    step = np.interp(stop, t, voltage) - np.interp(start, t, voltage)
    if abs(step) < 0.1:
        raise ValueError(f"the pin moves by {step:g} V between {start:g} and {stop:g}: no ramp")
    charge = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))
    capacitance = charge / step
    if not capacitance > 0:
        raise ValueError(f"charge {charge:g} C against a {step:g} V step: not a capacitance")
    return capacitance


def admittance(frequency, voltage, current):
    """Parallel resistance and capacitance of a port from its voltage and current phasors."""
    if not frequency > 0:
        raise ValueError(f"frequency {frequency} is not positive")
    if voltage == 0:
        raise ValueError("zero port voltage")
    y = current / voltage
    if not y.real > 0 or not y.imag > 0:
        raise ValueError(f"admittance {y:.4g} S is not a lossy capacitance")
    return {"resistance": 1 / y.real, "capacitance": y.imag / (2 * math.pi * frequency)}


def tracking(currents, values, reference):
    """Each value over its value at the reference current, and the log-log slope through the points."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if currents.ndim != 1 or currents.shape != values.shape or currents.size < 2:
        raise ValueError("need two or more currents with one value each")
    if np.any(currents <= 0) or np.any(values <= 0):
        raise ValueError("currents and values must be positive")
    if np.any(np.diff(currents) <= 0):
        raise ValueError("currents must rise")
    if not currents[0] <= reference <= currents[-1]:
        raise ValueError(f"reference {reference:g} outside the swept currents")
    at_reference = np.interp(reference, currents, values)
    slope = np.polyfit(np.log(currents), np.log(values), 1)[0]
    return {"ratios": values / at_reference, "slope": float(slope)}


def dip_outcome(t, clock_edges, outputs, threshold, dip_start, dip_end, edges):
    """What an EN dip did to outputs that were high: "ignored", "restart" or "partial".

    Ignored leaves every output high to the end of the data. A restart clears every output
    before the first CLK edge after the dip and brings each back exactly its count of CLK edges
    after the dip ends. Anything else is partial.
    """
    for name, values in outputs.items():
        if not held(t, values, threshold, dip_start - 5e-9, dip_start):
            raise ValueError(f"{name} was not high before the dip")
    if all(held(t, values, threshold, dip_start, t[-1]) for values in outputs.values()):
        return "ignored"
    later = np.asarray(clock_edges)[np.asarray(clock_edges) > dip_end]
    if later.size == 0:
        raise ValueError("no CLK edge after the dip")
    for values in outputs.values():
        fall = first_crossing(t, values, threshold, dip_start, rising=False)
        if fall is None or fall > later[0]:
            return "partial"
    for name, count in edges.items():
        rise = first_crossing(t, outputs[name], threshold, dip_end)
        if rise is None or edges_between(clock_edges, dip_end, rise) != count:
            return "partial"
    return "restart"


def restart_threshold(outcomes):
    """Shortest dip from which every longer one restarted, and the longest one ignored."""
    widths = sorted(outcomes)
    if not widths:
        raise ValueError("no dips")
    unknown = set(outcomes.values()) - {"ignored", "restart", "partial"}
    if unknown:
        raise ValueError(f"unknown outcomes {sorted(unknown)}")
    if outcomes[widths[-1]] != "restart":
        raise ValueError(f"the longest dip, {widths[-1]:g}, did not restart the sequence")
    shortest = widths[-1]
    for width in reversed(widths):
        if outcomes[width] != "restart":
            break
        shortest = width
    ignored = [width for width in widths if outcomes[width] == "ignored"]
    return {"restart": shortest, "ignored": max(ignored) if ignored else None,
            "partial": sorted(width for width in widths if outcomes[width] == "partial")}

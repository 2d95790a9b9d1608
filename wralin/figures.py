import math

import numpy as np

from wralin import spectrum
from wralin.spicedata import trace

# BYPASS COMPARISON
POWER_TOLERANCE_DB = 0.1
GATE_TOLERANCE_V = 1e-3


def gain_db(load_amplitude, source_amplitude, resistance=50.0):
    """Transducer gain of a tone: power into the load against the source's available power."""
    return spectrum.power_dbm(load_amplitude, resistance) - spectrum.available_dbm(source_amplitude, resistance)


def delivered_dbm(voltage, current):
    """Power that a voltage and current phasor pair (peak) deliver into a port, in dBm."""
    power = 0.5 * (voltage * np.conj(current)).real
    if not power > 0:
        raise ValueError(f"no power delivered ({power:g} W)")
    return 10 * math.log10(power / 1e-3)


def macro_power_mw(vdd, supply_current, reference_current):
    """Supply power less the bench's own reference branch, which draws from the same supply."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V is not positive")
    if not supply_current > reference_current:
        raise ValueError(f"supply current {supply_current:g} A does not exceed the reference {reference_current:g} A")
    return 1e3 * vdd * (supply_current - reference_current)


def improvement_db(trimmed, bypass):
    """IMD3 gain of the trimmed stage over its bypass run, refused unless both ran at equal drive and bias."""
    power_step = abs(bypass["delivered_dbm"] - trimmed["delivered_dbm"])
    gate_step = abs(bypass["gate_dc"] - trimmed["gate_dc"])
    if power_step > POWER_TOLERANCE_DB:
        raise ValueError(f"bypass run not comparable: delivered power differs by {power_step:.3f} dB")
    if gate_step > GATE_TOLERANCE_V:
        raise ValueError(f"bypass run not comparable: main gate differs by {1e3 * gate_step:.2f} mV")
    return bypass["imd3_dbc"] - trimmed["imd3_dbc"]


def rise_time(t, logic, threshold, after=None):
    """First time at or after `after` at which a logic trace is above threshold, None if never."""
    t, logic = trace(t, logic)
    high = logic > threshold
    if after is not None:
        if not t[0] <= after <= t[-1]:
            raise ValueError(f"start {after} outside data [{t[0]}, {t[-1]}]")
        high &= t >= after
    if not high.any():
        return None
    index = int(np.argmax(high))
    if index == 0 or (after is not None and t[index - 1] < after):
        return float(t[index])

    # CROSSING
    before = logic[index - 1]
    fraction = (threshold - before) / (logic[index] - before)
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))

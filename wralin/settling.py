import numpy as np

from wralin.spicedata import trace


def settle_time(t, i, edge, final, band, until=None):
    """Time after `edge` from which i stays within final +- band up to the end (or `until`)."""
    t, i = trace(t, i)
    if not band > 0:
        raise ValueError(f"band {band} is not positive")
    end = t[-1] if until is None else until
    if not (t[0] <= edge < end <= t[-1]):
        raise ValueError(f"edge {edge} to end {end} not inside data [{t[0]}, {t[-1]}]")

    selected = (t >= edge) & (t <= end)
    times = t[selected]
    deviation = i[selected] - final
    outside = np.abs(deviation) > band
    if times.size < 2:
        raise ValueError(f"fewer than two samples between {edge} and {end}")

    # A trace that never leaves the band has no step to settle, for example a stage
    # that never woke with a band scaled from its own leakage (DR-10), so refuse it.
    if not outside.any():
        raise ValueError(f"trace never leaves {final:g} +- {band:g} after {edge:g}: no step")
    if outside[-1]:
        raise ValueError(f"trace is outside {final:g} +- {band:g} at {times[-1]:g}: not settled")

    # BAND ENTRY
    last = np.flatnonzero(outside)[-1]
    before, after = deviation[last], deviation[last + 1]
    target = np.copysign(band, before)
    fraction = (target - before) / (after - before)
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - edge)


def window(t, x, start, stop):
    """Samples of x inside [start, stop], with both ends interpolated."""
    t, x = trace(t, x)
    if not stop > start:
        raise ValueError(f"empty window [{start}, {stop}]")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window [{start}, {stop}] outside data [{t[0]}, {t[-1]}]")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return times, values


def window_mean(t, x, start, stop):
    """Time average of x over [start, stop], valid for a non-uniform time step."""
    times, values = window(t, x, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def drift(t, x, start, stop):
    """Peak-to-peak excursion of x over [start, stop], ends interpolated."""
    _, values = window(t, x, start, stop)
    return float(values.max() - values.min())


def final_level(t, x, start, stop, fraction):
    """Mean of x over [start, stop], refused when x moves there by more than fraction of it."""
    if not fraction > 0:
        raise ValueError(f"fraction {fraction} is not positive")
    level = window_mean(t, x, start, stop)
    moved = drift(t, x, start, stop)
    if moved > fraction * abs(level):
        raise ValueError(
            f"moves by {moved:g} ({100 * moved / abs(level):.3g}% of {level:g}) in [{start:g}, {stop:g}], "
            f"over the {100 * fraction:g}% limit: not final"
        )
    return level


def running_mean(t, x, period):
    """Mean of x over the period that ends at each sample, from the first full period on."""
    t, x = trace(t, x)
    if not 0 < period < t[-1] - t[0]:
        raise ValueError(f"period {period} does not fit in the trace")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))
    keep = t >= t[0] + period
    mean = (integral[keep] - np.interp(t[keep] - period, t, integral)) / period
    return t[keep], mean


def wake_settling(t, i, rise, fall, active_window, off_window, band_fraction=0.02):
    """Settling of a supply current at the enable rising and falling edges."""
    active = window_mean(t, i, *active_window)
    off = window_mean(t, i, *off_window)
    band = band_fraction * abs(active)
    if abs(active - off) <= band:
        raise ValueError(
            f"active current {active:g} A is within the band of the off current {off:g} A: no wake"
        )

    # Each edge is judged up to the next edge when that one follows it.
    rise_time = settle_time(t, i, rise, active, band, until=fall if fall > rise else None)
    fall_time = settle_time(t, i, fall, off, band, until=rise if rise > fall else None)
    return {
        "active": active,
        "off": off,
        "band": band,
        "rise": rise_time,
        "fall": fall_time,
        "settle": max(rise_time, fall_time),
    }
